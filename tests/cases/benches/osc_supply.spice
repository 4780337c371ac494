* oscillator stand-in whose frequency and current follow the supply
* ------------------------------------------------------------------
* osc_supply.spice  supply-driven phase integrator for the line bench
* ------------------------------------------------------------------

* f1 to f4 are the clk frequencies and i1 to i4 the supply currents at
* the four supply levels of the line bench, interpolated in between. The
* phase stands still until hold, the stand-in's start-up. From glitch,
* clk is inverted for 0.3 us, which adds a fall and a rise to clk.
.subckt osc vdd vss clk f1=40k f2=45k f3=50k f4=55k i1=2u i2=2.2u i3=2.4u i4=2.6u hold=0 glitch=1

* Phase in ramp cycles, two to a clk period. The integrator is held at
* zero below 1 V, because the operating point has no supply to run on,
* and it is let go over 0.1 V, because a step there stops ngspice on a
* timestep too small.
* Every pwl call below is given flat end points, because ngspice
* extends its end segments, and it must lead its expression, because
* ngspice rejects parameter points in a pwl that follows an operator.
Cphase phase vss 1
Rphase phase vss 1T
Bphase vss   phase I = pwl(v(vdd, vss), 0, {2*f1}, {vdd - 0.6}, {2*f1}, {vdd - 0.3}, {2*f2},
+ {vdd}, {2*f3}, {vdd + 0.3}, {2*f4}, 10, {2*f4})*min(max(10*(v(vdd, vss) - 1), 0), 1)
+ *min(max((time - hold)/1u, 0), 1)

* pulse and clk as piecewise-linear functions of the phase
Bpulse pulse vss V = v(vdd, vss)*pwl(v(phase) - floor(v(phase)), 0, 0, 0.02, 1, 0.06, 1, 0.08, 0, 1, 0)
Vg     g     vss PULSE(0 1 {glitch} 10n 10n 0.3u 1)
Bclk   clk   vss V = v(vdd, vss)*abs(pwl(v(phase)/2 - floor(v(phase)/2), 0, 0, 0.01, 1, 0.5, 1, 0.51, 0, 1, 0) - v(g))

* supply current
Bdd    vdd   vss I = pwl(v(vdd, vss), 0, {i1}, {vdd - 0.6}, {i1}, {vdd - 0.3}, {i2},
+ {vdd}, {i3}, {vdd + 0.3}, {i4}, 10, {i4})
.ends osc
