* bias reference start-up and unit current
* ------------------------------------------------------------------
* bias.spice  bias reference started on two supply ramps
* ------------------------------------------------------------------

.param tramp=10u

* supply ramp, with the reference fed through its own meter
Vdd   vdd  0    PWL(0 0 {tramp} {vdd})
Vref  vdd  vddr 0
Xref  vddr 0 bp bn bias_reference

* charge mirror outputs held at the threshold and mid-ramp voltages
Xcm   vdd bp ith ich charge_mirror
Vith  ith 0 PWL(0 0 {tramp} 0.6)
Vich  ich 0 PWL(0 0 {tramp} 0.3)

* gear integration, because trapezoidal ringing on the meter currents
* upsets the flatness test of the settled window
.option method=gear

.control
set num_threads=1
save all @m.xref.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xref.xms2.msky130_fd_pr__nfet_g5v0d10v5[id]

* ------------------------------------------------------------------
* Start on the 10 us ramp
* ------------------------------------------------------------------

tran 0.1u 400u 0 0.5u uic
let unit = i(vith)/8*1e9
meas tran unit_end avg unit from=360u to=400u
meas tran unit_high max unit from=360u to=400u
meas tran unit_low min unit from=360u to=400u
meas tran ref_end avg i(vref) from=360u to=400u
let startup = abs(@m.xref.xms1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xref.xms2.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran startup_end avg startup from=360u to=400u
let late = time*(abs(unit/unit_end - 1) gt 0.01)
let settle = (vecmax(late) - 10u)*1e6
let fast_ok = (unit_end gt 1) & (unit_high - unit_low lt 0.001*unit_end)
if fast_ok
  let settle_fast_us = settle
  if settle_fast_us lt 0
    let settle_fast_us = 0
  end
  print settle_fast_us
end

* ------------------------------------------------------------------
* Start on the 1 ms ramp
* ------------------------------------------------------------------

alterparam tramp=1m
reset
save all @m.xref.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xref.xms2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.5u 1.6m 0 2u uic
let unit = i(vith)/8*1e9
meas tran unit_end avg unit from=1.5m to=1.6m
meas tran unit_high max unit from=1.5m to=1.6m
meas tran unit_low min unit from=1.5m to=1.6m
meas tran ref_end avg i(vref) from=1.5m to=1.6m
let startup = abs(@m.xref.xms1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xref.xms2.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran startup_end avg startup from=1.5m to=1.6m
let late = time*(abs(unit/unit_end - 1) gt 0.01)
let settle = (vecmax(late) - 1m)*1e6
let slow_ok = (unit_end gt 1) & (unit_high - unit_low lt 0.001*unit_end)
if slow_ok
  let settle_slow_us = settle
  if settle_slow_us lt 0
    let settle_slow_us = 0
  end
  print settle_slow_us
end

* ------------------------------------------------------------------
* Currents, only where both starts settled to one state
* ------------------------------------------------------------------

let agree = abs(unit_end/tran1.unit_end - 1) lt 0.005
if tran1.fast_ok & slow_ok & agree
  let unit_na = unit_end
  let reference_na = ref_end*1e9
  let startup_na = max(startup_end, tran1.startup_end)*1e9
  print unit_na reference_na startup_na
end
.endc

.end
