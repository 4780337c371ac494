v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* charge_mirror.sym  symbol of the pMOS charge mirror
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
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=bp dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ith dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ich dir=out}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {bp} -75 -5 0 0 0.2 0.2 {vcenter=true}
T {ith} 75 -20 0 1 0.2 0.2 {vcenter=true}
T {ich} 75 20 0 1 0.2 0.2 {vcenter=true}
