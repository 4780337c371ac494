* charge mirror stand-in with a known output current
* ------------------------------------------------------------------
* charge_mirror.spice  exponential unit current on ith
* ------------------------------------------------------------------

.subckt charge_mirror vdd bp ith ich final_fast=10n final_slow=10n drift_fast=0 drift_slow=0 tau=10u

* The bench's tramp tells the two starts apart. A subcircuit parameter
* follows its alterparam and reset, so one cell serves both starts.
.param slow   = {tramp > 100u}
.param final  = {slow ? final_slow : final_fast}
.param drift  = {slow ? drift_slow : drift_fast}
.param centre = {slow ? 1.55m : 380u}
.param span   = {slow ? 100u : 40u}

* eight units into ith, with a linear drift across the settled window
Bith vdd ith I = {8*final}*(time > {tramp} ? 1 - exp(-(time - {tramp})/{tau}) : 0)
+ *(1 + {drift}*(time - {centre})/{span})
.ends charge_mirror
