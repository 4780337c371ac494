v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* threshold_resistor.sym  symbol of the threshold resistor string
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
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -100 -80 0 0 0.25 0.25 {}
T {top} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
