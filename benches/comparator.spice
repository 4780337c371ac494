* comparator delays, supply current and output edges on a ramp
* ------------------------------------------------------------------
* comparator.spice  comparator on a ramp at the threshold voltage
* ------------------------------------------------------------------

* ramp cycle at 61 kHz
.param vth=0.6
.param period=16.39u rest=0.3u hold=1.5u fall=0.1u
.param rise={period - rest - hold - fall}
.param peak={vth*(rise + hold)/rise}
.csparam cs_vth={vth}
.csparam cs_period={period}
.csparam cs_rest={rest}
.csparam cs_hold={hold}
.csparam cs_fall={fall}
.csparam cs_rise={rise}
.csparam cs_peak={peak}

* bias reference and comparator on separate supplies
Vbias vddb 0 {vdd}
Xref  vddb 0 bp bn bias_reference
Vcmp  vddc 0 {vdd}
Xdut  vddc 0 inp inn bp bn out comparator

* threshold and two ramp cycles, each pulled back to 0 V as the switch would
Vinn  inn 0 {vth}
Vinp  inp 0 PWL(0 0 {rest} 0 {rest + rise + hold} {peak} {rest + rise + hold + fall} 0
+ {period + rest} 0 {period + rest + rise + hold} {peak} {period + rest + rise + hold + fall} 0)

* minimum gate on the output
Vload vddl 0 {vdd}
Xlp   lo out vddl vddl sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xln   lo out 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1

* operating point of the reference, away from its zero-current state
.nodeset v(bp)=2.2 v(bn)=0.68

* gear integration, because trapezoidal ringing on the meter currents
* corrupts the charge integrals
.option method=gear

.control
set num_threads=1
tran 2n 35.78u 0 5n

* ------------------------------------------------------------------
* Times of the second cycle
* ------------------------------------------------------------------

* Every edge is searched from the start of the second ramp, so that an
* edge of the first cycle is never taken for one of the second.
let half = v(vddc)[0]/2
let ramp_start = cs_period + cs_rest
let cross = ramp_start + cs_rise
let discharge = cross + cs_hold
let below = discharge + cs_fall*(cs_peak - cs_vth)/cs_peak
let cycle_end = ramp_start + cs_period

* ------------------------------------------------------------------
* Delays and trip voltage
* ------------------------------------------------------------------

meas tran out_rise when v(out)=$&half rise=1 from=$&ramp_start
meas tran out_fall when v(out)=$&half fall=1 from=$&out_rise
let trip_us = (out_rise - cross)*1e6
let release_us = (out_fall - below)*1e6
let delay_us = trip_us + release_us
meas tran trip_level find v(inp) at=$&out_rise
let vtrip_mv = (trip_level - cs_vth)*1e3

* ------------------------------------------------------------------
* Supply current and edge charge
* ------------------------------------------------------------------

* The tripped current is read from 0.1 us after the trip to the discharge.
* A trip too late to leave 0.05 us of that window prints no current.
let idle_from = cross - 3u
let idle_to = cross - 2u
let tripped_from = out_rise + 0.1u
let middle = (out_rise + out_fall)/2
let measurable = (tripped_from lt discharge - 0.05u) & (out_fall lt cycle_end)
if measurable
  meas tran cycle_charge integ i(vcmp) from=$&ramp_start to=$&cycle_end
  meas tran idle_current avg i(vcmp) from=$&idle_from to=$&idle_to
  meas tran tripped_current avg i(vcmp) from=$&tripped_from to=$&discharge
  let tripped = out_fall - out_rise
  let quiescent = idle_current*(cs_period - tripped) + tripped_current*tripped
  let idd_na = -cycle_charge/cs_period*1e9
  meas tran load_rise integ i(vload) from=$&ramp_start to=$&middle
  meas tran load_fall integ i(vload) from=$&middle to=$&cycle_end
  let q_rise_fc = -load_rise*1e15
  let q_fall_fc = -load_fall*1e15
  let crowbar_na = (quiescent - cycle_charge - load_rise - load_fall)/cs_period*1e9
  print idd_na crowbar_na q_rise_fc q_fall_fc
end

print trip_us release_us delay_us vtrip_mv
.endc

.end
