v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* bias_reference.sym  symbol of the beta-multiplier bias reference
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
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=bp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=bn dir=out}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -100 -80 0 0 0.25 0.25 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {bp} 95 -20 0 1 0.2 0.2 {vcenter=true}
T {bn} 95 20 0 1 0.2 0.2 {vcenter=true}
