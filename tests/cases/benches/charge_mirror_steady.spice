* charge mirror stand-in with a steady or growing output current
* ------------------------------------------------------------------
* charge_mirror_steady.spice  unit current times eight on ith
* ------------------------------------------------------------------

.subckt charge_mirror vdd bp ith ich unit=10n growth=0

* eight units into ith, growing by growth of itself every 100 us
Bith vdd ith I = {8*unit}*exp({growth}*time/100u)
.ends charge_mirror
