* ------------------------------------------------------------------
* multipliers_good.spice  kit devices and own cells that pass
* ------------------------------------------------------------------
.subckt stack vdd bp out
XM1_3 out_s2 bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2.2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ mult=1 m=1
XM1_2 out_s1 bp out_s2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2.2 nf=1 mult=1
* a comment between continuation lines
+ m=1
XM1_1 out bp out_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2.2 nf=1 mult = 1 m = 1
.ends

Xa vdd bp ith stack
Xb vdd bp ich stack
Vdd vdd 0 3.3

.control
op
.endc
.end
