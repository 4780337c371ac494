v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* toggle.sch  starved master-slave divide-by-two with output buffer
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {toggle} -440 -680 0 0 0.5 0.5 {}
C {iopin.sym} -440 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -480 0 0 {name=p3 lab=pulse}
C {opin.sym} -440 -440 0 0 {name=p4 lab=clk}
C {ipin.sym} -440 -400 0 0 {name=p5 lab=bp}
C {ipin.sym} -440 -360 0 0 {name=p6 lab=bn}
T {pulse inverter} -80 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mi1_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mi1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=Mi1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=Mi1_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 -460 20 -430 {lab=vdd}
N 20 -370 20 -350 {lab=i1_a}
N 20 -350 20 -330 {lab=i1_a}
N 20 -270 20 -250 {lab=pb}
N 20 -250 20 -230 {lab=pb}
N 20 -170 20 -150 {lab=i1_b}
N 20 -150 20 -130 {lab=i1_b}
N 20 -70 20 -40 {lab=vss}
N -20 -400 -40 -400 {lab=bp}
N -20 -300 -40 -300 {lab=pulse}
N -40 -300 -40 -250 {lab=pulse}
N -40 -250 -40 -200 {lab=pulse}
N -20 -200 -40 -200 {lab=pulse}
N -40 -250 -60 -250 {lab=pulse}
N -20 -100 -40 -100 {lab=bn}
N 20 -400 110 -400 {lab=vdd}
N 20 -300 110 -300 {lab=vdd}
N 20 -200 110 -200 {lab=vss}
N 20 -100 110 -100 {lab=vss}
C {lab_pin.sym} 20 -460 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=i1_a}
C {lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=i1_b}
C {lab_pin.sym} 20 -40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -400 0 0 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} -60 -250 0 0 {name=l7 sig_type=std_logic lab=pulse}
C {lab_pin.sym} -40 -100 0 0 {name=l8 sig_type=std_logic lab=bn}
C {lab_pin.sym} 110 -400 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pulse squarer} -80 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=Mi2_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=Mi2_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=Mi2_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=Mi2_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 340 20 370 {lab=vdd}
N 20 430 20 450 {lab=i2_a}
N 20 450 20 470 {lab=i2_a}
N 20 530 20 550 {lab=pbb}
N 20 550 20 570 {lab=pbb}
N 20 630 20 650 {lab=i2_b}
N 20 650 20 670 {lab=i2_b}
N 20 730 20 760 {lab=vss}
N -20 400 -40 400 {lab=bp}
N -20 500 -40 500 {lab=pb}
N -40 500 -40 550 {lab=pb}
N -40 550 -40 600 {lab=pb}
N -20 600 -40 600 {lab=pb}
N -40 550 -60 550 {lab=pb}
N -20 700 -40 700 {lab=bn}
N 20 400 110 400 {lab=vdd}
N 20 500 110 500 {lab=vdd}
N 20 600 110 600 {lab=vss}
N 20 700 110 700 {lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l202 sig_type=std_logic lab=i2_a}
C {lab_pin.sym} 20 550 0 1 {name=l203 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 20 650 0 1 {name=l204 sig_type=std_logic lab=i2_b}
C {lab_pin.sym} 20 760 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 400 0 0 {name=l206 sig_type=std_logic lab=bp}
C {lab_pin.sym} -60 550 0 0 {name=l207 sig_type=std_logic lab=pb}
C {lab_pin.sym} -40 700 0 0 {name=l208 sig_type=std_logic lab=bn}
C {lab_pin.sym} 110 400 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 500 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 600 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 700 0 1 {name=l212 sig_type=std_logic lab=vss}
T {pulse delay 1} 220 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=Me1_ps
L=20
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=Me1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=Me1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=Me1_ns
L=2
W=4
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 -460 320 -430 {lab=vdd}
N 320 -370 320 -350 {lab=e1_a}
N 320 -350 320 -330 {lab=e1_a}
N 320 -270 320 -250 {lab=en}
N 320 -250 320 -230 {lab=en}
N 320 -170 320 -150 {lab=e1_b}
N 320 -150 320 -130 {lab=e1_b}
N 320 -70 320 -40 {lab=vss}
N 280 -400 260 -400 {lab=bp}
N 280 -300 260 -300 {lab=pbb}
N 260 -300 260 -250 {lab=pbb}
N 260 -250 260 -200 {lab=pbb}
N 280 -200 260 -200 {lab=pbb}
N 260 -250 240 -250 {lab=pbb}
N 280 -100 260 -100 {lab=bn}
N 320 -400 410 -400 {lab=vdd}
N 320 -300 410 -300 {lab=vdd}
N 320 -200 410 -200 {lab=vss}
N 320 -100 410 -100 {lab=vss}
C {lab_pin.sym} 320 -460 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -350 0 1 {name=l14 sig_type=std_logic lab=e1_a}
C {lab_pin.sym} 320 -250 0 1 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -150 0 1 {name=l16 sig_type=std_logic lab=e1_b}
C {lab_pin.sym} 320 -40 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -400 0 0 {name=l18 sig_type=std_logic lab=bp}
C {lab_pin.sym} 240 -250 0 0 {name=l19 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 260 -100 0 0 {name=l20 sig_type=std_logic lab=bn}
C {lab_pin.sym} 410 -400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 410 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pulse delay 2} 520 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=Me2_ps
L=2
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=Me2_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=Me2_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=Me2_ns
L=0.5
W=5
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 620 -460 620 -430 {lab=vdd}
N 620 -370 620 -350 {lab=e2_a}
N 620 -350 620 -330 {lab=e2_a}
N 620 -270 620 -250 {lab=pd}
N 620 -250 620 -230 {lab=pd}
N 620 -170 620 -150 {lab=e2_b}
N 620 -150 620 -130 {lab=e2_b}
N 620 -70 620 -40 {lab=vss}
N 580 -400 560 -400 {lab=bp}
N 580 -300 560 -300 {lab=en}
N 560 -300 560 -250 {lab=en}
N 560 -250 560 -200 {lab=en}
N 580 -200 560 -200 {lab=en}
N 560 -250 540 -250 {lab=en}
N 580 -100 560 -100 {lab=bn}
N 620 -400 710 -400 {lab=vdd}
N 620 -300 710 -300 {lab=vdd}
N 620 -200 710 -200 {lab=vss}
N 620 -100 710 -100 {lab=vss}
C {lab_pin.sym} 620 -460 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l26 sig_type=std_logic lab=e2_a}
C {lab_pin.sym} 620 -250 0 1 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 -150 0 1 {name=l28 sig_type=std_logic lab=e2_b}
C {lab_pin.sym} 620 -40 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -400 0 0 {name=l30 sig_type=std_logic lab=bp}
C {lab_pin.sym} 540 -250 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 -100 0 0 {name=l32 sig_type=std_logic lab=bn}
C {lab_pin.sym} 710 -400 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 -200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {pulse delay 3} 820 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=Me3_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=Me3_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=Me3_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=Me3_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 920 -460 920 -430 {lab=vdd}
N 920 -370 920 -350 {lab=e3_a}
N 920 -350 920 -330 {lab=e3_a}
N 920 -270 920 -250 {lab=pdb}
N 920 -250 920 -230 {lab=pdb}
N 920 -170 920 -150 {lab=e3_b}
N 920 -150 920 -130 {lab=e3_b}
N 920 -70 920 -40 {lab=vss}
N 880 -400 860 -400 {lab=bp}
N 880 -300 860 -300 {lab=pd}
N 860 -300 860 -250 {lab=pd}
N 860 -250 860 -200 {lab=pd}
N 880 -200 860 -200 {lab=pd}
N 860 -250 840 -250 {lab=pd}
N 880 -100 860 -100 {lab=bn}
N 920 -400 1010 -400 {lab=vdd}
N 920 -300 1010 -300 {lab=vdd}
N 920 -200 1010 -200 {lab=vss}
N 920 -100 1010 -100 {lab=vss}
C {lab_pin.sym} 920 -460 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -350 0 1 {name=l38 sig_type=std_logic lab=e3_a}
C {lab_pin.sym} 920 -250 0 1 {name=l39 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 -150 0 1 {name=l40 sig_type=std_logic lab=e3_b}
C {lab_pin.sym} 920 -40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -400 0 0 {name=l42 sig_type=std_logic lab=bp}
C {lab_pin.sym} 840 -250 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 -100 0 0 {name=l44 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1010 -400 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {master latch, mb} 1120 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=Mx1_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=Mx1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=Mx1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=Mx1_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1220 -460 1220 -430 {lab=vdd}
N 1220 -370 1220 -350 {lab=x1_a}
N 1220 -350 1220 -330 {lab=x1_a}
N 1220 -270 1220 -250 {lab=mb}
N 1220 -250 1220 -230 {lab=mb}
N 1220 -170 1220 -150 {lab=x1_b}
N 1220 -150 1220 -130 {lab=x1_b}
N 1220 -70 1220 -40 {lab=vss}
N 1180 -400 1160 -400 {lab=bp}
N 1180 -300 1160 -300 {lab=m}
N 1160 -300 1160 -250 {lab=m}
N 1160 -250 1160 -200 {lab=m}
N 1180 -200 1160 -200 {lab=m}
N 1160 -250 1140 -250 {lab=m}
N 1180 -100 1160 -100 {lab=bn}
N 1220 -400 1310 -400 {lab=vdd}
N 1220 -300 1310 -300 {lab=vdd}
N 1220 -200 1310 -200 {lab=vss}
N 1220 -100 1310 -100 {lab=vss}
C {lab_pin.sym} 1220 -460 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -350 0 1 {name=l50 sig_type=std_logic lab=x1_a}
C {lab_pin.sym} 1220 -150 0 1 {name=l51 sig_type=std_logic lab=x1_b}
C {lab_pin.sym} 1220 -40 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -400 0 0 {name=l53 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1140 -250 0 0 {name=l54 sig_type=std_logic lab=m}
C {lab_pin.sym} 1160 -100 0 0 {name=l55 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1310 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 -300 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 -200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1310 -100 0 1 {name=l59 sig_type=std_logic lab=vss}
T {master latch, m} 1660 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -400 0 0 {name=Mx2_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -300 0 0 {name=Mx2_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 -200 0 0 {name=Mx2_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 -100 0 0 {name=Mx2_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1760 -460 1760 -430 {lab=vdd}
N 1760 -370 1760 -350 {lab=x2_a}
N 1760 -350 1760 -330 {lab=x2_a}
N 1760 -270 1760 -250 {lab=m}
N 1760 -250 1760 -230 {lab=m}
N 1760 -170 1760 -150 {lab=x2_b}
N 1760 -150 1760 -130 {lab=x2_b}
N 1760 -70 1760 -40 {lab=vss}
N 1720 -400 1700 -400 {lab=bp}
N 1720 -300 1700 -300 {lab=mb}
N 1700 -300 1700 -250 {lab=mb}
N 1700 -250 1700 -200 {lab=mb}
N 1720 -200 1700 -200 {lab=mb}
N 1700 -250 1680 -250 {lab=mb}
N 1720 -100 1700 -100 {lab=bn}
N 1760 -400 1850 -400 {lab=vdd}
N 1760 -300 1850 -300 {lab=vdd}
N 1760 -200 1850 -200 {lab=vss}
N 1760 -100 1850 -100 {lab=vss}
C {lab_pin.sym} 1760 -460 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -350 0 1 {name=l61 sig_type=std_logic lab=x2_a}
C {lab_pin.sym} 1760 -150 0 1 {name=l62 sig_type=std_logic lab=x2_b}
C {lab_pin.sym} 1760 -40 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -400 0 0 {name=l64 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1680 -250 0 0 {name=l65 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1700 -100 0 0 {name=l66 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1850 -400 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 -200 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 -100 0 1 {name=l70 sig_type=std_logic lab=vss}
T {slave latch, tb} 2200 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 -400 0 0 {name=My1_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 -300 0 0 {name=My1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 -200 0 0 {name=My1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 -100 0 0 {name=My1_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2300 -460 2300 -430 {lab=vdd}
N 2300 -370 2300 -350 {lab=y1_a}
N 2300 -350 2300 -330 {lab=y1_a}
N 2300 -270 2300 -250 {lab=tb}
N 2300 -250 2300 -230 {lab=tb}
N 2300 -170 2300 -150 {lab=y1_b}
N 2300 -150 2300 -130 {lab=y1_b}
N 2300 -70 2300 -40 {lab=vss}
N 2260 -400 2240 -400 {lab=bp}
N 2260 -300 2240 -300 {lab=t}
N 2240 -300 2240 -250 {lab=t}
N 2240 -250 2240 -200 {lab=t}
N 2260 -200 2240 -200 {lab=t}
N 2240 -250 2220 -250 {lab=t}
N 2260 -100 2240 -100 {lab=bn}
N 2300 -400 2390 -400 {lab=vdd}
N 2300 -300 2390 -300 {lab=vdd}
N 2300 -200 2390 -200 {lab=vss}
N 2300 -100 2390 -100 {lab=vss}
C {lab_pin.sym} 2300 -460 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -350 0 1 {name=l72 sig_type=std_logic lab=y1_a}
C {lab_pin.sym} 2300 -150 0 1 {name=l73 sig_type=std_logic lab=y1_b}
C {lab_pin.sym} 2300 -40 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 -400 0 0 {name=l75 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2220 -250 0 0 {name=l76 sig_type=std_logic lab=t}
C {lab_pin.sym} 2240 -100 0 0 {name=l77 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2390 -400 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2390 -300 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2390 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2390 -100 0 1 {name=l81 sig_type=std_logic lab=vss}
T {slave latch, t} 2740 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -400 0 0 {name=My2_ps
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -300 0 0 {name=My2_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 -200 0 0 {name=My2_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 -100 0 0 {name=My2_ns
L=0.5
W=20
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2840 -460 2840 -430 {lab=vdd}
N 2840 -370 2840 -350 {lab=y2_a}
N 2840 -350 2840 -330 {lab=y2_a}
N 2840 -270 2840 -250 {lab=t}
N 2840 -250 2840 -230 {lab=t}
N 2840 -170 2840 -150 {lab=y2_b}
N 2840 -150 2840 -130 {lab=y2_b}
N 2840 -70 2840 -40 {lab=vss}
N 2800 -400 2780 -400 {lab=bp}
N 2800 -300 2780 -300 {lab=tb}
N 2780 -300 2780 -250 {lab=tb}
N 2780 -250 2780 -200 {lab=tb}
N 2800 -200 2780 -200 {lab=tb}
N 2780 -250 2760 -250 {lab=tb}
N 2800 -100 2780 -100 {lab=bn}
N 2840 -400 2930 -400 {lab=vdd}
N 2840 -300 2930 -300 {lab=vdd}
N 2840 -200 2930 -200 {lab=vss}
N 2840 -100 2930 -100 {lab=vss}
C {lab_pin.sym} 2840 -460 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 -350 0 1 {name=l83 sig_type=std_logic lab=y2_a}
C {lab_pin.sym} 2840 -150 0 1 {name=l84 sig_type=std_logic lab=y2_b}
C {lab_pin.sym} 2840 -40 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -400 0 0 {name=l86 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2760 -250 0 0 {name=l87 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2780 -100 0 0 {name=l88 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2930 -400 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 -300 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 -200 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2930 -100 0 1 {name=l92 sig_type=std_logic lab=vss}
T {write stack} 1400 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -200 0 0 {name=Mwa1
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -100 0 0 {name=Mwa2
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=Mwa3
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1220 -250 1480 -250 {lab=mb}
N 1480 -250 1480 -230 {lab=mb}
N 1480 -250 1540 -250 {lab=mb}
N 1480 -170 1480 -150 {lab=wa_1}
N 1480 -150 1480 -130 {lab=wa_1}
N 1480 -70 1480 -50 {lab=wa_2}
N 1480 -50 1480 -30 {lab=wa_2}
N 1480 30 1480 60 {lab=vss}
N 1440 -200 1420 -200 {lab=pbb}
N 1440 -100 1420 -100 {lab=pdb}
N 1440 0 1420 0 {lab=tb}
N 1480 -200 1570 -200 {lab=vss}
N 1480 -100 1570 -100 {lab=vss}
N 1480 0 1570 0 {lab=vss}
C {lab_pin.sym} 1540 -250 0 1 {name=l93 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1480 -150 0 1 {name=l94 sig_type=std_logic lab=wa_1}
C {lab_pin.sym} 1480 -50 0 1 {name=l95 sig_type=std_logic lab=wa_2}
C {lab_pin.sym} 1480 60 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -200 0 0 {name=l97 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 1420 -100 0 0 {name=l98 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 0 0 0 {name=l99 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1570 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 -100 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 0 0 1 {name=l102 sig_type=std_logic lab=vss}
T {write stack} 1940 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -200 0 0 {name=Mwb1
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -100 0 0 {name=Mwb2
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=Mwb3
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1760 -250 2020 -250 {lab=m}
N 2020 -250 2020 -230 {lab=m}
N 2020 -250 2080 -250 {lab=m}
N 2020 -170 2020 -150 {lab=wb_1}
N 2020 -150 2020 -130 {lab=wb_1}
N 2020 -70 2020 -50 {lab=wb_2}
N 2020 -50 2020 -30 {lab=wb_2}
N 2020 30 2020 60 {lab=vss}
N 1980 -200 1960 -200 {lab=pbb}
N 1980 -100 1960 -100 {lab=pdb}
N 1980 0 1960 0 {lab=t}
N 2020 -200 2110 -200 {lab=vss}
N 2020 -100 2110 -100 {lab=vss}
N 2020 0 2110 0 {lab=vss}
C {lab_pin.sym} 2080 -250 0 1 {name=l103 sig_type=std_logic lab=m}
C {lab_pin.sym} 2020 -150 0 1 {name=l104 sig_type=std_logic lab=wb_1}
C {lab_pin.sym} 2020 -50 0 1 {name=l105 sig_type=std_logic lab=wb_2}
C {lab_pin.sym} 2020 60 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -200 0 0 {name=l107 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 1960 -100 0 0 {name=l108 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1960 0 0 0 {name=l109 sig_type=std_logic lab=t}
C {lab_pin.sym} 2110 -200 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2110 -100 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2110 0 0 1 {name=l112 sig_type=std_logic lab=vss}
T {write stack} 2480 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 -200 0 0 {name=Mwc1
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 -100 0 0 {name=Mwc2
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 0 0 0 {name=Mwc3
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2300 -250 2560 -250 {lab=tb}
N 2560 -250 2560 -230 {lab=tb}
N 2560 -250 2620 -250 {lab=tb}
N 2560 -170 2560 -150 {lab=wc_1}
N 2560 -150 2560 -130 {lab=wc_1}
N 2560 -70 2560 -50 {lab=wc_2}
N 2560 -50 2560 -30 {lab=wc_2}
N 2560 30 2560 60 {lab=vss}
N 2520 -200 2500 -200 {lab=pb}
N 2520 -100 2500 -100 {lab=pd}
N 2520 0 2500 0 {lab=m}
N 2560 -200 2650 -200 {lab=vss}
N 2560 -100 2650 -100 {lab=vss}
N 2560 0 2650 0 {lab=vss}
C {lab_pin.sym} 2620 -250 0 1 {name=l113 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2560 -150 0 1 {name=l114 sig_type=std_logic lab=wc_1}
C {lab_pin.sym} 2560 -50 0 1 {name=l115 sig_type=std_logic lab=wc_2}
C {lab_pin.sym} 2560 60 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -200 0 0 {name=l117 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2500 -100 0 0 {name=l118 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2500 0 0 0 {name=l119 sig_type=std_logic lab=m}
C {lab_pin.sym} 2650 -200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 -100 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 0 0 1 {name=l122 sig_type=std_logic lab=vss}
T {write stack} 3020 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 -200 0 0 {name=Mwd1
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 -100 0 0 {name=Mwd2
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 0 0 0 {name=Mwd3
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2840 -250 3100 -250 {lab=t}
N 3100 -250 3100 -230 {lab=t}
N 3100 -250 3160 -250 {lab=t}
N 3100 -170 3100 -150 {lab=wd_1}
N 3100 -150 3100 -130 {lab=wd_1}
N 3100 -70 3100 -50 {lab=wd_2}
N 3100 -50 3100 -30 {lab=wd_2}
N 3100 30 3100 60 {lab=vss}
N 3060 -200 3040 -200 {lab=pb}
N 3060 -100 3040 -100 {lab=pd}
N 3060 0 3040 0 {lab=mb}
N 3100 -200 3190 -200 {lab=vss}
N 3100 -100 3190 -100 {lab=vss}
N 3100 0 3190 0 {lab=vss}
C {lab_pin.sym} 3160 -250 0 1 {name=l123 sig_type=std_logic lab=t}
C {lab_pin.sym} 3100 -150 0 1 {name=l124 sig_type=std_logic lab=wd_1}
C {lab_pin.sym} 3100 -50 0 1 {name=l125 sig_type=std_logic lab=wd_2}
C {lab_pin.sym} 3100 60 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 -200 0 0 {name=l127 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3040 -100 0 0 {name=l128 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3040 0 0 0 {name=l129 sig_type=std_logic lab=mb}
C {lab_pin.sym} 3190 -200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3190 -100 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3190 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {output inverter} 3280 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -400 0 0 {name=Mo1_ps
L=0.5
W=1
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -300 0 0 {name=Mo1_p
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 -200 0 0 {name=Mo1_n
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 -100 0 0 {name=Mo1_ns
L=0.5
W=10
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3380 -460 3380 -430 {lab=vdd}
N 3380 -370 3380 -350 {lab=o1_a}
N 3380 -350 3380 -330 {lab=o1_a}
N 3380 -270 3380 -250 {lab=clk}
N 3380 -250 3380 -230 {lab=clk}
N 3380 -170 3380 -150 {lab=o1_b}
N 3380 -150 3380 -130 {lab=o1_b}
N 3380 -70 3380 -40 {lab=vss}
N 3340 -400 3320 -400 {lab=bp}
N 3340 -300 3320 -300 {lab=tb}
N 3320 -300 3320 -250 {lab=tb}
N 3320 -250 3320 -200 {lab=tb}
N 3340 -200 3320 -200 {lab=tb}
N 3320 -250 3300 -250 {lab=tb}
N 3340 -100 3320 -100 {lab=bn}
N 3380 -400 3470 -400 {lab=vdd}
N 3380 -300 3470 -300 {lab=vdd}
N 3380 -200 3470 -200 {lab=vss}
N 3380 -100 3470 -100 {lab=vss}
C {lab_pin.sym} 3380 -460 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -350 0 1 {name=l134 sig_type=std_logic lab=o1_a}
C {lab_pin.sym} 3380 -250 0 1 {name=l135 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3380 -150 0 1 {name=l136 sig_type=std_logic lab=o1_b}
C {lab_pin.sym} 3380 -40 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -400 0 0 {name=l138 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3300 -250 0 0 {name=l139 sig_type=std_logic lab=tb}
C {lab_pin.sym} 3320 -100 0 0 {name=l140 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3470 -400 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3470 -300 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3470 -200 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3470 -100 0 1 {name=l144 sig_type=std_logic lab=vss}
