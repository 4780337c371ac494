v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* reset_latch.sch  starved NOR latch with delayed self-reset
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {reset_latch} -440 -760 0 0 0.5 0.5 {}
C {iopin.sym} -440 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -560 0 0 {name=p3 lab=set}
C {ipin.sym} -440 -520 0 0 {name=p4 lab=ramp}
C {opin.sym} -440 -480 0 0 {name=p5 lab=pulse}
C {ipin.sym} -440 -440 0 0 {name=p6 lab=bp}
C {ipin.sym} -440 -400 0 0 {name=p7 lab=bn}
T {latch NOR, qb} -80 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=Mg1_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mg1_p1
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mg1_p2
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -160 0 0 {name=Mg1_n1
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -160 0 0 {name=Mg1_n2
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -40 0 0 {name=Mg1_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 -560 20 -530 {lab=vdd}
N 20 -470 20 -450 {lab=g1_a}
N 20 -450 20 -430 {lab=g1_a}
N 20 -370 20 -350 {lab=g1_a1}
N 20 -350 20 -330 {lab=g1_a1}
N 20 -270 20 -220 {lab=qb}
N 20 -220 20 -190 {lab=qb}
N 20 -220 280 -220 {lab=qb}
N 280 -220 280 -190 {lab=qb}
N 280 -220 340 -220 {lab=qb}
N 20 -130 20 -100 {lab=g1_b}
N 20 -100 20 -70 {lab=g1_b}
N 20 -100 280 -100 {lab=g1_b}
N 280 -130 280 -100 {lab=g1_b}
N 20 -10 20 20 {lab=vss}
N -20 -500 -40 -500 {lab=bp}
N -20 -400 -40 -400 {lab=set}
N -20 -300 -40 -300 {lab=q}
N -20 -160 -40 -160 {lab=set}
N 240 -160 220 -160 {lab=q}
N -20 -40 -40 -40 {lab=bn}
N 20 -500 110 -500 {lab=vdd}
N 20 -400 110 -400 {lab=vdd}
N 20 -300 110 -300 {lab=vdd}
N 20 -160 110 -160 {lab=vss}
N 280 -160 370 -160 {lab=vss}
N 20 -40 110 -40 {lab=vss}
C {lab_pin.sym} 20 -560 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=l2 sig_type=std_logic lab=g1_a}
C {lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=g1_a1}
C {lab_pin.sym} 340 -220 0 1 {name=l4 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -100 0 0 {name=l5 sig_type=std_logic lab=g1_b}
C {lab_pin.sym} 20 20 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -500 0 0 {name=l7 sig_type=std_logic lab=bp}
C {lab_pin.sym} -40 -400 0 0 {name=l8 sig_type=std_logic lab=set}
C {lab_pin.sym} -40 -300 0 0 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} -40 -160 0 0 {name=l10 sig_type=std_logic lab=set}
C {lab_pin.sym} 220 -160 0 0 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} -40 -40 0 0 {name=l12 sig_type=std_logic lab=bn}
C {lab_pin.sym} 110 -500 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -400 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -160 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -40 0 1 {name=l18 sig_type=std_logic lab=vss}
T {latch NOR, q} 460 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -500 0 0 {name=Mg2_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -400 0 0 {name=Mg2_p1
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -300 0 0 {name=Mg2_p2
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 -160 0 0 {name=Mg2_n1
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -160 0 0 {name=Mg2_n2
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 -40 0 0 {name=Mg2_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 560 -560 560 -530 {lab=vdd}
N 560 -470 560 -450 {lab=g2_a}
N 560 -450 560 -430 {lab=g2_a}
N 560 -370 560 -350 {lab=g2_a1}
N 560 -350 560 -330 {lab=g2_a1}
N 560 -270 560 -220 {lab=q}
N 560 -220 560 -190 {lab=q}
N 560 -220 820 -220 {lab=q}
N 820 -220 820 -190 {lab=q}
N 820 -220 880 -220 {lab=q}
N 560 -130 560 -100 {lab=g2_b}
N 560 -100 560 -70 {lab=g2_b}
N 560 -100 820 -100 {lab=g2_b}
N 820 -130 820 -100 {lab=g2_b}
N 560 -10 560 20 {lab=vss}
N 520 -500 500 -500 {lab=bp}
N 520 -400 500 -400 {lab=r}
N 520 -300 500 -300 {lab=qb}
N 520 -160 500 -160 {lab=r}
N 780 -160 760 -160 {lab=qb}
N 520 -40 500 -40 {lab=bn}
N 560 -500 650 -500 {lab=vdd}
N 560 -400 650 -400 {lab=vdd}
N 560 -300 650 -300 {lab=vdd}
N 560 -160 650 -160 {lab=vss}
N 820 -160 910 -160 {lab=vss}
N 560 -40 650 -40 {lab=vss}
C {lab_pin.sym} 560 -560 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -450 0 1 {name=l20 sig_type=std_logic lab=g2_a}
C {lab_pin.sym} 560 -350 0 1 {name=l21 sig_type=std_logic lab=g2_a1}
C {lab_pin.sym} 880 -220 0 1 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} 560 -100 0 0 {name=l23 sig_type=std_logic lab=g2_b}
C {lab_pin.sym} 560 20 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -500 0 0 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 500 -400 0 0 {name=l26 sig_type=std_logic lab=r}
C {lab_pin.sym} 500 -300 0 0 {name=l27 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 -160 0 0 {name=l28 sig_type=std_logic lab=r}
C {lab_pin.sym} 760 -160 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 -40 0 0 {name=l30 sig_type=std_logic lab=bn}
C {lab_pin.sym} 650 -500 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -160 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 -160 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 -40 0 1 {name=l36 sig_type=std_logic lab=vss}
T {delay 1} 1000 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -500 0 0 {name=Md1_ps
L=4
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -300 0 0 {name=Md1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -160 0 0 {name=Md1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -40 0 0 {name=Md1_ns
L=2
W=2
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1100 -560 1100 -530 {lab=vdd}
N 1100 -470 1100 -400 {lab=d1_a}
N 1100 -400 1100 -330 {lab=d1_a}
N 1100 -270 1100 -220 {lab=dn}
N 1100 -220 1100 -190 {lab=dn}
N 1100 -130 1100 -100 {lab=d1_b}
N 1100 -100 1100 -70 {lab=d1_b}
N 1100 -10 1100 20 {lab=vss}
N 1060 -500 1040 -500 {lab=bp}
N 1060 -300 1040 -300 {lab=q}
N 1040 -300 1040 -220 {lab=q}
N 1040 -220 1040 -160 {lab=q}
N 1060 -160 1040 -160 {lab=q}
N 1040 -220 1020 -220 {lab=q}
N 1060 -40 1040 -40 {lab=bn}
N 1100 -500 1190 -500 {lab=vdd}
N 1100 -300 1190 -300 {lab=vdd}
N 1100 -160 1190 -160 {lab=vss}
N 1100 -40 1190 -40 {lab=vss}
C {lab_pin.sym} 1100 -560 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -400 0 1 {name=l38 sig_type=std_logic lab=d1_a}
C {lab_pin.sym} 1100 -220 0 1 {name=l39 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1100 -100 0 1 {name=l40 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 1100 20 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -500 0 0 {name=l42 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 -220 0 0 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 -40 0 0 {name=l44 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1190 -500 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1190 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1190 -160 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 -40 0 1 {name=l48 sig_type=std_logic lab=vss}
T {delay 2} 1300 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -500 0 0 {name=Md2_ps
L=2
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -300 0 0 {name=Md2_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -160 0 0 {name=Md2_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -40 0 0 {name=Md2_ns
L=0.5
W=5
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1400 -560 1400 -530 {lab=vdd}
N 1400 -470 1400 -400 {lab=d2_a}
N 1400 -400 1400 -330 {lab=d2_a}
N 1400 -270 1400 -220 {lab=dly}
N 1400 -220 1400 -190 {lab=dly}
N 1400 -130 1400 -100 {lab=d2_b}
N 1400 -100 1400 -70 {lab=d2_b}
N 1400 -10 1400 20 {lab=vss}
N 1360 -500 1340 -500 {lab=bp}
N 1360 -300 1340 -300 {lab=dn}
N 1340 -300 1340 -220 {lab=dn}
N 1340 -220 1340 -160 {lab=dn}
N 1360 -160 1340 -160 {lab=dn}
N 1340 -220 1320 -220 {lab=dn}
N 1360 -40 1340 -40 {lab=bn}
N 1400 -500 1490 -500 {lab=vdd}
N 1400 -300 1490 -300 {lab=vdd}
N 1400 -160 1490 -160 {lab=vss}
N 1400 -40 1490 -40 {lab=vss}
C {lab_pin.sym} 1400 -560 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -400 0 1 {name=l50 sig_type=std_logic lab=d2_a}
C {lab_pin.sym} 1400 -220 0 1 {name=l51 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1400 -100 0 1 {name=l52 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1400 20 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -500 0 0 {name=l54 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1320 -220 0 0 {name=l55 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1340 -40 0 0 {name=l56 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1490 -500 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1490 -300 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1490 -160 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 -40 0 1 {name=l60 sig_type=std_logic lab=vss}
T {delay 3} 1600 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -500 0 0 {name=Md3_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -300 0 0 {name=Md3_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -160 0 0 {name=Md3_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -40 0 0 {name=Md3_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1700 -560 1700 -530 {lab=vdd}
N 1700 -470 1700 -400 {lab=d3_a}
N 1700 -400 1700 -330 {lab=d3_a}
N 1700 -270 1700 -220 {lab=dlyb}
N 1700 -220 1700 -190 {lab=dlyb}
N 1700 -130 1700 -100 {lab=d3_b}
N 1700 -100 1700 -70 {lab=d3_b}
N 1700 -10 1700 20 {lab=vss}
N 1660 -500 1640 -500 {lab=bp}
N 1660 -300 1640 -300 {lab=dly}
N 1640 -300 1640 -220 {lab=dly}
N 1640 -220 1640 -160 {lab=dly}
N 1660 -160 1640 -160 {lab=dly}
N 1640 -220 1620 -220 {lab=dly}
N 1660 -40 1640 -40 {lab=bn}
N 1700 -500 1790 -500 {lab=vdd}
N 1700 -300 1790 -300 {lab=vdd}
N 1700 -160 1790 -160 {lab=vss}
N 1700 -40 1790 -40 {lab=vss}
C {lab_pin.sym} 1700 -560 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -400 0 1 {name=l62 sig_type=std_logic lab=d3_a}
C {lab_pin.sym} 1700 -220 0 1 {name=l63 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 1700 -100 0 1 {name=l64 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 1700 20 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -500 0 0 {name=l66 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1620 -220 0 0 {name=l67 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1640 -40 0 0 {name=l68 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1790 -500 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1790 -300 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1790 -160 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1790 -40 0 1 {name=l72 sig_type=std_logic lab=vss}
T {delay keeper} 1900 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -500 0 0 {name=Mk1_ps
L=8
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -300 0 0 {name=Mk1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -160 0 0 {name=Mk1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -40 0 0 {name=Mk1_ns
L=1
W=1
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2000 -560 2000 -530 {lab=vdd}
N 2000 -470 2000 -400 {lab=k1_a}
N 2000 -400 2000 -330 {lab=k1_a}
N 2000 -270 2000 -220 {lab=dly}
N 2000 -220 2000 -190 {lab=dly}
N 2000 -130 2000 -100 {lab=k1_b}
N 2000 -100 2000 -70 {lab=k1_b}
N 2000 -10 2000 20 {lab=vss}
N 1960 -500 1940 -500 {lab=bp}
N 1960 -300 1940 -300 {lab=dlyb}
N 1940 -300 1940 -220 {lab=dlyb}
N 1940 -220 1940 -160 {lab=dlyb}
N 1960 -160 1940 -160 {lab=dlyb}
N 1940 -220 1920 -220 {lab=dlyb}
N 1960 -40 1940 -40 {lab=bn}
N 2000 -500 2090 -500 {lab=vdd}
N 2000 -300 2090 -300 {lab=vdd}
N 2000 -160 2090 -160 {lab=vss}
N 2000 -40 2090 -40 {lab=vss}
C {lab_pin.sym} 2000 -560 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -400 0 1 {name=l74 sig_type=std_logic lab=k1_a}
C {lab_pin.sym} 2000 -220 0 1 {name=l75 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2000 -100 0 1 {name=l76 sig_type=std_logic lab=k1_b}
C {lab_pin.sym} 2000 20 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -500 0 0 {name=l78 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1920 -220 0 0 {name=l79 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 1940 -40 0 0 {name=l80 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2090 -500 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2090 -300 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2090 -160 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2090 -40 0 1 {name=l84 sig_type=std_logic lab=vss}
T {reset NOR, r} 2200 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 -500 0 0 {name=Mg3_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 -400 0 0 {name=Mg3_p1
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 -300 0 0 {name=Mg3_p2
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 -160 0 0 {name=Mg3_n1
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 -160 0 0 {name=Mg3_n2
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 -40 0 0 {name=Mg3_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2300 -560 2300 -530 {lab=vdd}
N 2300 -470 2300 -450 {lab=g3_a}
N 2300 -450 2300 -430 {lab=g3_a}
N 2300 -370 2300 -350 {lab=g3_a1}
N 2300 -350 2300 -330 {lab=g3_a1}
N 2300 -270 2300 -220 {lab=r}
N 2300 -220 2300 -190 {lab=r}
N 2300 -220 2560 -220 {lab=r}
N 2560 -220 2560 -190 {lab=r}
N 2560 -220 2620 -220 {lab=r}
N 2300 -130 2300 -100 {lab=g3_b}
N 2300 -100 2300 -70 {lab=g3_b}
N 2300 -100 2560 -100 {lab=g3_b}
N 2560 -130 2560 -100 {lab=g3_b}
N 2300 -10 2300 20 {lab=vss}
N 2260 -500 2240 -500 {lab=bp}
N 2260 -400 2240 -400 {lab=dlyb}
N 2260 -300 2240 -300 {lab=set}
N 2260 -160 2240 -160 {lab=dlyb}
N 2520 -160 2500 -160 {lab=set}
N 2260 -40 2240 -40 {lab=bn}
N 2300 -500 2390 -500 {lab=vdd}
N 2300 -400 2390 -400 {lab=vdd}
N 2300 -300 2390 -300 {lab=vdd}
N 2300 -160 2390 -160 {lab=vss}
N 2560 -160 2650 -160 {lab=vss}
N 2300 -40 2390 -40 {lab=vss}
C {lab_pin.sym} 2300 -560 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -450 0 1 {name=l86 sig_type=std_logic lab=g3_a}
C {lab_pin.sym} 2300 -350 0 1 {name=l87 sig_type=std_logic lab=g3_a1}
C {lab_pin.sym} 2620 -220 0 1 {name=l88 sig_type=std_logic lab=r}
C {lab_pin.sym} 2300 -100 0 0 {name=l89 sig_type=std_logic lab=g3_b}
C {lab_pin.sym} 2300 20 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 -500 0 0 {name=l91 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2240 -400 0 0 {name=l92 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2240 -300 0 0 {name=l93 sig_type=std_logic lab=set}
C {lab_pin.sym} 2240 -160 0 0 {name=l94 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2500 -160 0 0 {name=l95 sig_type=std_logic lab=set}
C {lab_pin.sym} 2240 -40 0 0 {name=l96 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2390 -500 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2390 -400 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2390 -300 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2390 -160 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 -160 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2390 -40 0 1 {name=l102 sig_type=std_logic lab=vss}
T {output buffer} 2740 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -500 0 0 {name=Mb1_ps
L=0.5
W=1
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -300 0 0 {name=Mb1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 -160 0 0 {name=Mb1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 -40 0 0 {name=Mb1_ns
L=0.5
W=10
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2840 -560 2840 -530 {lab=vdd}
N 2840 -470 2840 -400 {lab=b1_a}
N 2840 -400 2840 -330 {lab=b1_a}
N 2840 -270 2840 -220 {lab=pulse}
N 2840 -220 2840 -190 {lab=pulse}
N 2840 -130 2840 -100 {lab=b1_b}
N 2840 -100 2840 -70 {lab=b1_b}
N 2840 -10 2840 20 {lab=vss}
N 2800 -500 2780 -500 {lab=bp}
N 2800 -300 2780 -300 {lab=qb}
N 2780 -300 2780 -220 {lab=qb}
N 2780 -220 2780 -160 {lab=qb}
N 2800 -160 2780 -160 {lab=qb}
N 2780 -220 2760 -220 {lab=qb}
N 2800 -40 2780 -40 {lab=bn}
N 2840 -500 2930 -500 {lab=vdd}
N 2840 -300 2930 -300 {lab=vdd}
N 2840 -160 2930 -160 {lab=vss}
N 2840 -40 2930 -40 {lab=vss}
C {lab_pin.sym} 2840 -560 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 -400 0 1 {name=l104 sig_type=std_logic lab=b1_a}
C {lab_pin.sym} 2840 -220 0 1 {name=l105 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2840 -100 0 1 {name=l106 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 2840 20 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -500 0 0 {name=l108 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2760 -220 0 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2780 -40 0 0 {name=l110 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2930 -500 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 -160 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2930 -40 0 1 {name=l114 sig_type=std_logic lab=vss}
T {ramp discharge} 3040 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 -160 0 0 {name=Msw
L=0.5
W=2
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3140 -190 3140 -220 {lab=ramp}
N 3140 -130 3140 -100 {lab=vss}
N 3100 -160 3080 -160 {lab=pulse}
N 3140 -160 3230 -160 {lab=vss}
C {lab_pin.sym} 3140 -220 0 1 {name=l115 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 3140 -100 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -160 0 0 {name=l117 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 3230 -160 0 1 {name=l118 sig_type=std_logic lab=vss}
