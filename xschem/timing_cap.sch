v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* timing_cap.sch  MIM timing capacitor of the ramp
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {timing_cap} -440 -680 0 0 0.5 0.5 {}
C {iopin.sym} -440 -560 0 0 {name=p1 lab=ramp}
C {iopin.sym} -440 -520 0 0 {name=p2 lab=vss}
T {MIM capacitor, top plate on ramp} -60 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=Ct
model=cap_mim_m3_1
W=15.53
L=15.53
MF=1
spiceprefix=X
}
N 0 -430 0 -460 {lab=ramp}
N 0 -370 0 -340 {lab=vss}
C {lab_pin.sym} 0 -460 0 1 {name=l1 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 -340 0 1 {name=l2 sig_type=std_logic lab=vss}
T {sizes written by thimo size from designs/osc.yaml} -440 -760 0 0 0.3 0.3 {}
