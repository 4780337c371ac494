* charge mirror stand-in with a steady or growing output current
* ------------------------------------------------------------------
* charge_mirror_steady.spice  unit current times eight on ith
* ------------------------------------------------------------------

.subckt charge_mirror vdd bp ith ich unit=10n growth=0 follow=0 tilt=0

* Eight units into ith, growing by growth of itself every 100 us. With
* follow = 1 the current is in proportion to the supply, and inside the
* bench's dip (501 to 601 us) it also moves by tilt on either side of the
* dip's middle, so that its least value lies at one end of the dip.
Bith vdd ith I = {8*unit}*exp({growth}*time/100u)*({follow} > 0.5 ? v(vdd)/{vdd} : 1)
+ *(time > 501u && time < 601u ? 1 + {tilt}*(time - 551u)/50u : 1)
.ends charge_mirror
