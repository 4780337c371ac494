* comparator rows: bias from fixed currents, three supply levels
* ------------------------------------------------------------------
* comparator_rows.spice  the comparator's own rows on its extracted netlist
* ------------------------------------------------------------------
* The ramp, the load and the edge search are those of comparator.spice,
* but bp and bn come from fixed currents into diode-connected kit devices
* of the bias reference's sizes, since a row on the extracted comparator
* may hold no cell that is not laid out. The currents are the reference's
* 40 nA a branch at 27 C and follow absolute temperature, as its unit
* current U_T ln K / R_b does before the resistor's own temperature
* coefficient; the devices set bp and bn at each process corner.
*
* Levels are offsets from the corner supply, so that 3.3 V gives 2.7, 3.3
* and 3.6 V. Every supply of the deck takes the level, and each level is a
* transient of its own from its own operating point, with the mismatch of
* the run kept. The change is the largest trip plus release less the least
* over the three levels, so one run prints the figure that compares the
* supplies. The supply current, the crowbar current and the trip level are
* those of the middle level, measured as in comparator.spice.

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

* bias of fixed currents into a pMOS stack of 3 x 2.17 / 19.64 um units,
* four in parallel, and one 16 / 8 um nMOS, as in the bias reference
Vbias vddb 0 {level}
Xpa1  bp   bp pa1  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpa2  pa1  bp pa2  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpa3  pa2  bp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpb1  bp   bp pb1  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpb2  pb1  bp pb2  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpb3  pb2  bp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpc1  bp   bp pc1  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpc2  pc1  bp pc2  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpc3  pc2  bp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpd1  bp   bp pd1  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpd2  pd1  bp pd2  vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Xpd3  pd2  bp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 L=19.64 W=2.17 nf=1 mult=1 m=1
Bbp   bp   0  I = 40n*(temper + 273.15)/300.15
Xn1   bn   bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=16 nf=1 mult=1 m=1
Bbn   vddb bn I = 40n*(temper + 273.15)/300.15

* comparator on its own supply at the level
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

.option method=gear

.control
set num_threads=1

let levels = vector(3)
let levels[0] = cs_low
let levels[1] = cs_middle
let levels[2] = cs_high
* figures are kept in vectors of zeros made before the first transient,
* since a vector made while a level's plot is current goes with that plot
* (vector(n) counts from 0 to n - 1, so it is multiplied by 0)
let delays = vector(3)*0
let middle_figures = vector(6)*0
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
  let discharge = cross + cs_hold
  let below = discharge + cs_fall*(cs_peak - cs_vth)/cs_peak
  let cycle_end = ramp_start + cs_period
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

  * supply current, crowbar current and trip level at the middle level,
  * with the tripped current read from 0.1 us after the trip to the
  * discharge, as in comparator.spice
  let middle_level = (index eq 1)*(out_fall gt out_rise)
  if middle_level
    meas tran trip_level find v(inp) at=$&out_rise
    let middle_figures[0] = (out_rise - cross)*1e6
    let middle_figures[1] = (out_fall - below)*1e6
    let middle_figures[2] = (trip_level - cs_vth)*1e3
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
      meas tran load_rise integ i(vload) from=$&ramp_start to=$&middle
      meas tran load_fall integ i(vload) from=$&middle to=$&cycle_end
      let middle_figures[3] = -cycle_charge/cs_period*1e9
      let middle_figures[4] = (quiescent - cycle_charge - load_rise - load_fall)/cs_period*1e9
      let middle_figures[5] = 1
    end
  end
  let index = index + 1
end

let delay_low_us = delays[0]
let delay_middle_us = delays[1]
let delay_high_us = delays[2]
let delay_change_us = vecmax(delays) - vecmin(delays)
let trip_us = middle_figures[0]
let release_us = middle_figures[1]
let vtrip_mv = middle_figures[2]
let idd_na = middle_figures[3]
let crowbar_na = middle_figures[4]
let measured = middle_figures[5]
if valid
  print delay_low_us delay_middle_us delay_high_us delay_change_us trip_us release_us vtrip_mv
  if measured
    print idd_na crowbar_na
  end
end
.endc

.end
