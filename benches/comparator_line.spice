* comparator trip plus release at three supply levels
* ------------------------------------------------------------------
* comparator_line.spice  change of the comparator's delays from 2.7 to 3.6 V
* ------------------------------------------------------------------
* The ramp, the load and the edge search are those of comparator.spice.
* Levels are offsets from the corner supply, so that 3.3 V gives 2.7, 3.3
* and 3.6 V. Every supply of the deck (bias reference, comparator and
* load) takes the level, and each level is a transient of its own from
* its own operating point, with the mismatch of the run kept. The change
* is the largest trip plus release less the least over the three levels,
* so one run prints the figure that compares the supplies.

* ramp cycle at 61 kHz
.param vth=0.6
.param period=16.39u rest=0.3u hold=1.5u fall=0.1u
.param rise={period - rest - hold - fall}
.param peak={vth*(rise + hold)/rise}
.param level={vdd}
.csparam cs_vth={vth}
.csparam cs_period={period}
.csparam cs_rest={rest}
.csparam cs_hold={hold}
.csparam cs_fall={fall}
.csparam cs_rise={rise}
.csparam cs_peak={peak}
.csparam cs_low={vdd - 0.6}
.csparam cs_middle={vdd}
.csparam cs_high={vdd + 0.3}

* bias reference and comparator on separate supplies at the level
Vbias vddb 0 {level}
Xref  vddb 0 bp bn bias_reference
Vcmp  vddc 0 {level}
Xdut  vddc 0 inp inn bp bn out comparator

* threshold and two ramp cycles, each pulled back to 0 V as the switch would
Vinn  inn 0 {vth}
Vinp  inp 0 PWL(0 0 {rest} 0 {rest + rise + hold} {peak} {rest + rise + hold + fall} 0
+ {period + rest} 0 {period + rest + rise + hold} {peak} {period + rest + rise + hold + fall} 0)

* minimum gate on the output
Vload vddl 0 {level}
Xlp   lo out vddl vddl sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xln   lo out 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1

* operating point of the reference, away from its zero-current state
.nodeset v(bp)=2.2 v(bn)=0.68

.option method=gear

.control
set num_threads=1

let levels = vector(3)
let levels[0] = cs_low
let levels[1] = cs_middle
let levels[2] = cs_high
let delays = vector(3)
let valid = 1
let index = 0
while index < 3
  let supply = levels[index]
  alterparam level = $&supply
  reset
  tran 2n 35.78u 0 5n

  * edges of the second cycle, each searched from the start of its ramp;
  * a failed search leaves its edge at 0, and a level without both edges
  * prints no figure at all
  let half = v(vddc)[0]/2
  let ramp_start = cs_period + cs_rest
  let cross = ramp_start + cs_rise
  let below = cross + cs_hold + cs_fall*(cs_peak - cs_vth)/cs_peak
  let out_rise = 0
  let out_fall = 0
  meas tran out_rise when v(out)=$&half rise=1 from=$&ramp_start
  if out_rise gt ramp_start
    meas tran out_fall when v(out)=$&half fall=1 from=$&out_rise
  end
  if out_fall gt out_rise
    let delays[index] = (out_rise - cross + out_fall - below)*1e6
  else
    let valid = 0
  end
  let index = index + 1
end

let delay_low_us = delays[0]
let delay_middle_us = delays[1]
let delay_high_us = delays[2]
let delay_change_us = vecmax(delays) - vecmin(delays)
if valid
  print delay_low_us delay_middle_us delay_high_us delay_change_us
end
.endc

.end
