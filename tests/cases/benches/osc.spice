* oscillator stand-in with known clk edges, ramp dips and supply current
* ------------------------------------------------------------------
* osc.spice  timed clk, pulse, ramp and threshold for the tran bench
* ------------------------------------------------------------------

* The first rising clk edge crosses mid-supply at delay after the end of
* the bench's supply ramp. Rising edges from number late on (counted from
* that first edge) come shift later, which gives one long period, a missed
* toggle (shift of half a period) or a clk that stops (shift of 1 s). The
* ramp is held at dip_one by the first pulse of each clk period and at
* dip_two by the second, and it rises from there at slope once the pulse
* has ended.
.subckt osc vdd vss clk period=20u duty=0.45 idd=2u edge=50n width=0.4u vth=0.6 slope=75k
+ delay_fast=25u delay_slow=20u late_fast=0 late_slow=0 shift_fast=0 shift_slow=0
+ dip_one=-0.05 dip_two=-0.05

.param slow   = {ramp > 100u}
.param start  = {ramp + (slow ? delay_slow : delay_fast)}
.param late   = {slow ? late_slow : late_fast}
.param shift  = {slow ? shift_slow : shift_fast}
.param high   = {duty*period - edge}
.param switch = {late > 0 ? start + (late - 1)*period - period/40 : 1}
.param pulsed = {start + period/8}
.param charge = {period/2 - width}

* clk state, the same state delayed by shift, and a change-over between
* them. The change-over is placed a fortieth of a period ahead of edge
* late, while both states are low, so it makes no edge of its own.
Va     a     vss PULSE(0 1 {start - edge/2} {edge} {edge} {high} {period})
Vb     b     vss PULSE(0 1 {start - edge/2 + shift} {edge} {edge} {high} {period})
Vg     g     vss PWL(0 0 {switch} 0 {switch + edge} 1)
Bclk   clk   vss V = v(vdd, vss)*(v(a)*(1 - v(g)) + v(b)*v(g))

* two pulses a clk period, the first while clk is high
Vp     p     vss PULSE(0 1 {pulsed} {edge} {edge} {width} {period/2})
Bpulse pulse vss V = v(vdd, vss)*v(p)

* Ramp rise from the end of each pulse into the plateau of the next. The
* dip selection changes just ahead of each pulse, where the ramp is
* highest, so it never crosses the levels where the bench reads the slope.
Vr     r     vss PULSE(0 {slope*charge} {pulsed + 2*edge + width} {charge} {edge} {edge} {period/2})
Vd     d     vss PULSE(0 1 {pulsed - 2*edge} {edge} {edge} {period/2 - edge} {period})
Bramp  ramp  vss V = v(d)*{dip_one} + (1 - v(d))*{dip_two} + (1 - v(p))*v(r)

* threshold and supply current
Vtop   top   vss {vth}
Idd    vdd   vss {idd}
.ends osc
