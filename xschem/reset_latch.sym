v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* reset_latch.sym  symbol of the self-resetting pulse latch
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
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 100 0 120 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=set dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ramp dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=pulse dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=bp dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=bn dir=in}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -100 -80 0 0 0.25 0.25 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
T {set} -95 -30 0 0 0.2 0.2 {vcenter=true}
T {ramp} -95 -10 0 0 0.2 0.2 {vcenter=true}
T {bp} -95 10 0 0 0.2 0.2 {vcenter=true}
T {bn} -95 30 0 0 0.2 0.2 {vcenter=true}
T {pulse} 95 0 0 1 0.2 0.2 {vcenter=true}
