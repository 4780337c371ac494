v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* toggle.sym  symbol of the divide-by-two toggle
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
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pulse dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=clk dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=bp dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=bn dir=in}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -100 -80 0 0 0.25 0.25 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {pulse} -95 -20 0 0 0.2 0.2 {vcenter=true}
T {bp} -95 0 0 0 0.2 0.2 {vcenter=true}
T {bn} -95 20 0 0 0.2 0.2 {vcenter=true}
T {clk} 95 0 0 1 0.2 0.2 {vcenter=true}
