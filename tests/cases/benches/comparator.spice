* comparator stand-in with known edges and supply charge
* ------------------------------------------------------------------
* comparator.spice  timed output edges and supply current
* ------------------------------------------------------------------

* The edges are given by their mid-supply times. first and second select
* the cycles that trip, and dip pulls out low for one edge time in the
* middle of the first cycle.
.subckt comparator vdd vss inp inn bp bn out rise1=15.29u fall1=16.35u rise2=31.68u fall2=32.74u
+ first=1 second=1 dip=0 edge=10n idle=50n extra=200n charge=20f

.param half   = {edge/2}
.param middle = {(rise1 + fall1)/2}
.param peak1  = {2*charge/edge*first}
.param peak2  = {2*charge/edge*second}

* output state from 0 to 1, with linear edges centred on the given times
Vstate state vss PWL(0 0 {rise1 - half} 0 {rise1 + half} {first}
+ {middle - half} {first} {middle} {first - dip} {middle + half} {first}
+ {fall1 - half} {first} {fall1 + half} 0
+ {rise2 - half} 0 {rise2 + half} {second} {fall2 - half} {second} {fall2 + half} 0)
Bout  out vss V = v(vdd, vss)*v(state)

* supply current: idle, extra while tripped, and a triangle of charge on each edge
Iidle vdd vss {idle}
Bhigh vdd vss I = {extra}*v(state)
Iedge vdd vss PWL(0 0 {rise1 - half} 0 {rise1} {peak1} {rise1 + half} 0
+ {fall1 - half} 0 {fall1} {peak1} {fall1 + half} 0
+ {rise2 - half} 0 {rise2} {peak2} {rise2 + half} 0
+ {fall2 - half} 0 {fall2} {peak2} {fall2 + half} 0)
.ends comparator
