* bias reference stand-in with known supply and start-up currents
* ------------------------------------------------------------------
* bias_reference.spice  resistor load and forced start-up devices
* ------------------------------------------------------------------

.subckt bias_reference vdd vss bp bn load=330meg start_fast=100n start_slow=100n

.param start = {tramp > 100u ? start_slow : start_fast}

* supply current
Rload vdd vss {load}

* bias lines
Vbp   bp  vss 2.2
Vbn   bn  vss 0.68

* Each start-up device is diode-connected and fed by an ideal source
* off the supply, so its drain current is the source current exactly.
Vsu   su  vss 3.3
Is1   su  g1  {start}
Is2   su  g2  {start}
XMs1  g1  g1  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 mult=1 m=1
XMs2  g2  g2  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 mult=1 m=1
.ends bias_reference
