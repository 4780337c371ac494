* bias reference on slow supply ramps and through a supply dip
* ------------------------------------------------------------------
* bias_supply.spice  starts on 10 ms and 100 ms ramps, recovery from a dip
* ------------------------------------------------------------------

* The supply follows one of three shapes, chosen by shape: 1 and 2 are
* ramps from 0 V over 10 ms and 100 ms, 3 is a 10 us ramp, 500 us at the
* corner supply, a fall to 1.0 V in 1 us, 100 us there and a rise back
* over 1 ms.
.param shape=1
.param ramp={shape > 1.5 ? 100m : 10m}
Vdd   vdd  0 PWL(0 0 10u {shape > 2.5 ? vdd : vdd*10u/ramp} 500u {shape > 2.5 ? vdd : vdd*500u/ramp}
+ 501u {shape > 2.5 ? 1.0 : vdd*501u/ramp} 601u {shape > 2.5 ? 1.0 : vdd*601u/ramp}
+ 1.601m {shape > 2.5 ? vdd : vdd*1.601m/ramp} {ramp} {vdd})
Vref  vdd  vddr 0
Xref  vddr 0 bp bn bias_reference

* charge mirror outputs at a fixed share of the supply, 0.6 V and 0.3 V at
* the corner supply, so that they follow the ramps and the dip
Xcm   vdd bp ith ich charge_mirror
Eith  ith  mith vdd 0 {0.6/vdd}
Vith  mith 0    0
Eich  ich  0    vdd 0 {0.3/vdd}

.option method=gear

.control
set num_threads=1

* Each case prints the unit current averaged over its last 100 us, once
* it varies there by less than 0.1 % and exceeds 1 nA, and the dip case
* also prints it over the 100 us before the dip.
let case = 0
while case < 3
  let case = case + 1
  alterparam shape = $&case
  reset
  if case = 3
    tran 1u 3m 0 2u uic
    let stop = 3m
  else
    let stop = 11m
    if case = 2
      let stop = 101m
    end
    tran 5u $&stop 0 20u uic
  end
  let unit = i(vith)/8*1e9
  let from = stop - 100u
  meas tran unit_end avg unit from=$&from to=$&stop
  meas tran unit_high max unit from=$&from to=$&stop
  meas tran unit_low min unit from=$&from to=$&stop
  let settled = (unit_end gt 1) & (unit_high - unit_low lt 0.001*unit_end)
  if case = 1
    if settled
      let unit_10ms_na = unit_end
      print unit_10ms_na
    end
  end
  if case = 2
    if settled
      let unit_100ms_na = unit_end
      print unit_100ms_na
    end
  end
  if case = 3
    meas tran unit_before avg unit from=400u to=500u
    meas tran unit_dip min unit from=501u to=601u
    if settled
      let unit_before_dip_na = unit_before
      let unit_in_dip_na = unit_dip
      let unit_after_dip_na = unit_end
      print unit_before_dip_na unit_in_dip_na unit_after_dip_na
    end
  end
  destroy all
end
.endc

.end
