v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* threshold_resistor.sch  high-resistance poly string setting the threshold
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {threshold_resistor} -440 -680 0 0 0.5 0.5 {}
C {iopin.sym} -440 -560 0 0 {name=p1 lab=top}
C {iopin.sym} -440 -520 0 0 {name=p2 lab=vss}
T {series string, bodies on vss} -60 -620 0 0 0.4 0.4 {}
T {Rt1 to Rt10} -60 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 2 1 {name=Rt1
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 2 1 {name=Rt2
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 2 1 {name=Rt3
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 2 1 {name=Rt4
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 2 1 {name=Rt5
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 2 1 {name=Rt6
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 2 1 {name=Rt7
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 2 1 {name=Rt8
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 2 1 {name=Rt9
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 2 1 {name=Rt10
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 -430 0 -460 {lab=top}
N 0 -370 0 -350 {lab=r1}
N 0 -350 0 -330 {lab=r1}
N 0 -270 0 -250 {lab=r2}
N 0 -250 0 -230 {lab=r2}
N 0 -170 0 -150 {lab=r3}
N 0 -150 0 -130 {lab=r3}
N 0 -70 0 -50 {lab=r4}
N 0 -50 0 -30 {lab=r4}
N 0 30 0 50 {lab=r5}
N 0 50 0 70 {lab=r5}
N 0 130 0 150 {lab=r6}
N 0 150 0 170 {lab=r6}
N 0 230 0 250 {lab=r7}
N 0 250 0 270 {lab=r7}
N 0 330 0 350 {lab=r8}
N 0 350 0 370 {lab=r8}
N 0 430 0 450 {lab=r9}
N 0 450 0 470 {lab=r9}
N 0 530 0 560 {lab=r10}
N -20 -400 -50 -400 {lab=vss}
N -20 -300 -50 -300 {lab=vss}
N -20 -200 -50 -200 {lab=vss}
N -20 -100 -50 -100 {lab=vss}
N -20 0 -50 0 {lab=vss}
N -20 100 -50 100 {lab=vss}
N -20 200 -50 200 {lab=vss}
N -20 300 -50 300 {lab=vss}
N -20 400 -50 400 {lab=vss}
N -20 500 -50 500 {lab=vss}
N -50 -400 -50 -300 {lab=vss}
N -50 -300 -50 -200 {lab=vss}
N -50 -200 -50 -100 {lab=vss}
N -50 -100 -50 0 {lab=vss}
N -50 0 -50 100 {lab=vss}
N -50 100 -50 200 {lab=vss}
N -50 200 -50 300 {lab=vss}
N -50 300 -50 400 {lab=vss}
N -50 400 -50 500 {lab=vss}
N -50 500 -50 560 {lab=vss}
C {lab_pin.sym} 0 -460 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -350 0 1 {name=l2 sig_type=std_logic lab=r1}
C {lab_pin.sym} 0 -250 0 1 {name=l3 sig_type=std_logic lab=r2}
C {lab_pin.sym} 0 -150 0 1 {name=l4 sig_type=std_logic lab=r3}
C {lab_pin.sym} 0 -50 0 1 {name=l5 sig_type=std_logic lab=r4}
C {lab_pin.sym} 0 50 0 1 {name=l6 sig_type=std_logic lab=r5}
C {lab_pin.sym} 0 150 0 1 {name=l7 sig_type=std_logic lab=r6}
C {lab_pin.sym} 0 250 0 1 {name=l8 sig_type=std_logic lab=r7}
C {lab_pin.sym} 0 350 0 1 {name=l9 sig_type=std_logic lab=r8}
C {lab_pin.sym} 0 450 0 1 {name=l10 sig_type=std_logic lab=r9}
C {lab_pin.sym} 0 560 0 1 {name=l11 sig_type=std_logic lab=r10}
C {lab_pin.sym} -50 560 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Rt11 to Rt20} 220 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 -400 2 1 {name=Rt11
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 -300 2 1 {name=Rt12
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 -200 2 1 {name=Rt13
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 -100 2 1 {name=Rt14
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 0 2 1 {name=Rt15
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 100 2 1 {name=Rt16
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 200 2 1 {name=Rt17
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 300 2 1 {name=Rt18
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 400 2 1 {name=Rt19
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 500 2 1 {name=Rt20
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 280 -430 280 -460 {lab=r10}
N 280 -370 280 -350 {lab=r11}
N 280 -350 280 -330 {lab=r11}
N 280 -270 280 -250 {lab=r12}
N 280 -250 280 -230 {lab=r12}
N 280 -170 280 -150 {lab=r13}
N 280 -150 280 -130 {lab=r13}
N 280 -70 280 -50 {lab=r14}
N 280 -50 280 -30 {lab=r14}
N 280 30 280 50 {lab=r15}
N 280 50 280 70 {lab=r15}
N 280 130 280 150 {lab=r16}
N 280 150 280 170 {lab=r16}
N 280 230 280 250 {lab=r17}
N 280 250 280 270 {lab=r17}
N 280 330 280 350 {lab=r18}
N 280 350 280 370 {lab=r18}
N 280 430 280 450 {lab=r19}
N 280 450 280 470 {lab=r19}
N 280 530 280 560 {lab=r20}
N 260 -400 230 -400 {lab=vss}
N 260 -300 230 -300 {lab=vss}
N 260 -200 230 -200 {lab=vss}
N 260 -100 230 -100 {lab=vss}
N 260 0 230 0 {lab=vss}
N 260 100 230 100 {lab=vss}
N 260 200 230 200 {lab=vss}
N 260 300 230 300 {lab=vss}
N 260 400 230 400 {lab=vss}
N 260 500 230 500 {lab=vss}
N 230 -400 230 -300 {lab=vss}
N 230 -300 230 -200 {lab=vss}
N 230 -200 230 -100 {lab=vss}
N 230 -100 230 0 {lab=vss}
N 230 0 230 100 {lab=vss}
N 230 100 230 200 {lab=vss}
N 230 200 230 300 {lab=vss}
N 230 300 230 400 {lab=vss}
N 230 400 230 500 {lab=vss}
N 230 500 230 560 {lab=vss}
C {lab_pin.sym} 280 -460 0 1 {name=l13 sig_type=std_logic lab=r10}
C {lab_pin.sym} 280 -350 0 1 {name=l14 sig_type=std_logic lab=r11}
C {lab_pin.sym} 280 -250 0 1 {name=l15 sig_type=std_logic lab=r12}
C {lab_pin.sym} 280 -150 0 1 {name=l16 sig_type=std_logic lab=r13}
C {lab_pin.sym} 280 -50 0 1 {name=l17 sig_type=std_logic lab=r14}
C {lab_pin.sym} 280 50 0 1 {name=l18 sig_type=std_logic lab=r15}
C {lab_pin.sym} 280 150 0 1 {name=l19 sig_type=std_logic lab=r16}
C {lab_pin.sym} 280 250 0 1 {name=l20 sig_type=std_logic lab=r17}
C {lab_pin.sym} 280 350 0 1 {name=l21 sig_type=std_logic lab=r18}
C {lab_pin.sym} 280 450 0 1 {name=l22 sig_type=std_logic lab=r19}
C {lab_pin.sym} 280 560 0 1 {name=l23 sig_type=std_logic lab=r20}
C {lab_pin.sym} 230 560 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Rt21 to Rt30} 500 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -400 2 1 {name=Rt21
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -300 2 1 {name=Rt22
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -200 2 1 {name=Rt23
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -100 2 1 {name=Rt24
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 0 2 1 {name=Rt25
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 100 2 1 {name=Rt26
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 200 2 1 {name=Rt27
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 300 2 1 {name=Rt28
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 400 2 1 {name=Rt29
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 500 2 1 {name=Rt30
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 560 -430 560 -460 {lab=r20}
N 560 -370 560 -350 {lab=r21}
N 560 -350 560 -330 {lab=r21}
N 560 -270 560 -250 {lab=r22}
N 560 -250 560 -230 {lab=r22}
N 560 -170 560 -150 {lab=r23}
N 560 -150 560 -130 {lab=r23}
N 560 -70 560 -50 {lab=r24}
N 560 -50 560 -30 {lab=r24}
N 560 30 560 50 {lab=r25}
N 560 50 560 70 {lab=r25}
N 560 130 560 150 {lab=r26}
N 560 150 560 170 {lab=r26}
N 560 230 560 250 {lab=r27}
N 560 250 560 270 {lab=r27}
N 560 330 560 350 {lab=r28}
N 560 350 560 370 {lab=r28}
N 560 430 560 450 {lab=r29}
N 560 450 560 470 {lab=r29}
N 560 530 560 560 {lab=r30}
N 540 -400 510 -400 {lab=vss}
N 540 -300 510 -300 {lab=vss}
N 540 -200 510 -200 {lab=vss}
N 540 -100 510 -100 {lab=vss}
N 540 0 510 0 {lab=vss}
N 540 100 510 100 {lab=vss}
N 540 200 510 200 {lab=vss}
N 540 300 510 300 {lab=vss}
N 540 400 510 400 {lab=vss}
N 540 500 510 500 {lab=vss}
N 510 -400 510 -300 {lab=vss}
N 510 -300 510 -200 {lab=vss}
N 510 -200 510 -100 {lab=vss}
N 510 -100 510 0 {lab=vss}
N 510 0 510 100 {lab=vss}
N 510 100 510 200 {lab=vss}
N 510 200 510 300 {lab=vss}
N 510 300 510 400 {lab=vss}
N 510 400 510 500 {lab=vss}
N 510 500 510 560 {lab=vss}
C {lab_pin.sym} 560 -460 0 1 {name=l25 sig_type=std_logic lab=r20}
C {lab_pin.sym} 560 -350 0 1 {name=l26 sig_type=std_logic lab=r21}
C {lab_pin.sym} 560 -250 0 1 {name=l27 sig_type=std_logic lab=r22}
C {lab_pin.sym} 560 -150 0 1 {name=l28 sig_type=std_logic lab=r23}
C {lab_pin.sym} 560 -50 0 1 {name=l29 sig_type=std_logic lab=r24}
C {lab_pin.sym} 560 50 0 1 {name=l30 sig_type=std_logic lab=r25}
C {lab_pin.sym} 560 150 0 1 {name=l31 sig_type=std_logic lab=r26}
C {lab_pin.sym} 560 250 0 1 {name=l32 sig_type=std_logic lab=r27}
C {lab_pin.sym} 560 350 0 1 {name=l33 sig_type=std_logic lab=r28}
C {lab_pin.sym} 560 450 0 1 {name=l34 sig_type=std_logic lab=r29}
C {lab_pin.sym} 560 560 0 1 {name=l35 sig_type=std_logic lab=r30}
C {lab_pin.sym} 510 560 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Rt31 to Rt40} 780 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -400 2 1 {name=Rt31
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -300 2 1 {name=Rt32
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -200 2 1 {name=Rt33
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -100 2 1 {name=Rt34
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 2 1 {name=Rt35
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 100 2 1 {name=Rt36
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 200 2 1 {name=Rt37
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 300 2 1 {name=Rt38
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 400 2 1 {name=Rt39
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 500 2 1 {name=Rt40
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 840 -430 840 -460 {lab=r30}
N 840 -370 840 -350 {lab=r31}
N 840 -350 840 -330 {lab=r31}
N 840 -270 840 -250 {lab=r32}
N 840 -250 840 -230 {lab=r32}
N 840 -170 840 -150 {lab=r33}
N 840 -150 840 -130 {lab=r33}
N 840 -70 840 -50 {lab=r34}
N 840 -50 840 -30 {lab=r34}
N 840 30 840 50 {lab=r35}
N 840 50 840 70 {lab=r35}
N 840 130 840 150 {lab=r36}
N 840 150 840 170 {lab=r36}
N 840 230 840 250 {lab=r37}
N 840 250 840 270 {lab=r37}
N 840 330 840 350 {lab=r38}
N 840 350 840 370 {lab=r38}
N 840 430 840 450 {lab=r39}
N 840 450 840 470 {lab=r39}
N 840 530 840 560 {lab=r40}
N 820 -400 790 -400 {lab=vss}
N 820 -300 790 -300 {lab=vss}
N 820 -200 790 -200 {lab=vss}
N 820 -100 790 -100 {lab=vss}
N 820 0 790 0 {lab=vss}
N 820 100 790 100 {lab=vss}
N 820 200 790 200 {lab=vss}
N 820 300 790 300 {lab=vss}
N 820 400 790 400 {lab=vss}
N 820 500 790 500 {lab=vss}
N 790 -400 790 -300 {lab=vss}
N 790 -300 790 -200 {lab=vss}
N 790 -200 790 -100 {lab=vss}
N 790 -100 790 0 {lab=vss}
N 790 0 790 100 {lab=vss}
N 790 100 790 200 {lab=vss}
N 790 200 790 300 {lab=vss}
N 790 300 790 400 {lab=vss}
N 790 400 790 500 {lab=vss}
N 790 500 790 560 {lab=vss}
C {lab_pin.sym} 840 -460 0 1 {name=l37 sig_type=std_logic lab=r30}
C {lab_pin.sym} 840 -350 0 1 {name=l38 sig_type=std_logic lab=r31}
C {lab_pin.sym} 840 -250 0 1 {name=l39 sig_type=std_logic lab=r32}
C {lab_pin.sym} 840 -150 0 1 {name=l40 sig_type=std_logic lab=r33}
C {lab_pin.sym} 840 -50 0 1 {name=l41 sig_type=std_logic lab=r34}
C {lab_pin.sym} 840 50 0 1 {name=l42 sig_type=std_logic lab=r35}
C {lab_pin.sym} 840 150 0 1 {name=l43 sig_type=std_logic lab=r36}
C {lab_pin.sym} 840 250 0 1 {name=l44 sig_type=std_logic lab=r37}
C {lab_pin.sym} 840 350 0 1 {name=l45 sig_type=std_logic lab=r38}
C {lab_pin.sym} 840 450 0 1 {name=l46 sig_type=std_logic lab=r39}
C {lab_pin.sym} 840 560 0 1 {name=l47 sig_type=std_logic lab=r40}
C {lab_pin.sym} 790 560 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Rt41 to Rt50} 1060 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -400 2 1 {name=Rt41
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -300 2 1 {name=Rt42
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -200 2 1 {name=Rt43
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -100 2 1 {name=Rt44
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 0 2 1 {name=Rt45
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 100 2 1 {name=Rt46
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 200 2 1 {name=Rt47
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 300 2 1 {name=Rt48
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 400 2 1 {name=Rt49
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 500 2 1 {name=Rt50
L=149.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1120 -430 1120 -460 {lab=r40}
N 1120 -370 1120 -350 {lab=r41}
N 1120 -350 1120 -330 {lab=r41}
N 1120 -270 1120 -250 {lab=r42}
N 1120 -250 1120 -230 {lab=r42}
N 1120 -170 1120 -150 {lab=r43}
N 1120 -150 1120 -130 {lab=r43}
N 1120 -70 1120 -50 {lab=r44}
N 1120 -50 1120 -30 {lab=r44}
N 1120 30 1120 50 {lab=r45}
N 1120 50 1120 70 {lab=r45}
N 1120 130 1120 150 {lab=r46}
N 1120 150 1120 170 {lab=r46}
N 1120 230 1120 250 {lab=r47}
N 1120 250 1120 270 {lab=r47}
N 1120 330 1120 350 {lab=r48}
N 1120 350 1120 370 {lab=r48}
N 1120 430 1120 450 {lab=r49}
N 1120 450 1120 470 {lab=r49}
N 1120 530 1120 560 {lab=vss}
N 1100 -400 1070 -400 {lab=vss}
N 1100 -300 1070 -300 {lab=vss}
N 1100 -200 1070 -200 {lab=vss}
N 1100 -100 1070 -100 {lab=vss}
N 1100 0 1070 0 {lab=vss}
N 1100 100 1070 100 {lab=vss}
N 1100 200 1070 200 {lab=vss}
N 1100 300 1070 300 {lab=vss}
N 1100 400 1070 400 {lab=vss}
N 1100 500 1070 500 {lab=vss}
N 1070 -400 1070 -300 {lab=vss}
N 1070 -300 1070 -200 {lab=vss}
N 1070 -200 1070 -100 {lab=vss}
N 1070 -100 1070 0 {lab=vss}
N 1070 0 1070 100 {lab=vss}
N 1070 100 1070 200 {lab=vss}
N 1070 200 1070 300 {lab=vss}
N 1070 300 1070 400 {lab=vss}
N 1070 400 1070 500 {lab=vss}
N 1070 500 1070 560 {lab=vss}
C {lab_pin.sym} 1120 -460 0 1 {name=l49 sig_type=std_logic lab=r40}
C {lab_pin.sym} 1120 -350 0 1 {name=l50 sig_type=std_logic lab=r41}
C {lab_pin.sym} 1120 -250 0 1 {name=l51 sig_type=std_logic lab=r42}
C {lab_pin.sym} 1120 -150 0 1 {name=l52 sig_type=std_logic lab=r43}
C {lab_pin.sym} 1120 -50 0 1 {name=l53 sig_type=std_logic lab=r44}
C {lab_pin.sym} 1120 50 0 1 {name=l54 sig_type=std_logic lab=r45}
C {lab_pin.sym} 1120 150 0 1 {name=l55 sig_type=std_logic lab=r46}
C {lab_pin.sym} 1120 250 0 1 {name=l56 sig_type=std_logic lab=r47}
C {lab_pin.sym} 1120 350 0 1 {name=l57 sig_type=std_logic lab=r48}
C {lab_pin.sym} 1120 450 0 1 {name=l58 sig_type=std_logic lab=r49}
C {lab_pin.sym} 1120 560 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 560 0 0 {name=l60 sig_type=std_logic lab=vss}
T {sizes written by thimo size from designs/osc.yaml} -440 -760 0 0 0.3 0.3 {}
