* oscillator stand-in without its clk port
* ------------------------------------------------------------------
* osc_no_clk.spice  oscillator with a port missing
* ------------------------------------------------------------------

.subckt osc vdd vss
Idd vdd vss 2u
.ends osc
