* threshold resistor and timing capacitor bench
* ------------------------------------------------------------------
* passives.spice  threshold voltage and ramp capacitance
* ------------------------------------------------------------------

* I_t and I_c as the charge mirror gives them at TT, from ideal sources,
* so that the figures hold the passives alone. Both nodes start at 0 V.
Vdd   vdd  0 {vdd}
It    0    top  80n
Ic    0    ramp 20n
Xrt   top  0 threshold_resistor
Xct   ramp 0 timing_cap

.control
set num_threads=1
tran 10n 15u uic

* threshold once the resistor's own capacitance has settled
meas tran threshold_v find v(top) at=14u
let resistance_mohm = threshold_v/80e-9/1e6

* capacitance from the ramp slope between 0.1 and 0.5 V
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.5 rise=1
let slope_mv_per_us = (0.5 - 0.1)/(t_high - t_low)*1e-3
let cap_ff = 20e-9/slope_mv_per_us*1e12
print resistance_mohm slope_mv_per_us cap_ff
.endc

.end
