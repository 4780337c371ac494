v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* bias_reference.sch  beta-multiplier bias reference with start-up
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias_reference} -440 -680 0 0 0.5 0.5 {}
C {iopin.sym} -440 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -520 0 0 {name=p2 lab=vss}
C {opin.sym} -440 -480 0 0 {name=p3 lab=bp}
C {opin.sym} -440 -440 0 0 {name=p4 lab=bn}
T {pMOS mirror branch (bn)} -60 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mpm1_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mpm1_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=Mpm1_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -460 20 -430 {lab=vdd}
N 20 -370 20 -350 {lab=pm1_s2}
N 20 -350 20 -330 {lab=pm1_s2}
N 20 -270 20 -250 {lab=pm1_s1}
N 20 -250 20 -230 {lab=pm1_s1}
N 20 -170 20 -140 {lab=bn}
N -20 -400 -50 -400 {lab=bp}
N -20 -300 -50 -300 {lab=bp}
N -20 -200 -50 -200 {lab=bp}
N -50 -400 -50 -300 {lab=bp}
N -50 -300 -50 -200 {lab=bp}
N -50 -300 -70 -300 {lab=bp}
N 20 -400 110 -400 {lab=vdd}
N 20 -300 110 -300 {lab=vdd}
N 20 -200 110 -200 {lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=pm1_s2}
C {lab_pin.sym} 20 -250 0 1 {name=l2 sig_type=std_logic lab=pm1_s1}
C {lab_pin.sym} -70 -300 0 0 {name=l3 sig_type=std_logic lab=bp}
C {lab_pin.sym} 110 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -300 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -400 0 0 {name=Mpm2_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -300 0 0 {name=Mpm2_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -200 0 0 {name=Mpm2_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 300 -460 300 -430 {lab=vdd}
N 300 -370 300 -350 {lab=pm2_s2}
N 300 -350 300 -330 {lab=pm2_s2}
N 300 -270 300 -250 {lab=pm2_s1}
N 300 -250 300 -230 {lab=pm2_s1}
N 300 -170 300 -140 {lab=bn}
N 260 -400 230 -400 {lab=bp}
N 260 -300 230 -300 {lab=bp}
N 260 -200 230 -200 {lab=bp}
N 230 -400 230 -300 {lab=bp}
N 230 -300 230 -200 {lab=bp}
N 230 -300 210 -300 {lab=bp}
N 300 -400 390 -400 {lab=vdd}
N 300 -300 390 -300 {lab=vdd}
N 300 -200 390 -200 {lab=vdd}
C {lab_pin.sym} 300 -350 0 1 {name=l7 sig_type=std_logic lab=pm2_s2}
C {lab_pin.sym} 300 -250 0 1 {name=l8 sig_type=std_logic lab=pm2_s1}
C {lab_pin.sym} 210 -300 0 0 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 390 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 390 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 390 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -400 0 0 {name=Mpm3_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 0 {name=Mpm3_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -200 0 0 {name=Mpm3_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 580 -460 580 -430 {lab=vdd}
N 580 -370 580 -350 {lab=pm3_s2}
N 580 -350 580 -330 {lab=pm3_s2}
N 580 -270 580 -250 {lab=pm3_s1}
N 580 -250 580 -230 {lab=pm3_s1}
N 580 -170 580 -140 {lab=bn}
N 540 -400 510 -400 {lab=bp}
N 540 -300 510 -300 {lab=bp}
N 540 -200 510 -200 {lab=bp}
N 510 -400 510 -300 {lab=bp}
N 510 -300 510 -200 {lab=bp}
N 510 -300 490 -300 {lab=bp}
N 580 -400 670 -400 {lab=vdd}
N 580 -300 670 -300 {lab=vdd}
N 580 -200 670 -200 {lab=vdd}
C {lab_pin.sym} 580 -350 0 1 {name=l13 sig_type=std_logic lab=pm3_s2}
C {lab_pin.sym} 580 -250 0 1 {name=l14 sig_type=std_logic lab=pm3_s1}
C {lab_pin.sym} 490 -300 0 0 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 670 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -400 0 0 {name=Mpm4_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -300 0 0 {name=Mpm4_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -200 0 0 {name=Mpm4_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 860 -460 860 -430 {lab=vdd}
N 860 -370 860 -350 {lab=pm4_s2}
N 860 -350 860 -330 {lab=pm4_s2}
N 860 -270 860 -250 {lab=pm4_s1}
N 860 -250 860 -230 {lab=pm4_s1}
N 860 -170 860 -140 {lab=bn}
N 820 -400 790 -400 {lab=bp}
N 820 -300 790 -300 {lab=bp}
N 820 -200 790 -200 {lab=bp}
N 790 -400 790 -300 {lab=bp}
N 790 -300 790 -200 {lab=bp}
N 790 -300 770 -300 {lab=bp}
N 860 -400 950 -400 {lab=vdd}
N 860 -300 950 -300 {lab=vdd}
N 860 -200 950 -200 {lab=vdd}
C {lab_pin.sym} 860 -350 0 1 {name=l19 sig_type=std_logic lab=pm4_s2}
C {lab_pin.sym} 860 -250 0 1 {name=l20 sig_type=std_logic lab=pm4_s1}
C {lab_pin.sym} 770 -300 0 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 950 -400 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 -300 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 20 -460 300 -460 {lab=vdd}
N 300 -460 580 -460 {lab=vdd}
N 580 -460 860 -460 {lab=vdd}
N 20 -140 300 -140 {lab=bn}
N 300 -140 580 -140 {lab=bn}
N 580 -140 860 -140 {lab=bn}
C {lab_pin.sym} 20 -460 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -140 0 0 {name=l26 sig_type=std_logic lab=bn}
T {pMOS diode branch (bp)} 1220 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -400 0 0 {name=Mpd1_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -300 0 0 {name=Mpd1_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -200 0 0 {name=Mpd1_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1300 -460 1300 -430 {lab=vdd}
N 1300 -370 1300 -350 {lab=pd1_s2}
N 1300 -350 1300 -330 {lab=pd1_s2}
N 1300 -270 1300 -250 {lab=pd1_s1}
N 1300 -250 1300 -230 {lab=pd1_s1}
N 1300 -170 1300 -140 {lab=bp}
N 1260 -400 1230 -400 {lab=bp}
N 1260 -300 1230 -300 {lab=bp}
N 1260 -200 1230 -200 {lab=bp}
N 1230 -400 1230 -300 {lab=bp}
N 1230 -300 1230 -200 {lab=bp}
N 1230 -300 1210 -300 {lab=bp}
N 1300 -400 1390 -400 {lab=vdd}
N 1300 -300 1390 -300 {lab=vdd}
N 1300 -200 1390 -200 {lab=vdd}
C {lab_pin.sym} 1300 -350 0 1 {name=l27 sig_type=std_logic lab=pd1_s2}
C {lab_pin.sym} 1300 -250 0 1 {name=l28 sig_type=std_logic lab=pd1_s1}
C {lab_pin.sym} 1210 -300 0 0 {name=l29 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1390 -400 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1390 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1390 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -400 0 0 {name=Mpd2_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -300 0 0 {name=Mpd2_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -200 0 0 {name=Mpd2_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1580 -460 1580 -430 {lab=vdd}
N 1580 -370 1580 -350 {lab=pd2_s2}
N 1580 -350 1580 -330 {lab=pd2_s2}
N 1580 -270 1580 -250 {lab=pd2_s1}
N 1580 -250 1580 -230 {lab=pd2_s1}
N 1580 -170 1580 -140 {lab=bp}
N 1540 -400 1510 -400 {lab=bp}
N 1540 -300 1510 -300 {lab=bp}
N 1540 -200 1510 -200 {lab=bp}
N 1510 -400 1510 -300 {lab=bp}
N 1510 -300 1510 -200 {lab=bp}
N 1510 -300 1490 -300 {lab=bp}
N 1580 -400 1670 -400 {lab=vdd}
N 1580 -300 1670 -300 {lab=vdd}
N 1580 -200 1670 -200 {lab=vdd}
C {lab_pin.sym} 1580 -350 0 1 {name=l33 sig_type=std_logic lab=pd2_s2}
C {lab_pin.sym} 1580 -250 0 1 {name=l34 sig_type=std_logic lab=pd2_s1}
C {lab_pin.sym} 1490 -300 0 0 {name=l35 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1670 -400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 -200 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -400 0 0 {name=Mpd3_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -300 0 0 {name=Mpd3_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -200 0 0 {name=Mpd3_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1860 -460 1860 -430 {lab=vdd}
N 1860 -370 1860 -350 {lab=pd3_s2}
N 1860 -350 1860 -330 {lab=pd3_s2}
N 1860 -270 1860 -250 {lab=pd3_s1}
N 1860 -250 1860 -230 {lab=pd3_s1}
N 1860 -170 1860 -140 {lab=bp}
N 1820 -400 1790 -400 {lab=bp}
N 1820 -300 1790 -300 {lab=bp}
N 1820 -200 1790 -200 {lab=bp}
N 1790 -400 1790 -300 {lab=bp}
N 1790 -300 1790 -200 {lab=bp}
N 1790 -300 1770 -300 {lab=bp}
N 1860 -400 1950 -400 {lab=vdd}
N 1860 -300 1950 -300 {lab=vdd}
N 1860 -200 1950 -200 {lab=vdd}
C {lab_pin.sym} 1860 -350 0 1 {name=l39 sig_type=std_logic lab=pd3_s2}
C {lab_pin.sym} 1860 -250 0 1 {name=l40 sig_type=std_logic lab=pd3_s1}
C {lab_pin.sym} 1770 -300 0 0 {name=l41 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1950 -400 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1950 -300 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1950 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -400 0 0 {name=Mpd4_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -300 0 0 {name=Mpd4_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -200 0 0 {name=Mpd4_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2140 -460 2140 -430 {lab=vdd}
N 2140 -370 2140 -350 {lab=pd4_s2}
N 2140 -350 2140 -330 {lab=pd4_s2}
N 2140 -270 2140 -250 {lab=pd4_s1}
N 2140 -250 2140 -230 {lab=pd4_s1}
N 2140 -170 2140 -140 {lab=bp}
N 2100 -400 2070 -400 {lab=bp}
N 2100 -300 2070 -300 {lab=bp}
N 2100 -200 2070 -200 {lab=bp}
N 2070 -400 2070 -300 {lab=bp}
N 2070 -300 2070 -200 {lab=bp}
N 2070 -300 2050 -300 {lab=bp}
N 2140 -400 2230 -400 {lab=vdd}
N 2140 -300 2230 -300 {lab=vdd}
N 2140 -200 2230 -200 {lab=vdd}
C {lab_pin.sym} 2140 -350 0 1 {name=l45 sig_type=std_logic lab=pd4_s2}
C {lab_pin.sym} 2140 -250 0 1 {name=l46 sig_type=std_logic lab=pd4_s1}
C {lab_pin.sym} 2050 -300 0 0 {name=l47 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2230 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 -200 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {dummy stacks (array ends)} 2420 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -400 0 0 {name=Mdm1_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -300 0 0 {name=Mdm1_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -200 0 0 {name=Mdm1_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2420 -460 2420 -430 {lab=vdd}
N 2420 -370 2420 -350 {lab=dm1_s2}
N 2420 -350 2420 -330 {lab=dm1_s2}
N 2420 -270 2420 -250 {lab=dm1_s1}
N 2420 -250 2420 -230 {lab=dm1_s1}
N 2420 -170 2420 -140 {lab=vdd}
N 2380 -400 2350 -400 {lab=bp}
N 2380 -300 2350 -300 {lab=bp}
N 2380 -200 2350 -200 {lab=bp}
N 2350 -400 2350 -300 {lab=bp}
N 2350 -300 2350 -200 {lab=bp}
N 2350 -300 2330 -300 {lab=bp}
N 2420 -400 2510 -400 {lab=vdd}
N 2420 -300 2510 -300 {lab=vdd}
N 2420 -200 2510 -200 {lab=vdd}
C {lab_pin.sym} 2420 -350 0 1 {name=l108 sig_type=std_logic lab=dm1_s2}
C {lab_pin.sym} 2420 -250 0 1 {name=l109 sig_type=std_logic lab=dm1_s1}
C {lab_pin.sym} 2330 -300 0 0 {name=l110 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2510 -400 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2510 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2510 -200 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -460 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -140 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -400 0 0 {name=Mdm2_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -300 0 0 {name=Mdm2_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -200 0 0 {name=Mdm2_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2700 -460 2700 -430 {lab=vdd}
N 2700 -370 2700 -350 {lab=dm2_s2}
N 2700 -350 2700 -330 {lab=dm2_s2}
N 2700 -270 2700 -250 {lab=dm2_s1}
N 2700 -250 2700 -230 {lab=dm2_s1}
N 2700 -170 2700 -140 {lab=vdd}
N 2660 -400 2630 -400 {lab=bp}
N 2660 -300 2630 -300 {lab=bp}
N 2660 -200 2630 -200 {lab=bp}
N 2630 -400 2630 -300 {lab=bp}
N 2630 -300 2630 -200 {lab=bp}
N 2630 -300 2610 -300 {lab=bp}
N 2700 -400 2790 -400 {lab=vdd}
N 2700 -300 2790 -300 {lab=vdd}
N 2700 -200 2790 -200 {lab=vdd}
C {lab_pin.sym} 2700 -350 0 1 {name=l116 sig_type=std_logic lab=dm2_s2}
C {lab_pin.sym} 2700 -250 0 1 {name=l117 sig_type=std_logic lab=dm2_s1}
C {lab_pin.sym} 2610 -300 0 0 {name=l118 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2790 -400 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2790 -300 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2790 -200 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 -460 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 -140 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2960 -400 0 0 {name=Mdm3_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2960 -300 0 0 {name=Mdm3_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2960 -200 0 0 {name=Mdm3_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2980 -460 2980 -430 {lab=vdd}
N 2980 -370 2980 -350 {lab=dm3_s2}
N 2980 -350 2980 -330 {lab=dm3_s2}
N 2980 -270 2980 -250 {lab=dm3_s1}
N 2980 -250 2980 -230 {lab=dm3_s1}
N 2980 -170 2980 -140 {lab=vdd}
N 2940 -400 2910 -400 {lab=bp}
N 2940 -300 2910 -300 {lab=bp}
N 2940 -200 2910 -200 {lab=bp}
N 2910 -400 2910 -300 {lab=bp}
N 2910 -300 2910 -200 {lab=bp}
N 2910 -300 2890 -300 {lab=bp}
N 2980 -400 3070 -400 {lab=vdd}
N 2980 -300 3070 -300 {lab=vdd}
N 2980 -200 3070 -200 {lab=vdd}
C {lab_pin.sym} 2980 -350 0 1 {name=l124 sig_type=std_logic lab=dm3_s2}
C {lab_pin.sym} 2980 -250 0 1 {name=l125 sig_type=std_logic lab=dm3_s1}
C {lab_pin.sym} 2890 -300 0 0 {name=l126 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3070 -400 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3070 -300 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3070 -200 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -460 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -140 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 -400 0 0 {name=Mdm4_3
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 -300 0 0 {name=Mdm4_2
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 -200 0 0 {name=Mdm4_1
L=19.64
W=2.17
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3260 -460 3260 -430 {lab=vdd}
N 3260 -370 3260 -350 {lab=dm4_s2}
N 3260 -350 3260 -330 {lab=dm4_s2}
N 3260 -270 3260 -250 {lab=dm4_s1}
N 3260 -250 3260 -230 {lab=dm4_s1}
N 3260 -170 3260 -140 {lab=vdd}
N 3220 -400 3190 -400 {lab=bp}
N 3220 -300 3190 -300 {lab=bp}
N 3220 -200 3190 -200 {lab=bp}
N 3190 -400 3190 -300 {lab=bp}
N 3190 -300 3190 -200 {lab=bp}
N 3190 -300 3170 -300 {lab=bp}
N 3260 -400 3350 -400 {lab=vdd}
N 3260 -300 3350 -300 {lab=vdd}
N 3260 -200 3350 -200 {lab=vdd}
C {lab_pin.sym} 3260 -350 0 1 {name=l132 sig_type=std_logic lab=dm4_s2}
C {lab_pin.sym} 3260 -250 0 1 {name=l133 sig_type=std_logic lab=dm4_s1}
C {lab_pin.sym} 3170 -300 0 0 {name=l134 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3350 -400 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3350 -300 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3350 -200 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 -460 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 -140 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 1300 -460 1580 -460 {lab=vdd}
N 1580 -460 1860 -460 {lab=vdd}
N 1860 -460 2140 -460 {lab=vdd}
N 1300 -140 1580 -140 {lab=bp}
N 1580 -140 1860 -140 {lab=bp}
N 1860 -140 2140 -140 {lab=bp}
C {lab_pin.sym} 1300 -460 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -140 0 0 {name=l52 sig_type=std_logic lab=bp}
T {nMOS pair} 880 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 100 0 0 {name=Mn1
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 980 70 980 40 {lab=bn}
N 940 100 910 100 {lab=bn}
N 910 100 910 40 {lab=bn}
N 910 40 980 40 {lab=bn}
N 980 40 980 10 {lab=bn}
N 980 130 980 160 {lab=vss}
N 980 100 1070 100 {lab=vss}
C {lab_pin.sym} 980 10 0 1 {name=l53 sig_type=std_logic lab=bn}
C {lab_pin.sym} 980 160 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 100 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 100 0 0 {name=Mn2_1
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1260 100 1240 100 {lab=bn}
N 1300 70 1300 40 {lab=bp}
N 1300 130 1300 160 {lab=nr}
N 1300 100 1390 100 {lab=vss}
C {lab_pin.sym} 1240 100 0 0 {name=l56 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1390 100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 100 0 0 {name=Mn2_2
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1540 100 1520 100 {lab=bn}
N 1580 70 1580 40 {lab=bp}
N 1580 130 1580 160 {lab=nr}
N 1580 100 1670 100 {lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l58 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1670 100 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 100 0 0 {name=Mn2_3
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1820 100 1800 100 {lab=bn}
N 1860 70 1860 40 {lab=bp}
N 1860 130 1860 160 {lab=nr}
N 1860 100 1950 100 {lab=vss}
C {lab_pin.sym} 1800 100 0 0 {name=l60 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1950 100 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 100 0 0 {name=Mn2_4
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2100 100 2080 100 {lab=bn}
N 2140 70 2140 40 {lab=bp}
N 2140 130 2140 160 {lab=nr}
N 2140 100 2230 100 {lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l62 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2230 100 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1300 40 1580 40 {lab=bp}
N 1580 40 1860 40 {lab=bp}
N 1860 40 2140 40 {lab=bp}
N 1300 160 1580 160 {lab=nr}
N 1580 160 1860 160 {lab=nr}
N 1860 160 2140 160 {lab=nr}
C {lab_pin.sym} 1300 40 0 0 {name=l64 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1300 160 0 0 {name=l65 sig_type=std_logic lab=nr}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 320 0 0 {name=Mn2_5
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1260 320 1240 320 {lab=bn}
N 1300 290 1300 260 {lab=bp}
N 1300 350 1300 380 {lab=nr}
N 1300 320 1390 320 {lab=vss}
C {lab_pin.sym} 1240 320 0 0 {name=l66 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1390 320 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 320 0 0 {name=Mn2_6
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1540 320 1520 320 {lab=bn}
N 1580 290 1580 260 {lab=bp}
N 1580 350 1580 380 {lab=nr}
N 1580 320 1670 320 {lab=vss}
C {lab_pin.sym} 1520 320 0 0 {name=l68 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1670 320 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 320 0 0 {name=Mn2_7
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1820 320 1800 320 {lab=bn}
N 1860 290 1860 260 {lab=bp}
N 1860 350 1860 380 {lab=nr}
N 1860 320 1950 320 {lab=vss}
C {lab_pin.sym} 1800 320 0 0 {name=l70 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1950 320 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 320 0 0 {name=Mn2_8
L=8
W=16
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2100 320 2080 320 {lab=bn}
N 2140 290 2140 260 {lab=bp}
N 2140 350 2140 380 {lab=nr}
N 2140 320 2230 320 {lab=vss}
C {lab_pin.sym} 2080 320 0 0 {name=l72 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2230 320 0 1 {name=l73 sig_type=std_logic lab=vss}
N 1300 260 1580 260 {lab=bp}
N 1580 260 1860 260 {lab=bp}
N 1860 260 2140 260 {lab=bp}
N 1300 380 1580 380 {lab=nr}
N 1580 380 1860 380 {lab=nr}
N 1860 380 2140 380 {lab=nr}
C {lab_pin.sym} 1300 260 0 0 {name=l74 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1300 380 0 0 {name=l75 sig_type=std_logic lab=nr}
T {resistor string} 1180 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 540 2 1 {name=Rb1
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 640 2 1 {name=Rb2
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 740 2 1 {name=Rb3
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 840 2 1 {name=Rb4
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1300 510 1300 480 {lab=nr}
N 1300 570 1300 590 {lab=rb1}
N 1300 590 1300 610 {lab=rb1}
N 1300 670 1300 690 {lab=rb2}
N 1300 690 1300 710 {lab=rb2}
N 1300 770 1300 790 {lab=rb3}
N 1300 790 1300 810 {lab=rb3}
N 1300 870 1300 900 {lab=rb4}
N 1280 540 1250 540 {lab=vss}
N 1280 640 1250 640 {lab=vss}
N 1280 740 1250 740 {lab=vss}
N 1280 840 1250 840 {lab=vss}
N 1250 540 1250 640 {lab=vss}
N 1250 640 1250 740 {lab=vss}
N 1250 740 1250 840 {lab=vss}
N 1250 840 1250 900 {lab=vss}
C {lab_pin.sym} 1300 480 0 1 {name=l76 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1300 590 0 1 {name=l77 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1300 690 0 1 {name=l78 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1300 790 0 1 {name=l79 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1300 900 0 1 {name=l80 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1250 900 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 540 2 1 {name=Rb5
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 640 2 1 {name=Rb6
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 740 2 1 {name=Rb7
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 840 2 1 {name=Rb8
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1580 510 1580 480 {lab=rb4}
N 1580 570 1580 590 {lab=rb5}
N 1580 590 1580 610 {lab=rb5}
N 1580 670 1580 690 {lab=rb6}
N 1580 690 1580 710 {lab=rb6}
N 1580 770 1580 790 {lab=rb7}
N 1580 790 1580 810 {lab=rb7}
N 1580 870 1580 900 {lab=rb8}
N 1560 540 1530 540 {lab=vss}
N 1560 640 1530 640 {lab=vss}
N 1560 740 1530 740 {lab=vss}
N 1560 840 1530 840 {lab=vss}
N 1530 540 1530 640 {lab=vss}
N 1530 640 1530 740 {lab=vss}
N 1530 740 1530 840 {lab=vss}
N 1530 840 1530 900 {lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l82 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1580 590 0 1 {name=l83 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1580 690 0 1 {name=l84 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1580 790 0 1 {name=l85 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 1580 900 0 1 {name=l86 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1530 900 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 540 2 1 {name=Rb9
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 640 2 1 {name=Rb10
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 740 2 1 {name=Rb11
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 840 2 1 {name=Rb12
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1860 510 1860 480 {lab=rb8}
N 1860 570 1860 590 {lab=rb9}
N 1860 590 1860 610 {lab=rb9}
N 1860 670 1860 690 {lab=rb10}
N 1860 690 1860 710 {lab=rb10}
N 1860 770 1860 790 {lab=rb11}
N 1860 790 1860 810 {lab=rb11}
N 1860 870 1860 900 {lab=rb12}
N 1840 540 1810 540 {lab=vss}
N 1840 640 1810 640 {lab=vss}
N 1840 740 1810 740 {lab=vss}
N 1840 840 1810 840 {lab=vss}
N 1810 540 1810 640 {lab=vss}
N 1810 640 1810 740 {lab=vss}
N 1810 740 1810 840 {lab=vss}
N 1810 840 1810 900 {lab=vss}
C {lab_pin.sym} 1860 480 0 1 {name=l88 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1860 590 0 1 {name=l89 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1860 690 0 1 {name=l90 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1860 790 0 1 {name=l91 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1860 900 0 1 {name=l92 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1810 900 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2140 540 2 1 {name=Rb13
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2140 640 2 1 {name=Rb14
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2140 740 2 1 {name=Rb15
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2140 840 2 1 {name=Rb16
L=131.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2140 510 2140 480 {lab=rb12}
N 2140 570 2140 590 {lab=rb13}
N 2140 590 2140 610 {lab=rb13}
N 2140 670 2140 690 {lab=rb14}
N 2140 690 2140 710 {lab=rb14}
N 2140 770 2140 790 {lab=rb15}
N 2140 790 2140 810 {lab=rb15}
N 2140 870 2140 900 {lab=vss}
N 2120 540 2090 540 {lab=vss}
N 2120 640 2090 640 {lab=vss}
N 2120 740 2090 740 {lab=vss}
N 2120 840 2090 840 {lab=vss}
N 2090 540 2090 640 {lab=vss}
N 2090 640 2090 740 {lab=vss}
N 2090 740 2090 840 {lab=vss}
N 2090 840 2090 900 {lab=vss}
C {lab_pin.sym} 2140 480 0 1 {name=l94 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 2140 590 0 1 {name=l95 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 2140 690 0 1 {name=l96 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 2140 790 0 1 {name=l97 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 2140 900 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2090 900 0 0 {name=l99 sig_type=std_logic lab=vss}
T {start-up} 300 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 240 2 0 {name=Cs
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
}
N 420 210 420 180 {lab=vdd}
N 420 270 420 320 {lab=su}
N 420 320 420 370 {lab=su}
N 420 320 620 320 {lab=su}
C {lab_pin.sym} 420 180 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l101 sig_type=std_logic lab=su}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=Ms2
L=1
W=2
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 380 400 360 400 {lab=bn}
N 420 430 420 460 {lab=vss}
N 420 400 510 400 {lab=vss}
C {lab_pin.sym} 360 400 0 0 {name=l102 sig_type=std_logic lab=bn}
C {lab_pin.sym} 420 460 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 510 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 320 0 0 {name=Ms1
L=2
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 660 290 660 260 {lab=bp}
N 660 350 660 380 {lab=vss}
N 660 320 750 320 {lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l105 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 380 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 320 0 1 {name=l107 sig_type=std_logic lab=vss}
T {sizes written by thimo size from designs/osc.yaml} -440 -760 0 0 0.3 0.3 {}
