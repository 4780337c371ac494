* bias reference stand-in without the start-up device Ms1
* ------------------------------------------------------------------
* bias_reference_no_ms1.spice  bias reference with XMs1 missing
* ------------------------------------------------------------------

.subckt bias_reference vdd vss bp bn
Rload vdd vss 330meg
Vbp   bp  vss 2.2
Vbn   bn  vss 0.68
Vsu   su  vss 3.3
Is2   su  g2  100n
XMs2  g2  g2  vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 mult=1 m=1
.ends bias_reference
