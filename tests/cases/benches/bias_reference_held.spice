* bias reference stand-in holding fixed bias voltages
* ------------------------------------------------------------------
* bias_reference_held.spice  bp and bn on ideal sources
* ------------------------------------------------------------------

.subckt bias_reference vdd vss bp bn
Vbp bp vss 2.2
Vbn bn vss 0.68
.ends bias_reference
