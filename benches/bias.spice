* bias reference started on two supply ramps, loaded as in the oscillator
* ------------------------------------------------------------------
* bias.spice  start-up, unit current and start-up current of the reference
* ------------------------------------------------------------------

.param tramp=10u

* A Monte Carlo sample (MC_MM_SWITCH = 1) starts from the 1 ms ramp only,
* the start that the oscillator's own samples leave out, and prints its
* unit current alone. A corner run starts from both ramps.
.csparam cs_sample={MC_MM_SWITCH}

* supply ramp, with the reference fed through its own meter
Vdd   vdd  0    PWL(0 0 {tramp} {vdd})
Vref  vdd  vddr 0
Xref  vddr 0 bp bn bias_reference

* charge mirror outputs held at the threshold and mid-ramp voltages
Xcm   vdd bp ith ich charge_mirror
Vith  ith 0 PWL(0 0 {tramp} 0.6)
Vich  ich 0 PWL(0 0 {tramp} 0.3)

* Starve gates of the comparator, the reset latch and the toggle, each with
* its drain on its source, so that its whole channel loads bp or bn.
* begin of the starve gates typed out by benches/starve_loads.py
Xcmp_Mt vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=6.6 nf=1 mult=1 m=1
Xcmp_M6 vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 mult=1 m=1
Xcmp_M7 vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 mult=1 m=1
Xcmp_M10 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=18 nf=1 mult=1 m=1
Xcmp_M11 vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xcmp_M14 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 mult=1 m=1
Xcmp_M15 vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 mult=1 m=1
Xcmp_M18 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 mult=1 m=1
Xcmp_M19 vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
Xcmp_M22 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=25 nf=1 mult=1 m=1
Xlat_Mg1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xlat_Mg1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xlat_Mg2_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xlat_Mg2_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xlat_Md1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 nf=1 mult=1 m=1
Xlat_Md1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 mult=1 m=1
Xlat_Md2_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 nf=1 mult=1 m=1
Xlat_Md2_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 mult=1 m=1
Xlat_Md3_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xlat_Md3_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xlat_Mk1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 mult=1 m=1
Xlat_Mk1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 mult=1 m=1
Xlat_Mg3_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xlat_Mg3_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xlat_Mb1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
Xlat_Mb1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 mult=1 m=1
Xtog_Mi1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xtog_Mi1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xtog_Mi2_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xtog_Mi2_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xtog_Me1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 mult=1 m=1
Xtog_Me1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
Xtog_Me2_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 nf=1 mult=1 m=1
Xtog_Me2_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 mult=1 m=1
Xtog_Me3_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xtog_Me3_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xtog_Mx1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xtog_Mx1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xtog_Mx2_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xtog_Mx2_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xtog_My1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xtog_My1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xtog_My2_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xtog_My2_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xtog_Mo1_ps vdd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
Xtog_Mo1_ns 0 bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 mult=1 m=1
* end of the starve gates

* The extracted cell renumbers its devices, so the start-up current is
* the channel current of copies of Ms1 and Ms2 held at the cell's own node
* voltages. A meter in series would add the drain junction's gmin current,
* about 2 pA at 2 V, which no device carries.
Eg1   g1 0 xref.su 0 1
Ed1   d1 0 bp 0 1
Xs1   d1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
Eg2   g2 0 bn 0 1
Ed2   d2 0 xref.su 0 1
Xs2   d2 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* gear integration, because trapezoidal ringing on the meter currents
* upsets the flatness test of the settled window
.option method=gear

.control
set num_threads=1
save all @m.xs1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xs2.msky130_fd_pr__nfet_g5v0d10v5[id]

* A start counts as settled when the unit current over the last 40 us
* (100 us on the slow ramp) varies by less than 0.1 % and exceeds 1 nA.
* The settling time is the last time that the unit current lay more than
* 1 % from its final value, counted from the end of the ramp. State that
* must outlive a plot is kept in shell variables.
set fast_ok = 0
set fast_unit = 0
set fast_startup = 0

* ------------------------------------------------------------------
* Start on the 10 us ramp, in a corner run
* ------------------------------------------------------------------

if cs_sample lt 0.5
  tran 0.1u 400u 0 0.5u uic
  let unit = i(vith)/8*1e9
  meas tran unit_end avg unit from=360u to=400u
  meas tran unit_high max unit from=360u to=400u
  meas tran unit_low min unit from=360u to=400u
  let startup = abs(@m.xs1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xs2.msky130_fd_pr__nfet_g5v0d10v5[id])
  meas tran startup_end avg startup from=360u to=400u
  let late = time*(abs(unit/unit_end - 1) gt 0.01)
  let settle = (vecmax(late) - 10u)*1e6
  let ok = (unit_end gt 1) & (unit_high - unit_low lt 0.001*unit_end)
  if ok
    let settle_fast_us = max(settle, 0)
    print settle_fast_us
  end
  set fast_ok = "$&ok"
  set fast_unit = "$&unit_end"
  set fast_startup = "$&startup_end"
end

* ------------------------------------------------------------------
* Start on the 1 ms ramp
* ------------------------------------------------------------------

alterparam tramp=1m
reset
save all @m.xs1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xs2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.5u 1.6m 0 2u uic
let unit = i(vith)/8*1e9
meas tran unit_end avg unit from=1.5m to=1.6m
meas tran unit_high max unit from=1.5m to=1.6m
meas tran unit_low min unit from=1.5m to=1.6m
meas tran ref_end avg i(vref) from=1.5m to=1.6m
let startup = abs(@m.xs1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xs2.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran startup_end avg startup from=1.5m to=1.6m
let late = time*(abs(unit/unit_end - 1) gt 0.01)
let settle = (vecmax(late) - 1m)*1e6
let slow_ok = (unit_end gt 1) & (unit_high - unit_low lt 0.001*unit_end)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* A corner run prints its currents only where both starts settled to one
* state; a sample prints the unit current of its one start.
if cs_sample gt 0.5
  if slow_ok
    let unit_na = unit_end
    print unit_na
  end
else
  if slow_ok
    let settle_slow_us = max(settle, 0)
    print settle_slow_us
  end
  let fast_unit = $fast_unit
  let agree = abs(unit_end/fast_unit - 1) lt 0.005
  if $fast_ok & slow_ok & agree
    let unit_na = unit_end
    let reference_na = ref_end*1e9
    let startup_na = max(startup_end, $fast_startup)*1e9
    print unit_na reference_na startup_na
  end
end
.endc

.end
