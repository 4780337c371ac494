* operating points behind the hand calculations of the two cells
* ------------------------------------------------------------------
* hand.spice  operating points for the datasheets' hand calculations
* ------------------------------------------------------------------

* bias reference with the charge mirror, as in the bias bench when settled
Vdd   vdd  0 {vdd}
Xref  vdd  0 bp bn bias_reference
Xcm   vdd bp ith ich charge_mirror
Vith  ith 0 0.6
Vich  ich 0 0.3

* comparator at balance, both inputs at 0.6 V
Vcmp  vddc 0 {vdd}
Xdut  vddc 0 inn inn bp bn out comparator
Vinn  inn 0 0.6

* one Mn2 unit at the reference's gate voltage, source at 0 V and at 82 mV
Vsb   sb 0 0.082
Xn0   vdd bn 0  0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=16 nf=1 mult=1 m=1
Xn82  vdd bn sb 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=16 nf=1 mult=1 m=1

* starving devices of the comparator and the starved logic alone, drains
* at 1.65 V
Vmid  mid 0 {vdd/2}
Xp1   mid bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20  W=6.6  nf=1 mult=1 m=1
Xp2   mid bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2   W=0.42 nf=1 mult=1 m=1
Xp3   mid bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 mult=1 m=1
Xp4   mid bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8   W=0.42 nf=1 mult=1 m=1
Xp5   mid bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1    nf=1 mult=1 m=1
Xp6   mid bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1   W=0.42 nf=1 mult=1 m=1
Xn1   mid bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1   W=9  nf=1 mult=1 m=1
Xn2   mid bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5  nf=1 mult=1 m=1
Xn3   mid bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1   W=2  nf=1 mult=1 m=1
Xn4   mid bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=25 nf=1 mult=1 m=1
Xn5   mid bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
Xn6   mid bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1   W=18 nf=1 mult=1 m=1

* operating point of the reference, away from its zero-current state
.nodeset v(bp)=2.2 v(bn)=0.68

.control
set num_threads=1
op

* ------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------

let drop_mv = v(xref.nr)*1e3
let vth_source_0 = @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vth_source_82 = @m.xn82.msky130_fd_pr__nfet_g5v0d10v5[vth]
let body_factor = (vth_source_82 - vth_source_0)/0.082
let current_ratio = @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[id]/@m.xn82.msky130_fd_pr__nfet_g5v0d10v5[id]
let local_slope = (1 + body_factor)*0.082/(0.025865*ln(current_ratio))
print drop_mv vth_source_0 vth_source_82 body_factor current_ratio local_slope

* ------------------------------------------------------------------
* Comparator at balance
* ------------------------------------------------------------------

* pair and load are two units a side, so their figures are sums
let gm_pair_us = (@m.xdut.xm2a.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xm2b.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e6
let gm_load_us = (@m.xdut.xm4a.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xdut.xm4b.msky130_fd_pr__nfet_g5v0d10v5[gm])*1e6
let pair_na = (@m.xdut.xm2a.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xm2b.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let c_o1_ff = (@m.xdut.xm2a.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xm2b.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xm2a.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xm2b.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xm4a.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xm4b.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xm4a.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xm4b.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[cgg])*1e15
let c_d1_ff = (@m.xdut.xm3a.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xm3b.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xm4a.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xm4b.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xm3a.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xm3b.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xm1a.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xm1b.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xm1a.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xdut.xm1b.msky130_fd_pr__pfet_g5v0d10v5[cgdo])*1e15
let vth_m5 = @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[vth]
print gm_pair_us gm_load_us pair_na c_o1_ff c_d1_ff vth_m5

* ------------------------------------------------------------------
* Starve currents
* ------------------------------------------------------------------

let tail_na = @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let p_042_2_na = @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let p_042_05_na = @m.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let p_042_8_na = @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let p_1_05_na = @m.xp5.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let n_9_1_na = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let n_5_05_na = @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let n_2_1_na = @m.xn3.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let n_25_05_na = @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let n_20_05_na = @m.xn5.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let p_042_1_na = @m.xp6.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let n_18_1_na = @m.xn6.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
print tail_na p_042_2_na p_042_05_na p_042_8_na p_1_05_na n_9_1_na n_5_05_na n_2_1_na n_25_05_na n_20_05_na
print p_042_1_na n_18_1_na
.endc

.end
