v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* comparator.sch  two-stage comparator with latching starved inverters
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {comparator} -440 -680 0 0 0.5 0.5 {}
C {iopin.sym} -440 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -480 0 0 {name=p3 lab=inp}
C {ipin.sym} -440 -440 0 0 {name=p4 lab=inn}
C {ipin.sym} -440 -400 0 0 {name=p5 lab=bp}
C {ipin.sym} -440 -360 0 0 {name=p6 lab=bn}
C {opin.sym} -440 -320 0 0 {name=p7 lab=out}
T {tail and input pair} -60 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -400 0 0 {name=Mt
L=20
W=6.6
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 180 -430 180 -460 {lab=vdd}
N 140 -400 120 -400 {lab=bp}
N 180 -400 270 -400 {lab=vdd}
N 180 -370 180 -340 {lab=tail}
N 20 -340 180 -340 {lab=tail}
N 180 -340 320 -340 {lab=tail}
N 20 -340 20 -310 {lab=tail}
N 320 -340 320 -310 {lab=tail}
C {lab_pin.sym} 180 -460 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -400 0 0 {name=l2 sig_type=std_logic lab=bp}
C {lab_pin.sym} 270 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -340 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -280 0 0 {name=M1a
L=1.43
W=6.12
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 -280 -40 -280 {lab=inp}
N 20 -280 110 -280 {lab=tail}
C {lab_pin.sym} -40 -280 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 -280 0 1 {name=l6 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -280 0 0 {name=M2a
L=1.43
W=6.12
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 280 -280 260 -280 {lab=inn}
N 320 -280 410 -280 {lab=tail}
C {lab_pin.sym} 260 -280 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 410 -280 0 1 {name=l8 sig_type=std_logic lab=tail}
T {load mirror} 100 -170 0 0 0.4 0.4 {}
N 20 -250 20 -190 {lab=d1}
N 20 -190 20 -130 {lab=d1}
N 20 -190 80 -190 {lab=d1}
N 80 -190 80 -100 {lab=d1}
N 60 -100 80 -100 {lab=d1}
N 80 -100 280 -100 {lab=d1}
N 320 -250 320 -190 {lab=o1}
N 320 -190 320 -130 {lab=o1}
C {lab_pin.sym} 20 -190 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 -190 0 1 {name=l10 sig_type=std_logic lab=o1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -100 0 1 {name=M3a
L=8.96
W=0.5
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 -100 -70 -100 {lab=vss}
N 20 -70 20 -40 {lab=vss}
C {lab_pin.sym} -70 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M4a
L=8.96
W=0.5
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 320 -100 410 -100 {lab=vss}
N 320 -70 320 -40 {lab=vss}
N 20 -40 320 -40 {lab=vss}
C {lab_pin.sym} 410 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -40 0 0 {name=l13 sig_type=std_logic lab=vss}
T {second stage} 520 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M6
L=1
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 620 -430 620 -460 {lab=vdd}
N 580 -400 560 -400 {lab=bp}
N 620 -400 710 -400 {lab=vdd}
N 620 -370 620 -250 {lab=o2}
N 620 -250 620 -130 {lab=o2}
C {lab_pin.sym} 620 -460 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -400 0 0 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 710 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -250 0 1 {name=l17 sig_type=std_logic lab=o2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=M5
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 580 -100 560 -100 {lab=o1}
N 620 -100 710 -100 {lab=vss}
N 620 -70 620 -40 {lab=vss}
C {lab_pin.sym} 560 -100 0 0 {name=l18 sig_type=std_logic lab=o1}
C {lab_pin.sym} 710 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {starved inverter 1} 820 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=M7
L=1
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=M8
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=M9
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=M10
L=1
W=18
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 920 -460 920 -430 {lab=vdd}
N 920 -370 920 -350 {lab=a3}
N 920 -350 920 -330 {lab=a3}
N 920 -270 920 -250 {lab=o3}
N 920 -250 920 -230 {lab=o3}
N 920 -170 920 -150 {lab=b3}
N 920 -150 920 -130 {lab=b3}
N 920 -70 920 -40 {lab=vss}
N 880 -400 860 -400 {lab=bp}
N 880 -300 860 -300 {lab=o2}
N 860 -300 860 -250 {lab=o2}
N 860 -250 860 -200 {lab=o2}
N 880 -200 860 -200 {lab=o2}
N 860 -250 840 -250 {lab=o2}
N 880 -100 860 -100 {lab=bn}
N 920 -400 1010 -400 {lab=vdd}
N 920 -300 1010 -300 {lab=vdd}
N 920 -200 1010 -200 {lab=vss}
N 920 -100 1010 -100 {lab=vss}
C {lab_pin.sym} 920 -460 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -350 0 1 {name=l22 sig_type=std_logic lab=a3}
C {lab_pin.sym} 920 -250 0 1 {name=l23 sig_type=std_logic lab=o3}
C {lab_pin.sym} 920 -150 0 1 {name=l24 sig_type=std_logic lab=b3}
C {lab_pin.sym} 920 -40 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -400 0 0 {name=l26 sig_type=std_logic lab=bp}
C {lab_pin.sym} 840 -250 0 0 {name=l27 sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 -100 0 0 {name=l28 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1010 -400 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {starved inverter 2} 1120 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M11
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=M12
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M13
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=M14
L=0.5
W=5
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1220 -460 1220 -430 {lab=vdd}
N 1220 -370 1220 -350 {lab=a4}
N 1220 -350 1220 -330 {lab=a4}
N 1220 -270 1220 -250 {lab=o4}
N 1220 -250 1220 -230 {lab=o4}
N 1220 -170 1220 -150 {lab=b4}
N 1220 -150 1220 -130 {lab=b4}
N 1220 -70 1220 -40 {lab=vss}
N 1180 -400 1160 -400 {lab=bp}
N 1180 -300 1160 -300 {lab=o3}
N 1160 -300 1160 -250 {lab=o3}
N 1160 -250 1160 -200 {lab=o3}
N 1180 -200 1160 -200 {lab=o3}
N 1160 -250 1140 -250 {lab=o3}
N 1180 -100 1160 -100 {lab=bn}
N 1220 -400 1310 -400 {lab=vdd}
N 1220 -300 1310 -300 {lab=vdd}
N 1220 -200 1310 -200 {lab=vss}
N 1220 -100 1310 -100 {lab=vss}
C {lab_pin.sym} 1220 -460 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -350 0 1 {name=l34 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1220 -250 0 1 {name=l35 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1220 -150 0 1 {name=l36 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 -40 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -400 0 0 {name=l38 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1140 -250 0 0 {name=l39 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1160 -100 0 0 {name=l40 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1310 -400 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 -200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1310 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {feedback inverter} 1420 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M15
L=8
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=M16
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=M17
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -100 0 0 {name=M18
L=1
W=2
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1520 -460 1520 -430 {lab=vdd}
N 1520 -370 1520 -350 {lab=af}
N 1520 -350 1520 -330 {lab=af}
N 1520 -270 1520 -250 {lab=o3}
N 1520 -250 1520 -230 {lab=o3}
N 1520 -170 1520 -150 {lab=bf}
N 1520 -150 1520 -130 {lab=bf}
N 1520 -70 1520 -40 {lab=vss}
N 1480 -400 1460 -400 {lab=bp}
N 1480 -300 1460 -300 {lab=o4}
N 1460 -300 1460 -250 {lab=o4}
N 1460 -250 1460 -200 {lab=o4}
N 1480 -200 1460 -200 {lab=o4}
N 1460 -250 1440 -250 {lab=o4}
N 1480 -100 1460 -100 {lab=bn}
N 1520 -400 1610 -400 {lab=vdd}
N 1520 -300 1610 -300 {lab=vdd}
N 1520 -200 1610 -200 {lab=vss}
N 1520 -100 1610 -100 {lab=vss}
C {lab_pin.sym} 1520 -460 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -350 0 1 {name=l46 sig_type=std_logic lab=af}
C {lab_pin.sym} 1520 -250 0 1 {name=l47 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1520 -150 0 1 {name=l48 sig_type=std_logic lab=bf}
C {lab_pin.sym} 1520 -40 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -400 0 0 {name=l50 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1440 -250 0 0 {name=l51 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1460 -100 0 0 {name=l52 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1610 -400 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 -300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 -200 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1610 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {output inverter} 1720 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M19
L=0.5
W=1
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=M20
L=0.5
W=0.42
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M21
L=0.5
W=0.42
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=M22
L=0.5
W=25
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1820 -460 1820 -430 {lab=vdd}
N 1820 -370 1820 -350 {lab=a5}
N 1820 -350 1820 -330 {lab=a5}
N 1820 -270 1820 -250 {lab=out}
N 1820 -250 1820 -230 {lab=out}
N 1820 -170 1820 -150 {lab=b5}
N 1820 -150 1820 -130 {lab=b5}
N 1820 -70 1820 -40 {lab=vss}
N 1780 -400 1760 -400 {lab=bp}
N 1780 -300 1760 -300 {lab=o4}
N 1760 -300 1760 -250 {lab=o4}
N 1760 -250 1760 -200 {lab=o4}
N 1780 -200 1760 -200 {lab=o4}
N 1760 -250 1740 -250 {lab=o4}
N 1780 -100 1760 -100 {lab=bn}
N 1820 -400 1910 -400 {lab=vdd}
N 1820 -300 1910 -300 {lab=vdd}
N 1820 -200 1910 -200 {lab=vss}
N 1820 -100 1910 -100 {lab=vss}
C {lab_pin.sym} 1820 -460 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -350 0 1 {name=l58 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1820 -250 0 1 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 -150 0 1 {name=l60 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1820 -40 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -400 0 0 {name=l62 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1740 -250 0 0 {name=l63 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1760 -100 0 0 {name=l64 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1910 -400 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1910 -300 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1910 -200 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1910 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {second units of the pair and the load} -340 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 200 0 0 {name=M1b
L=1.43
W=6.12
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -320 200 -360 200 {lab=inp}
C {lab_pin.sym} -360 200 0 0 {name=l100 sig_type=std_logic lab=inp}
N -280 170 -200 170 {lab=tail}
C {lab_pin.sym} -200 170 0 1 {name=l101 sig_type=std_logic lab=tail}
N -280 200 -200 200 {lab=tail}
C {lab_pin.sym} -200 200 0 1 {name=l102 sig_type=std_logic lab=tail}
N -280 230 -200 230 {lab=d1}
C {lab_pin.sym} -200 230 0 1 {name=l103 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M2b
L=1.43
W=6.12
nf=1 mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 200 -60 200 {lab=inn}
C {lab_pin.sym} -60 200 0 0 {name=l104 sig_type=std_logic lab=inn}
N 20 170 100 170 {lab=tail}
C {lab_pin.sym} 100 170 0 1 {name=l105 sig_type=std_logic lab=tail}
N 20 200 100 200 {lab=tail}
C {lab_pin.sym} 100 200 0 1 {name=l106 sig_type=std_logic lab=tail}
N 20 230 100 230 {lab=o1}
C {lab_pin.sym} 100 230 0 1 {name=l107 sig_type=std_logic lab=o1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 400 0 0 {name=M3b
L=8.96
W=0.5
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -320 400 -360 400 {lab=d1}
C {lab_pin.sym} -360 400 0 0 {name=l108 sig_type=std_logic lab=d1}
N -280 370 -200 370 {lab=d1}
C {lab_pin.sym} -200 370 0 1 {name=l109 sig_type=std_logic lab=d1}
N -280 400 -200 400 {lab=vss}
C {lab_pin.sym} -200 400 0 1 {name=l110 sig_type=std_logic lab=vss}
N -280 430 -200 430 {lab=vss}
C {lab_pin.sym} -200 430 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M4b
L=8.96
W=0.5
nf=1 mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -20 400 -60 400 {lab=d1}
C {lab_pin.sym} -60 400 0 0 {name=l112 sig_type=std_logic lab=d1}
N 20 370 100 370 {lab=o1}
C {lab_pin.sym} 100 370 0 1 {name=l113 sig_type=std_logic lab=o1}
N 20 400 100 400 {lab=vss}
C {lab_pin.sym} 100 400 0 1 {name=l114 sig_type=std_logic lab=vss}
N 20 430 100 430 {lab=vss}
C {lab_pin.sym} 100 430 0 1 {name=l115 sig_type=std_logic lab=vss}
T {sizes written by thimo size from designs/osc.yaml} -440 -760 0 0 0.3 0.3 {}
