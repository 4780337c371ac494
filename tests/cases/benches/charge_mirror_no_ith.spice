* charge mirror stand-in without its ith port
* ------------------------------------------------------------------
* charge_mirror_no_ith.spice  charge mirror with a port missing
* ------------------------------------------------------------------

.subckt charge_mirror vdd bp ich
Bich vdd ich I = 10n
.ends charge_mirror
