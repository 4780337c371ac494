v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* osc.sch  relaxation oscillator top level
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {osc} -440 -680 0 0 0.5 0.5 {}
C {iopin.sym} -440 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -520 0 0 {name=p2 lab=vss}
C {opin.sym} -440 -480 0 0 {name=p3 lab=clk}
T {bias} -60 -480 0 0 0.4 0.4 {}
C {bias_reference.sym} 0 -300 0 0 {name=xref}
N 0 -380 0 -410 {lab=vdd}
N 0 -220 0 -190 {lab=vss}
N 120 -320 160 -320 {lab=bp}
N 120 -280 160 -280 {lab=bn}
C {lab_pin.sym} 0 -410 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -190 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -320 0 1 {name=l3 sig_type=std_logic lab=bp}
C {lab_pin.sym} 160 -280 0 1 {name=l4 sig_type=std_logic lab=bn}
T {ramp and threshold} 340 -480 0 0 0.4 0.4 {}
C {charge_mirror.sym} 440 -300 0 0 {name=xmir}
N 440 -380 440 -410 {lab=vdd}
N 340 -300 300 -300 {lab=bp}
N 540 -320 840 -320 {lab=top}
N 840 -320 840 -220 {lab=top}
N 840 -220 840 -160 {lab=top}
N 540 -280 640 -280 {lab=ramp}
N 640 -280 640 -220 {lab=ramp}
N 640 -220 640 -160 {lab=ramp}
C {lab_pin.sym} 440 -410 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -300 0 0 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} 840 -220 0 1 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 -220 0 1 {name=l8 sig_type=std_logic lab=ramp}
C {threshold_resistor.sym} 840 -80 0 0 {name=xrt}
N 840 0 840 30 {lab=vss}
C {lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {timing_cap.sym} 640 -80 0 0 {name=xcap}
N 640 0 640 30 {lab=vss}
C {lab_pin.sym} 640 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {compare} 1120 -480 0 0 0.4 0.4 {}
C {comparator.sym} 1200 -300 0 0 {name=xcmp}
N 1200 -380 1200 -410 {lab=vdd}
N 1200 -220 1200 -190 {lab=vss}
N 1080 -330 1040 -330 {lab=ramp}
N 1080 -310 1040 -310 {lab=top}
N 1080 -290 1040 -290 {lab=bp}
N 1080 -270 1040 -270 {lab=bn}
N 1320 -300 1360 -300 {lab=set}
C {lab_pin.sym} 1200 -410 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -190 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -330 0 0 {name=l13 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1040 -310 0 0 {name=l14 sig_type=std_logic lab=top}
C {lab_pin.sym} 1040 -290 0 0 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1040 -270 0 0 {name=l16 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1360 -300 0 1 {name=l17 sig_type=std_logic lab=set}
T {reset} 1570 -480 0 0 0.4 0.4 {}
C {reset_latch.sym} 1650 -300 0 0 {name=xlat}
N 1650 -380 1650 -410 {lab=vdd}
N 1650 -220 1650 -190 {lab=vss}
N 1530 -330 1490 -330 {lab=set}
N 1530 -310 1490 -310 {lab=ramp}
N 1530 -290 1490 -290 {lab=bp}
N 1530 -270 1490 -270 {lab=bn}
N 1770 -300 1810 -300 {lab=pulse}
C {lab_pin.sym} 1650 -410 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 -190 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 -330 0 0 {name=l20 sig_type=std_logic lab=set}
C {lab_pin.sym} 1490 -310 0 0 {name=l21 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1490 -290 0 0 {name=l22 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1490 -270 0 0 {name=l23 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1810 -300 0 1 {name=l24 sig_type=std_logic lab=pulse}
T {divide by two} 2070 -480 0 0 0.4 0.4 {}
C {toggle.sym} 2150 -300 0 0 {name=xtog}
N 2150 -380 2150 -410 {lab=vdd}
N 2150 -220 2150 -190 {lab=vss}
N 2030 -320 1990 -320 {lab=pulse}
N 2030 -300 1990 -300 {lab=bp}
N 2030 -280 1990 -280 {lab=bn}
N 2270 -300 2310 -300 {lab=clk}
C {lab_pin.sym} 2150 -410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2150 -190 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 -320 0 0 {name=l27 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1990 -300 0 0 {name=l28 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1990 -280 0 0 {name=l29 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2310 -300 0 1 {name=l30 sig_type=std_logic lab=clk}
