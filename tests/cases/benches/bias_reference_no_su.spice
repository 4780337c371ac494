* bias reference stand-in without the start-up node su
* ------------------------------------------------------------------
* bias_reference_no_su.spice  bias reference with su missing
* ------------------------------------------------------------------

.subckt bias_reference vdd vss bp bn
Rload vdd vss 330meg
Vbp   bp  vss 2.2
Vbn   bn  vss 0.68
.ends bias_reference
