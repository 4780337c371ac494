v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* timing_cap.sym  symbol of the MIM timing capacitor
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=ramp dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -60 -80 0 0 0.25 0.25 {}
T {ramp} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
