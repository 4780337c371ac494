v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* osc.sym  symbol of the relaxation oscillator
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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=clk dir=out}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {clk} 75 0 0 1 0.2 0.2 {vcenter=true}
