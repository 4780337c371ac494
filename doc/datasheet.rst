.. ------------------------------------------------------------------
.. datasheet.rst  oscillator datasheet, schematic and first layouts
.. ------------------------------------------------------------------

=========================================
32 kHz current-mode relaxation oscillator
=========================================

1. Design
=========

The oscillator is a current-mode relaxation oscillator on the SKY130
thick-oxide devices at 3.3 V. The bias reference sets the gate line ``bp`` of
the charge mirror. Its threshold output (8 units, I_t of about 80 nA) flows
into the threshold resistor R_t and sets V_th = I_t R_t on ``top``. Its charge
output (2 units, I_c of about 20 nA) charges the MIM timing capacitor on
``ramp`` from 0 V. The comparator trips when ``ramp`` passes ``top`` and sets
the reset latch, whose output ``pulse`` turns on the nMOS discharge switch.
The toggle divides ``pulse`` by two, so ``clk`` runs at half the ramp
frequency with a 50 % duty cycle.

The ramp period is the charge time plus the dead time,

   T_ramp = C_ramp V_th / I_c + t_dead = 4 R_t C_ramp + t_dead,

because I_t/I_c = 4 is fixed by the mirror. Neither the bias current nor the
transistor corner enters the first term. C_ramp is the MIM capacitor plus the
comparator input, the switch drain and the mirror drain on ``ramp``. The dead
time is the comparator's trip delay, the latch, and the discharge pulse, which
together take about 8 % of the ramp period.

The discharge pulse has a minimum width of 0.38 us at TT (sign-off run), set by a
starved delay in the reset latch, and the latch is reset only once that
delay has passed and the comparator has released. With the switch's time
constant of a few nanoseconds the ramp is then within a few millivolts of
0 V. A reset on the comparator's release alone would come as early as 40 ns
after the ramp starts to fall and could leave charge on C (design review
DR-18).

The sizes of the charge mirror, of the bias reference's pMOS stacks, of the
comparator's input pair and load, of R_t and of the timing capacitor are
written by ``thimo size designs/osc.yaml`` (section 3). Every other device is
sized on the schematic.

The cells and their ports are listed in the table below. Every device is a
kit device (``nfet_g5v0d10v5``, ``pfet_g5v0d10v5``, ``res_high_po_0p35``,
``cap_mim_m3_1``).

.. list-table:: Cells
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - Ports
     - Contents
   * - ``bias_reference``
     - ``vdd vss bp bn``
     - beta multiplier, nMOS 1:8, R_b of 2.11 Mohm, start-up (52 devices)
   * - ``charge_mirror``
     - ``vdd bp ith ich``
     - pMOS bank of 3 x (2.17/19.64 um) units, 8 on ``ith``, 2 on ``ich``, common centroid with dummies (42 devices)
   * - ``threshold_resistor``
     - ``top vss``
     - R_t, 50 segments of ``res_high_po_0p35``, L = 149.8 um, 7.50 Mohm
   * - ``timing_cap``
     - ``ramp vss``
     - one ``cap_mim_m3_1`` of 15.53 x 15.53 um, top plate on ``ramp``
   * - ``comparator``
     - ``vdd vss inp inn bp bn out``
     - pMOS-input stage with two units a side in the pair and the load, and a starved regenerative output stage (27 devices)
   * - ``reset_latch``
     - ``vdd vss set ramp pulse bp bn``
     - starved NOR latch, minimum-width delay, reset gate, buffer, discharge switch (39 devices)
   * - ``toggle``
     - ``vdd vss pulse clk bp bn``
     - starved master-slave divide-by-two and output buffer (52 devices)
   * - ``osc``
     - ``vdd vss clk``
     - the top cell

The ports of ``osc`` are given in the table below.

.. list-table:: Ports of osc
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - ``vdd``
     - supply
     - 2.7 to 3.6 V
   * - ``vss``
     - ground
     - substrate and every nMOS bulk
   * - ``clk``
     - output
     - 50 % duty cycle clock, specified with 100 fF of load

2. Starved logic
================

Every gate of the reset latch and the toggle is current-starved: its
pull-up is in series with a pMOS on ``bp`` and its pull-down with an nMOS
on ``bn``. No gate draws static current, and a gate whose input is slow
draws at most its starve current while the input passes through the middle.

The usual starves are a 0.42/0.5 um pMOS and a 20/0.5 um nMOS. At TT they
carry about the same current, 1.84 uA and 1.78 uA with the drain at 1.65 V,
and their ratio moves over the corners as the table below gives (``hand``
bench, ``signoff sim signoff/osc.toml hand --schematic --corner
tt,ss,ff,sf,fs --at temp=-40,27,85``). An earlier version of this section
gave about 230 nA for the pMOS starve and held the nMOS starve a few times
stronger, so that each gate would switch where its nMOS switch turns on.
The run shows that this does not hold. The pMOS starve is the stronger one
at fs, by four to seven times, and the nMOS starve at sf, by four to eight
times. An early
version of the reset latch rested with both outputs near mid-supply from
power-up in a scratch simulation, and which change of that version ended it
is not established by a run. That the latches start is held by the ``tran``
bench, which starts the oscillator from both supply ramps at every corner
and temperature.

.. list-table:: Starve currents with the drain at 1.65 V (nA)
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Temperature (C)
     - pMOS 0.42/0.5 um on ``bp``
     - nMOS 20/0.5 um on ``bn``
     - Ratio, pMOS to nMOS
   * - tt
     - -40
     - 1776
     - 1854
     - 0.96
   * - tt
     - 27
     - 1843
     - 1779
     - 1.04
   * - tt
     - 85
     - 1873
     - 1717
     - 1.09
   * - ss
     - -40
     - 1212
     - 879
     - 1.38
   * - ss
     - 27
     - 1308
     - 1000
     - 1.31
   * - ss
     - 85
     - 1360
     - 1062
     - 1.28
   * - ff
     - -40
     - 2518
     - 3928
     - 0.64
   * - ff
     - 27
     - 2533
     - 3179
     - 0.80
   * - ff
     - 85
     - 2526
     - 2776
     - 0.91
   * - sf
     - -40
     - 1026
     - 8335
     - 0.12
   * - sf
     - 27
     - 1153
     - 5825
     - 0.20
   * - sf
     - 85
     - 1227
     - 4682
     - 0.26
   * - fs
     - -40
     - 2735
     - 395
     - 6.92
   * - fs
     - 27
     - 2700
     - 532
     - 5.07
   * - fs
     - 85
     - 2667
     - 619
     - 4.31

The gates and their starve devices are listed in the table below.

.. list-table:: Starved gates
   :header-rows: 1
   :widths: 14 14 16 56

   * - Cell
     - Gate
     - Starve, pMOS / nMOS (W/L, um)
     - Function
   * - ``reset_latch``
     - ``g1``, ``g2``
     - 0.42/0.5 / 20/0.5
     - NOR latch: ``set`` sets ``q``, ``r`` resets it
   * -
     - ``d1``
     - 0.42/4 / 2/2
     - slow inverter of ``q`` into ``dn``; its weak pull-down sets the minimum pulse width
   * -
     - ``d2``, ``k1``
     - 0.42/2 / 5/0.5, keeper 0.42/8 / 1/1
     - inverter of ``dn`` into ``dly`` with a weak keeper from ``dlyb``, for hysteresis
   * -
     - ``d3``
     - 0.42/0.5 / 20/0.5
     - ``dlyb``
   * -
     - ``g3``
     - 0.42/0.5 / 20/0.5
     - ``r`` = ``dly`` and not ``set``: the reset waits for the delay and the release
   * -
     - ``b1``
     - 1/0.5 / 10/0.5
     - buffer from ``qb`` to ``pulse``, which drives the 2/0.5 um discharge switch ``Msw``
   * - ``toggle``
     - ``i1``, ``i2``
     - 0.42/0.5 / 20/0.5
     - ``pb`` and the squared pulse ``pbb``, so that a slow falling edge of ``pulse`` is seen once
   * -
     - ``e1``
     - 0.42/20 / 4/2
     - slow inverter of ``pbb`` into ``en``; its pull-down, about twice that of ``d1``, sets the delay of ``pd``
   * -
     - ``e2``, ``e3``
     - 0.42/2 / 5/0.5, 0.42/0.5 / 20/0.5
     - ``pd`` (``pbb`` delayed through ``e1``) and ``pdb``
   * -
     - ``x1``, ``x2``
     - 0.42/0.5 / 20/0.5
     - master latch ``m``, ``mb``
   * -
     - ``y1``, ``y2``
     - 0.42/0.5 / 20/0.5
     - slave latch ``t``, ``tb``
   * -
     - ``o1``
     - 1/0.5 / 10/0.5
     - output inverter from ``tb`` to ``clk``

The master is written from ``t`` through the nMOS stacks ``wa`` and ``wb``
while ``pbb`` and ``pdb`` are both high (the start of each pulse), and the
slave from ``m`` through ``wc`` and ``wd`` while ``pb`` and ``pd`` are both
high (just after each pulse). The two windows cannot overlap, because ``pd``
is ``pbb`` delayed, and they are separated by the part of the pulse that
outlasts the delay. The toggle first took the raw ``pulse`` into its master
stacks. At fs and -40 C the falling edge of ``pulse`` has a plateau near
1.7 V for about 0.2 us, which wrote the master again while the slave was
open and cancelled the toggle (seen in a rerun of that condition's deck,
whose waveforms were not kept). The squaring inverter ``i2`` removed that.

The delay of ``pd`` must also stay well inside the discharge pulse, or
``pd`` never rises, the slave is never written and ``clk`` stops. With the
delay's pull-down at W/L = 1/1 um in both cells, mismatch did that in 9 of
the 40 samples of the sign-off run on commit c653682. The toggle's pull-down
is now 4/2 um, twice the current of the latch's 2/2 um with eight and four
times the area of the earlier devices.

3. Frequency
============

The figures below come from the sign-off run, ``signoff run
signoff/osc.toml`` as CI runs it on a clean clone of commit efc3abb on
two cores (section 7.1), which simulates the schematic of ``osc`` for every
row of the specification. The
frequency at TT, 27 C and 3.3 V is 30.50 kHz, against the 30.5 kHz target of
the design file, the centre that keeps the passive corners inside the corner
row (design review DR-7).

R_t and the timing capacitor are set by ``thimo size``. R_t is V_th / I_t =
0.6 V / 80 nA = 7.5 Mohm over the 50 drawn segments, computed from the
kit's resistor model rather than from drawn squares (DR-8). A 0.35 um
segment has an effective width of 0.32615 um and a body L + 0.247 um long at
325 ohm/sq with 0.514e-3 /K from 30 C, and its head adds 345.83 ohm um /
(0.32615 + 0.1558) um = 717.6 ohm. A segment of 149.8 um then gives
324.50 ohm x 460.06 squares + 717.6 ohm = 150.00 kohm at 27 C, and fifty
give 7.500 Mohm. The size tests hold this against the same sum by hand.

For C, ``thimo size`` runs the whole oscillator at TT, 27 C and 3.3 V from
a 10 us supply ramp for 300 us, with a meter on the charge current, and
reads the ramp period, V_th, the slope between 0.1 and 0.4 V and I_c. The
ramp capacitance is I_c over the slope and the dead time is the period less
V_th over the slope. The MIM side then follows from the target period, and
the run is repeated on the new sizes until a pass changes none (DR-8 and
the fixed point of m11). On the written sizes its last pass read a ramp
period of 16.40 us, V_th 600.3 mV, 40.41 mV/us and I_c 20.03 nA, so a dead
time of 1.541 us and a ramp capacitance of 495.5 fF, of which the MIM
capacitor of 15.52 x 15.52 um is 491.0 fF. The input pair is much smaller
than in the plan (comparator datasheet), so the ramp node adds only about
4.5 fF to the MIM capacitor at the slope's voltages. After the comparator's
output stage changed (commit 44b2862), ``make size`` on a clean clone of
commit 1603a79, outside CI, read a dead time of
1.513 us and a MIM capacitor of 492 fF, and wrote a side of 15.53 um, the
committed size from then on; the figures of this section and of section 8
are those of the 15.52 um side.

The frequency equation is compared with the sign-off run at TT in the table
below. The hand column takes the unit current of 10.01 nA from the bias
reference datasheet, C as the MIM capacitor alone (2 fF/um2 x (15.52 +
0.15 um)^2 = 491.1 fF, so 4 R_t C = 14.73 us), and the dead time as the
comparator's trip delay at V_th = 0.6 V (0.796 us, comparator datasheet)
plus the simulated pulse of 0.382 us.

.. list-table:: Frequency equation at TT, 27 C, 3.3 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Hand
     - Sign-off run
     - Gap
   * - V_th = 8 I_u R_t (mV)
     - 600.3
     - 600.5
     - +0.0 %
   * - ramp slope I_c / C_ramp (mV/us)
     - 40.75
     - 40.46 (0.1 to 0.4 V)
     - -0.7 %
   * - dead time (us)
     - 1.18
     - 1.55
     - +32 %
   * - f_clk (kHz)
     - 31.42
     - 30.50
     - -2.9 %

The simulated dead time is the half period less V_th over the slope
measured between 0.1 and 0.4 V. It also holds whatever makes the ramp
non-linear above 0.4 V, such as the input pair's gate capacitance as the
pair switches, so it reads higher than the delays that it is made of, and
the split between the slope and the dead time is not exact. Their sum, the
frequency, is within 2.9 % of the hand equation.

4. Specification on the schematic
=================================

The schematic meets every row of the specification at every corner and
temperature, and the stretch rows for start-up and duty cycle too.

4.1 Benches
-----------

The ``tran`` bench starts the oscillator from a 10 us and from a 1 ms
supply ramp in every corner run. A Monte Carlo sample (``MC_MM_SWITCH`` = 1)
starts it from the 10 us ramp only, and every figure of a sample, the
frequency of the ``frequency_mismatch`` row among them, comes from that
start. No sample of the sign-off run therefore starts the reset latch and
the toggle on the slow ramp under mismatch, which is the start that once
showed a latch resting at mid-supply and, before the toggle's delay was
widened, a stopped ``clk`` (design review n1 and n6). That gap stands in
``signoff/pending``, in the rows of the bias reference, the reset latch
and the toggle (``thimo:cell:CELL``), until the bias
reference, the reset latch and the toggle each hold a 40-sample start on
the 1 ms ramp in rows of their own. The bench with both starts ran over 200
samples outside CI (section 6.3).

Each start runs at most 420 us after the 10 us ramp and 290 us after the
1 ms ramp. These lengths hold six rising edges of ``clk`` for a design at
20.8 kHz, the lower limit of the corner row, that starts as late as the
slowest start of the sign-off run of commit 81cf35b scaled to that
frequency (119.0 us at 29.85 kHz becomes 171 us, and 26 us after the 1 ms
ramp becomes 39 us). A start is paused every 20 us from 100 us after its
ramp, and it ends at the first pause that finds six edges whose last four
periods lie within 0.05 % of their mean, or within 0.2 % in a sample. A
start that does not settle runs its full length. The pause tolerance of a
corner run is a quarter of the 0.2 % that defines the start-up time,
because the period still drifts by about that much over the last periods of
a start. A sample holds no row on its start-up time.

The ``line`` bench holds the first supply level for 260 us and each later
one for 100 us, and measures one clk period (two ramp cycles) at the end of
each level, in which ``clk`` must rise and fall exactly once. Its window of
75 us holds that period at 20.8 kHz whatever its phase.

Both benches run ngspice with Gear integration at a Newton tolerance
(reltol) of 1e-4 and with the KLU matrix solver, ``tran`` at a maximum step
of 50 ns and ``line`` at 30 ns. At the default tolerance ngspice at times
accepted a step in which both latches of the toggle had settled in their
other state as ``pd`` fell, a state that no device can drive there, which
showed as a missed or doubled toggle at fs and in some Monte Carlo samples
(design review n4). ``tran`` refuses a start whose last four periods are not
within 1 % of each other, so such a flip voids its run rather than moving a
figure. ``line`` measures ``pulse``, which the flip does not reach, so at 50
ns and its new levels it printed a flip at fs, 27 C, 3.6 V only as 4 % more
current in that level (0.314 against 0.302 uA). It now checks ``clk`` in
each measured period, and at 30 ns the same deck read 0.302 uA in that
level, the current of a level without the flip.

The changes were measured against the benches of commit c2cd53c before
they were taken, on the figures of the rows at tt, 27 C, at fs, 85 C and in
two Monte Carlo samples at TT. A change is taken only if it moves no printed
figure by more than a tenth of that figure's margin to its row. The results
are given in the table below (scratch runs of ``signoff sim`` on copies of
the tree, 4 to 8 runs side by side).

.. list-table:: Changes of the benches against a tenth of each margin
   :header-rows: 1
   :widths: 28 18 54

   * - Change
     - Taken
     - Largest move, against a tenth of the margin
   * - ``tran`` run lengths 420 and 290 us (from 280 and 215 us)
     - yes
     - start-up +0.01 us against 38.5 us, frequency 0.003 % at tt, 27 C
   * - ``tran`` samples from the 10 us ramp only
     - yes
     - none in the two samples' frequencies (30.708 and 30.631 kHz),
       against 0.56 %
   * - ``tran`` pauses, end at 0.05 % over four periods
     - yes
     - start-up -32.9 us at fs, 27 C (115.8 to 82.9 us, the 83 us of the
       sign-off run of 81cf35b) against 38.5 us, frequency 0.01 %
   * - ``tran`` maximum step 100 ns
     - no
     - a doubled toggle in the 1 ms start at tt, 27 C (start-up after it
       3.0 to 99.7 us), and the start-up at fs, 85 C moved by 101.6 us
   * - ``tran`` maximum step 200 ns
     - no
     - no figures in the four runs at tt and fs, 27 and 85 C, and a doubled
       toggle in the one read (tt, 27 C)
   * - ``line`` one clk period after 100 us levels (from two after 150 us)
     - yes
     - line sensitivity -0.023 %/V against 0.285 %/V, current +0.2 nA
   * - ``line`` maximum step 30 ns (from 50 ns)
     - yes
     - the flip at fs, 27 C, 3.6 V is gone, and the frequency of each
       level moves by at most 0.01 %
   * - KLU in place of the default matrix solver, both benches
     - yes
     - start-up -16.2 us at tt, 27 C (115.2 to 99.0 us) against 38.5 us,
       frequency 0.001 %, and 17 % less run time (one pair of runs side
       by side)
   * - samples end at 0.2 % over four periods (from 0.05 %)
     - yes
     - sample frequency +0.02 to +0.05 % in three samples against 0.56 %

A scratch study of the line bench's levels held for 300 us at tt, 27 C,
fs, 27 C and 85 C, and ss, -40 C gave every level within 0.06 % of its
final frequency and 0.2 % of its final current 100 us after its supply
step.

4.2 Rows
--------

The figures of every row are given in the table below, from the sign-off
run. The corners are the five of the locked limits file at 3.3 V, with
resistor and capacitor models typical. The three tables of this section
are typed out from the run's folder by ``doc/spec_tables.py``.

.. list-table:: Rows on the schematic
   :header-rows: 1
   :widths: 8 12 12 10 14 14 12 12

   * - Corner
     - Temperature (C)
     - Frequency (kHz)
     - Current (uA)
     - Highest current, 2.7 to 3.6 V (uA)
     - Line sensitivity (%/V)
     - Start-up (us)
     - Duty cycle (%)
   * - tt
     - -40
     - 30.94
     - 0.240
     - 0.252
     - 1.08
     - 96
     - 50.25
   * - tt
     - 27
     - 30.50
     - 0.295
     - 0.307
     - 1.13
     - 99
     - 50.28
   * - tt
     - 85
     - 29.60
     - 0.331
     - 0.344
     - 1.12
     - 103
     - 50.30
   * - ss
     - -40
     - 31.77
     - 0.242
     - 0.252
     - 1.52
     - 94
     - 50.68
   * - ss
     - 27
     - 31.36
     - 0.299
     - 0.310
     - 1.51
     - 113
     - 50.60
   * - ss
     - 85
     - 30.48
     - 0.336
     - 0.348
     - 1.45
     - 101
     - 50.57
   * - ff
     - -40
     - 30.08
     - 0.242
     - 0.255
     - 0.70
     - 98
     - 50.07
   * - ff
     - 27
     - 29.62
     - 0.294
     - 0.308
     - 0.84
     - 101
     - 50.11
   * - ff
     - 85
     - 28.70
     - 0.331
     - 0.345
     - 0.84
     - 105
     - 50.15
   * - sf
     - -40
     - 31.15
     - 0.236
     - 0.245
     - 0.45
     - 111
     - 49.90
   * - sf
     - 27
     - 30.78
     - 0.289
     - 0.300
     - 0.56
     - 115
     - 49.97
   * - sf
     - 85
     - 29.85
     - 0.330
     - 0.342
     - 0.64
     - 119
     - 50.01
   * - fs
     - -40
     - 30.93
     - 0.236
     - 0.245
     - 1.09
     - 95
     - 51.69
   * - fs
     - 27
     - 30.34
     - 0.290
     - 0.302
     - 1.28
     - 83
     - 51.23
   * - fs
     - 85
     - 29.45
     - 0.325
     - 0.338
     - 1.36
     - 103
     - 51.04

The limits are 28.8 to 35.2 kHz at TT and 20.8 to 43.2 kHz elsewhere, at
most 1 uA, at most 4 %/V, at most 500 us of start-up and 45 to 55 % of duty
cycle. Over the 15 conditions with figures the frequency spans 28.70
kHz (ff, 85 C) to 31.77 kHz (ss, -40 C).
The start-up time is the later of the two starts, counted from the end of
the ramp to the first clk period from which every later one lies within
0.2 % of the mean of the last four. It is longest at sf, 85 C (119.0 us).

The inner figures of the ``tran`` bench are given in the table below. The
lowest ramp voltage is the one furthest from 0 V over the eight ramp
cycles of the last four clk periods. Its worst is -3.95 mV (sf, -40 C),
negative from the charge that the switch injects as it turns off, so the
reset does not leave charge on C. The start-up takes 82.7 to 119.0 us after
the 10 us ramp and 0.07 to 29.0 us after the 1 ms ramp.

.. list-table:: Inner figures of the tran bench
   :header-rows: 1
   :widths: 8 10 9 10 9 9 10 12 12

   * - Corner
     - Temperature (C)
     - V_th (mV)
     - Ramp slope (mV/us)
     - Dead time (us)
     - Pulse (us)
     - Lowest ramp (mV)
     - Start, 10 us ramp (us)
     - Start, 1 ms ramp (us)
   * - tt
     - -40
     - 483
     - 33.48
     - 1.73
     - 0.384
     - -1.81
     - 96
     - 26
   * - tt
     - 27
     - 600
     - 40.46
     - 1.55
     - 0.383
     - -1.61
     - 99
     - 3
   * - tt
     - 85
     - 680
     - 44.25
     - 1.51
     - 0.392
     - -1.47
     - 103
     - 20
   * - ss
     - -40
     - 481
     - 34.48
     - 1.78
     - 0.418
     - -0.98
     - 94
     - 23
   * - ss
     - 27
     - 599
     - 41.71
     - 1.58
     - 0.404
     - -0.90
     - 113
     - 0
   * - ss
     - 85
     - 679
     - 45.70
     - 1.54
     - 0.408
     - -0.95
     - 101
     - 25
   * - ff
     - -40
     - 485
     - 32.49
     - 1.70
     - 0.336
     - -2.77
     - 98
     - 13
   * - ff
     - 27
     - 602
     - 39.17
     - 1.51
     - 0.347
     - -2.41
     - 101
     - 22
   * - ff
     - 85
     - 681
     - 42.75
     - 1.49
     - 0.363
     - -2.14
     - 105
     - 29
   * - sf
     - -40
     - 482
     - 33.41
     - 1.63
     - 0.293
     - -3.95
     - 111
     - 14
   * - sf
     - 27
     - 599
     - 40.37
     - 1.40
     - 0.298
     - -3.33
     - 115
     - 3
   * - sf
     - 85
     - 679
     - 44.02
     - 1.32
     - 0.312
     - -2.93
     - 119
     - 20
   * - fs
     - -40
     - 484
     - 33.48
     - 1.70
     - 0.257
     - -1.09
     - 95
     - 8
   * - fs
     - 27
     - 602
     - 40.11
     - 1.48
     - 0.253
     - -1.08
     - 83
     - 7
   * - fs
     - 85
     - 682
     - 43.63
     - 1.35
     - 0.262
     - -1.05
     - 103
     - 25

The frequency at each supply level of the ``line`` bench is given in the
table below.

.. list-table:: Frequency over supply
   :header-rows: 1
   :widths: 10 14 14 14 14 14

   * - Corner
     - Temperature (C)
     - 2.7 V (kHz)
     - 3.0 V (kHz)
     - 3.3 V (kHz)
     - 3.6 V (kHz)
   * - tt
     - -40
     - 31.147
     - 31.065
     - 30.948
     - 30.846
   * - tt
     - 27
     - 30.708
     - 30.615
     - 30.510
     - 30.398
   * - tt
     - 85
     - 29.808
     - 29.718
     - 29.617
     - 29.509
   * - ss
     - -40
     - 32.066
     - 31.930
     - 31.777
     - 31.631
   * - ss
     - 27
     - 31.643
     - 31.509
     - 31.365
     - 31.219
   * - ss
     - 85
     - 30.748
     - 30.622
     - 30.489
     - 30.351
   * - ff
     - -40
     - 30.220
     - 30.160
     - 30.094
     - 30.029
   * - ff
     - 27
     - 29.777
     - 29.713
     - 29.628
     - 29.552
   * - ff
     - 85
     - 28.852
     - 28.782
     - 28.706
     - 28.634
   * - sf
     - -40
     - 31.242
     - 31.208
     - 31.151
     - 31.115
   * - sf
     - 27
     - 30.887
     - 30.832
     - 30.782
     - 30.733
   * - sf
     - 85
     - 29.966
     - 29.919
     - 29.853
     - 29.794
   * - fs
     - -40
     - 31.101
     - 31.036
     - 30.936
     - 30.798
   * - fs
     - 27
     - 30.562
     - 30.481
     - 30.356
     - 30.212
   * - fs
     - 85
     - 29.688
     - 29.595
     - 29.462
     - 29.328

The line sensitivity is at most 1.52 %/V (ss, -40 C), within the 4 %/V
row. It is above the 0.2 to 0.45 %/V of the feasibility study of DR-18,
which had ideal bias currents.

5. Budgets
==========

The supply current at TT, 27 C and 3.3 V is 0.295 uA against the 375 nA
budget and the 1 uA row. The oscillator has one supply, so the split in the
table below takes the bias reference and the comparator from their own
benches, the mirror outputs from the unit current, and the load as C V f.
The rest is the starved logic with its crowbar current.

.. list-table:: Supply current at TT, 27 C, 3.3 V
   :header-rows: 1
   :widths: 40 18 18 24

   * - Part
     - Budget (nA)
     - Now (nA)
     - Source
   * - bias reference and start-up
     - 85
     - 78.9
     - bias reference datasheet, run A
   * - I_t and I_c
     - 100
     - 100.1
     - 10 units of 10.01 nA
   * - comparator
     - 110
     - 78.9
     - comparator datasheet, run B
   * - load, 100 fF x 3.3 V x f_clk
     - 10
     - 10.1
     - by hand
   * - starved logic and crowbar
     - 70
     - 27
     - remainder
   * - total
     - 375
     - 295
     - sign-off run

The highest current is 0.336 uA (ss, 85 C) over the corners and
temperatures at 3.3 V, and 0.348 uA (ss, 85 C) over 2.7 to 3.6 V.

The frequency mismatch is shared as in the table below. The charge mirror
and comparator terms are their 40-sample figures from the cell benches,
referred to frequency by the charge time over the ramp period (14.85 us
of 16.40 us at TT, a factor of 0.906). The passives' terms are by hand
from the kit's mismatch coefficients, and the dead time's mismatch is not
split out.

.. list-table:: Mismatch share of sigma(f)/f at TT
   :header-rows: 1
   :widths: 40 15 15 30

   * - Contributor
     - Budget (%)
     - Now (%)
     - Source
   * - charge mirror ratio
     - 1.2
     - 0.96
     - 1.062 % ratio sigma after extraction (run S)
   * - comparator offset
     - 1.0
     - 0.84
     - 5.58 mV (comparator datasheet, run C) over V_th
   * - R_t and C
     - 0.1
     - below 0.05
     - MIM 0.47 % um / 15.67 um; R_t of 50 segments
   * - sum of squares
     - 1.56
     - 1.28
     - by hand

6. Mismatch
===========

6.1 Frequency mismatch
----------------------

The sign-off run gives sigma(f)/f = 1.21 % over the 40 of its 40
samples at TT that print a frequency (mean 30.473 kHz), against the 2 % row
and the 1.6 % target. Each sample starts from the 10 us ramp only (section
4.1). ``thimo size`` predicts 1.184 % from the fitted coefficients and the
sizes it wrote, referred to frequency by the charge-time fraction of its
last ramp run, and the cell figures of the table above add up to 1.28 %.
The comparator's 40-sample offset is 15 % above the 4.84 mV that ``size``
predicts. The prediction leaves out the second stage and the spread of the
trip delay, which the Monte Carlo holds.

6.2 Halved charge mirror
------------------------

Whether the ``frequency_mismatch`` row would catch the planted fault that
halves the charge mirror (8 and 2 units to 4 and 1) was checked on the
sized schematic with a Monte Carlo of each design at TT, with ``signoff sim
signoff/osc.toml tran --schematic --samples 200 --corner tt`` on two copies
of the tree of commit b9343e1. The halved design ran on a copy whose
``layout/placement.yaml`` has 4 and 1 units in one row and whose charge
mirror schematic was typed out again by ``make_charge_mirror.py``; its
comparator, R_t and C are those of the design. In both copies the ``tran``
bench starts the oscillator twice from the 10 us ramp, in place of the
second start from the 1 ms ramp, which leaves the 1 ms ramp out of every
sample and cuts the run time about three times. The frequency is that of
the last four periods of the second start, as in the sign-off bench.
``signoff`` voided every run of the halved design, because the bench then
read the ramp slope between fixed levels of 0.1 and 0.4 V, and a ramp that
tops out near 0.3 V never reaches 0.4 V. Each run had printed its frequency
before that measure, so the halved design's figures are read from those
lines of the run logs. The bench now reads the slope at a sixth and two
thirds of V_th (design review n7). The results are given in the table
below.

.. list-table:: Study of the halved charge mirror at TT, 27 C, 3.3 V
   :header-rows: 1
   :widths: 22 14 14 18 32

   * - Design
     - Samples with a figure
     - sigma(f)/f (%)
     - P(40-sample estimate over 2 %)
     - sigma/mean of each whole group of 40 samples (%)
   * - charge mirror 8 and 2 units
     - 200 of 200
     - 1.26
     - 0.00
     - 1.21, 1.35, 0.91, 1.38, 1.40
   * - charge mirror 4 and 1 units
     - 200 of 200
     - 2.04
     - 0.57
     - 2.15, 2.00, 1.77, 1.93, 2.33

The probability is that of a 40-sample estimate of sigma, whose standard
error is sigma/sqrt(78), landing above 2 % when the true value is the
figure of the whole run. The halved design reads 2.04 %, so a 40-sample
estimate puts it over 2 % with a probability of only 0.57, and the clean
design passes with a probability of 1.00.

The fault is planted as ``halved_charge_mirror``, a patch that halves the
units in ``layout/placement.yaml`` and types the charge mirror schematic out
again, with ``fails = "spec:frequency_mismatch/schematic"``. At the fixed
seeds of ``signoff`` (samples 1 to 40) the sign-off run reads 2.16 % for
the halved design against 1.21 % for the design, so the fault is caught.
The first group of 40 samples of the study above read 2.15 %, the same
seeds with the bench of that time. The catch rests on those seeds, which
were not chosen to catch it, and on a design that was not weakened, and a
draw of other seeds would catch it with the probability of 0.57 above.

Since the bias reference is laid out, its schematic holds four dummy stacks
more (bias reference datasheet, section 1). They are parsed before every
later device of ``osc``, so every later device draws other mismatch values
at the same seeds. In run E of the bias reference datasheet the design reads
1.186 % and the halved design 1.630 %, so the fault is no longer caught. It
stands in ``signoff/pending`` (``osc:faults:halved_charge_mirror``) with
those figures. The seeds and the design are left as they are.


6.3 Both starts under mismatch
------------------------------

The ``tran`` bench with both starts ran over 200 samples at TT, 27 C and 3.3
V outside CI, with ``signoff sim signoff/osc.toml tran --schematic --samples
200 --corner tt --at starts=2`` on a copy of the tree of commit 5dfcc4e,
whose benches are those of this release (76 min on seven cores). Every one
of the 200 samples started from both ramps and printed its figures, so no
sample left the reset latch at mid-supply or stopped ``clk`` on either ramp.
The figures are given in the table below. The frequency is that of the 1 ms
start, and its groups of 40 samples read 1.21, 1.35, 0.91, 1.39 and 1.40 %,
within 0.01 % of those of the study of section 6.2, which started twice from
the 10 us ramp.

.. list-table:: Tran with both starts, 200 samples at TT, 27 C, 3.3 V
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Least
     - Greatest
   * - start-up after the 10 us ramp (us)
     - 79.8
     - 101.9
   * - start-up after the 1 ms ramp (us)
     - 0.06
     - 32.9
   * - lowest ramp voltage (mV)
     - -1.85
     - -1.39
   * - duty cycle (%)
     - 50.19
     - 50.38
   * - supply current (uA)
     - 0.286
     - 0.304

Over the 200 samples sigma(f)/f is 1.258 % about a mean of 30.483 kHz.

7. Verification
===============

7.1 CI time
-----------

CI runs ``.ci/run``, which calls ``make test``. The time of one run on a
clean clone of commit efc3abb with an empty HOME, pinned to two cores
with ``taskset`` on an otherwise idle machine, is split in the table below.
pytest and ``signoff run`` run side by side under ``make -j2``, so their
times overlap.

.. list-table:: Two-core time of .ci/run
   :header-rows: 1
   :widths: 70 30

   * - Step
     - Time (min)
   * - package install, netlists and layout (done 8 s after the start)
     - 0.1
   * - both fits (``make fit``), beside the sign-off
     - 0.7
   * - pytest (598 passed, 8 listed misses), beside the sign-off
     - 12.5
   * - ``signoff run`` from 50 s after the start: lock, drc, lvs, pex,
       rebuilt
     - 0.3
   * - ``signoff run``: spec
     - 38.5
   * - ``signoff run``: faults
     - 16.8
   * - whole run (rc 0)
     - 56.1

The whole run took 56.1 min, against the target of 45 min and the 60 min
that CI may take, so the target is missed by 11 min. A run of commit
117db01 in the same way, with the benches before KLU and the sample
tolerance and with pytest ahead of the sign-off, took 66.6 min, and a clean
clone of commit 8b36ae6 took 52.8 min on two cores while the other six ran
other work, before the halved charge mirror was planted. The ``halved_charge_mirror``
fault alone takes 16.7 min, since its 40 samples run beside the
``inverted_log_term`` fault, whose Monte Carlo decks share the two cores.
The locked pending list takes no new row for the gap to the target, so it
is written here and not in ``signoff/pending``.

Run L, a clean clone of commit 87308e9 with the two passive cells laid out,
their rows and the ``shrunk_timing_cap`` fault, ran in the same way and
took 38.0 min (rc 0). pytest took 463.9 s (687 passed, 8 listed misses)
beside the sign-off, whose drc took 144.5 s, spec 1576.5 s and faults
667.4 s. Its runs of the unchanged benches were about a third shorter than
in the run of efc3abb (``tran`` corner runs 101.5 against 149.0 s, samples
19.2 against 28.7 s, ``line`` 49.1 against 70.7 s), so the host that ran
it was faster, or the earlier run shared its two cores, and the two totals
cannot be compared. What this part adds was timed in run L itself: 16
``passives`` runs of 0.2 s, and one ``tran`` run of 93.9 s for the shrunk
capacitor, which runs beside the halved mirror's samples.

With the comparator laid out and its substrate-ring fault planted (commit
ab663b8), the same kind of run took 40.5 min (rc 0), while other clones ran
on the other six cores. pytest took 618.5 s beside the sign-off, whose
drc, lvs and pex took 8 s each, spec 1645.0 s and faults 750.6 s.

With the comparator's output stage changed and its own rows on the
``comparator_rows`` bench (commit 62915fa), a clean clone pinned to two
cores on an otherwise idle machine took 39.3 min (2360 s, rc 0). pytest
took 695.7 s (755 passed, 8 listed misses) beside the sign-off, whose drc
took 13 s, lvs and pex 88 s each, spec 1637 s and faults 681 s. The
comparator's rows added 16 runs of the rows bench, 69.3 s in all (0.6 min
of the two cores); the ``tran`` runs took 2490.7 s and the ``line`` runs
688.7 s. An earlier run of commit 1603a79 on two cores, while clones and
scratch runs loaded the other six, took 59.9 min with the same work, its
``tran`` runs taking 4554 s, so the two-core time depends on the load of
the rest of the host.

With the bias reference laid out, its rows and its fault (commit 31a564c), a
clean clone pinned to two cores took 60.6 min (3637 s, rc 0), while a clean
clone of the commit before it (0bb9bda) ran at the same time on two other
cores of the same host and took 54.0 min (3242 s, rc 0). pytest took 1239.6
against 956.9 s beside the sign-off, whose spec took 2626 against 2274 s and
faults 946 against 894 s. Of the 6.6 min between them, the 96 runs of the
bias rows take 159 s, and the ``tran`` and ``line`` runs are 12 % and 15 %
longer (3939 against 3520 s and 1018 against 889 s of runs). The dummy
stacks of the reference's stack array cause most of that: one ``line`` run
at tt, 27 C took 57 s with them, 44 s without them and 46 s with their gates
on ``vdd`` in place of ``bp`` (single runs of the sign-off's deck on one
idle core), with the same figures. Neither clone ran on an idle host. A
clean clone of commit 3ba1c7e (the same tree with these documents) pinned
to two cores of the otherwise idle host took 54.7 min (3282 s, rc 0):
pytest 982.0 s beside the sign-off, whose spec took 2252 s and faults
976 s, with 3333 s of ``tran`` runs, 923 s of ``line`` runs and 132 s of
``bias`` runs. This host ran a ``tran`` sample in 27 to 31 s where the run
of commit 62915fa took about 19 s, so the margin to 60 min depends on the
host and is about 5 min on this one (design review n24).

7.2 Simulations of the sign-off run
-----------------------------------

The simulations that ``signoff run`` makes are listed in the table below,
from the run folders of the same run. The time of a run is that of its
ngspice process, two of which run at once.

.. list-table:: Simulations of the sign-off run of commit efc3abb
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Bench
     - Runs
     - Mean run (s)
     - Sum of runs (s)
     - Share of two cores (min)
   * - ``tran``, corner runs with both starts
     - 16
     - 149.0
     - 2384
     - 19.9
   * - ``tran``, Monte Carlo samples from the 10 us ramp
     - 40
     - 28.7
     - 1146
     - 9.6
   * - ``line``
     - 15
     - 70.7
     - 1061
     - 8.8
   * - ``mirror`` on the extracted charge mirror
     - 55
     - 0.3
     - 15
     - 0.1
   * - ``tran`` samples of the halved charge mirror (faults)
     - 40
     - 49.5
     - 1979
     - 16.5

The corner runs of ``tran`` shared the two cores with pytest for their
first 12.5 min, which lengthens their mean. Without it, and before KLU,
they took 122.6 s (the run of commit 117db01). The run lengths sized for
20.8 kHz raise the longest corner run from 1505 to 1720 us of simulated
time, but in this run no start ran its full length: the 10 us starts ended
240 to 280 us after their ramp, the 1 ms starts 160 to 220 us after it, and
the samples 220 to 240 us after it, so a corner run simulated about
1470 us and a sample about 240 us, where both simulated 1505 us before.

7.3 Layout phase
----------------

The cells that are still to be laid out add their own rows, and the rows
of the specification move from the schematic of ``osc`` to its extracted
netlist, which replaces the schematic items rather than adding to them. The
table below estimates what each adds to the two-core time, from the run
times above and from single runs of the cell benches at TT.

.. list-table:: Estimated additions of the layout phase
   :header-rows: 1
   :widths: 52 26 22

   * - Addition
     - Runs
     - Two-core time (min)
   * - passive cells' rows on the ``passives`` bench (run L)
     - 16 at 0.2 s
     - below 0.1
   * - comparator rows (15 conditions of the rows bench, commit 62915fa;
       the 40-sample offset row is not written yet)
     - 16 at 4.3 s
     - 0.6
   * - bias reference rows (15 conditions, two 40-sample starts on the
       1 ms ramp; commit 31a564c, run of 60.6 min above)
     - 96 at 1.7 s
     - 1.3
   * - reset latch and toggle rows (15 conditions and a 40-sample start
       on the 1 ms ramp each)
     - 110 at about 5 s
     - 4.6
   * - rows of ``osc`` on the extracted netlist, in place of the
       schematic items
     - as now, 0 to 20 % slower a run
     - 0 to 7.7
   * - ``halved_charge_mirror`` on the extracted netlist
     - as now, 0 to 20 % slower a run
     - 0 to 3.3
   * - ``shrunk_timing_cap`` (``frequency_tt``, one corner run, run L)
     - 1 at 93.9 s
     - 0.8
   * - DRC, LVS and extraction of seven cells and ``osc``
     - 
     - 1 to 3
   * - sum
     - 
     - 12 to 26

The cell benches' times are single runs at TT, 27 C on the schematic (3 s
for ``bias`` and 8 s for ``comparator``, most of it the loading of the
model library), and the latch and toggle benches are not written yet.
With these additions CI would take 70 to 83 min on two cores at the run
times of the run of efc3abb, so the layout phase would need 10 to 23 min of
savings before its rows fit under 60 min. Run L already holds the passive
cells and the shrunk capacitor, and at its run times the rest adds 8 to
17 min, for 46 to 55 min in all.

8. Layout
=========

8.1 Floorplan
-------------

The oscillator is planned as one column 157 um wide. R_t lies across the
bottom and R_b above it, both on their sides, then the nMOS and pMOS
arrays of the bias reference, the charge mirror, and a top row with the
toggle, the reset latch, the timing capacitor and the comparator. The
timing capacitor sits above the ``ich`` output of the charge mirror, so
``ramp`` reaches the comparator and the discharge switch in the top row
without crossing another cell. ``top``, ``bp`` and ``bn`` run in a spine
at the right-hand side, shielded by ``vss`` tracks. The resistors end
86 um below the logic row, with the bias arrays between them.

The cell rectangles are given in the table below, with the origin at the
lower left of the column. The three drawn cells take their drawn outlines
(R_t and the charge mirror turned by 90 degrees), and the others the upper
end of their area budget.

.. list-table:: Floorplan of osc
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Cell
     - x (um)
     - y (um)
     - Width (um)
     - Height (um)
     - Outline
   * - ``threshold_resistor``
     - 0
     - 0
     - 156.3
     - 31.3
     - drawn
   * - ``bias_reference``
     - 0
     - 35.3
     - 142.6
     - 66.2
     - drawn
   * - ``charge_mirror``
     - 0
     - 106.3
     - 130.5
     - 23.2
     - drawn
   * - ``toggle``
     - 0
     - 133.5
     - 35.0
     - 42.0
     - budget
   * - ``reset_latch``
     - 39.0
     - 133.5
     - 25.0
     - 41.0
     - budget
   * - ``timing_cap``
     - 68.0
     - 133.5
     - 20.1
     - 18.1
     - drawn
   * - ``comparator``
     - 92.0
     - 133.5
     - 38.0
     - 41.0
     - budget
   * - spine of ``top``, ``bp`` and ``bn``
     - 151.0
     - 35.3
     - 6.0
     - 140.2
     - by hand

The column is 157 x 175.5 um (27,554 um^2). The 4 um gaps between the
rows hold the wiring between the cells. The bias reference was planned as
three rows (R_b, 137.8 x 12.0 um, and its nMOS and pMOS arrays at the upper
end of their budgets, 67.0 um tall with the gaps). Drawn, it is one cell of
142.55 x 66.24 um with its own spine at the right (bias reference
datasheet, section 6), so it keeps its place in the column. The comparator as drawn now
(51.12 x 78.89 um, comparator datasheet, section 6.1) does not fit its
place in the top row. With it the column would be about 213 um tall
(33,400 um^2), still under the 40,000 um^2 of the specification. Since
commit 44b2862 the comparator is 60.13 x 77.89 um (comparator datasheet,
section 6.4); the column's estimate was not redone for it.

The area of each cell is compared with its budget in the table below. The
drawn areas are the figures ``CELL.area_um2`` of the sign-off run (run L,
section 8.5), which measure the bounding box of the cell.

.. list-table:: Area budget against 40,000 um^2
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Budget (um^2)
     - Drawn (um^2)
     - Share of 40,000
   * - ``bias_reference``
     - 5,600 to 8,600
     - 9,442.5 (run E of the bias reference datasheet)
     - 23.6 %
   * - ``charge_mirror``
     - 3,026
     - 3,026.3
     - 7.6 %
   * - ``threshold_resistor``
     - 4,400 to 5,000
     - 4,886.3
     - 12.2 %
   * - ``timing_cap``
     - 250 to 400
     - 362.7
     - 0.9 %
   * - ``comparator``
     - 840 to 1,550
     - 4,033.3 (run L); 4,683.1 since commit 44b2862
     - 10.1 %
   * - ``reset_latch``
     - 500 to 1,020
     - not drawn
     - 1.3 to 2.6 %
   * - ``toggle``
     - 720 to 1,470
     - not drawn
     - 1.8 to 3.7 %
   * - wiring and spacing
     - 15 to 40 % of the cells
     - 
     - 
   * - ``osc``
     - 17,600 to 29,500
     - not drawn
     - 44 to 74 %

8.2 Threshold resistor and timing capacitor
-------------------------------------------

R_t is a serpentine of 50 ``res_high_po_0p35`` segments at a pitch of
0.56 um (0.35 um of poly and 0.21 um of space), with a dummy segment at
each end. Each segment has a body of L = 149.8 um under the poly resistor
marker and a head of 2.08 um at each end with one 0.19 x 2.0 um contact,
so that the extracted head is the 2.16 um that the kit asks for. The heads
of neighbouring segments are joined in li1, at the top and the bottom in
turn. Both dummies and the far end of the chain are tied in li1 to a p+
substrate ring on ``vss``, which is also the resistors' body terminal,
and ``top`` is brought up to met1 over the first head. The segment length
and count are read from ``build/netlists/threshold_resistor.spice``, and
``thimo layout`` refuses a netlist whose segments differ in length or do
not form one chain from ``top`` to ``vss``.

The timing capacitor is one ``cap_mim_m3_1`` unit (15.52 x 15.52 um in run L, 15.53 um a side now),
also read from its netlist. The met3 bottom plate reaches 2 um past the
capacitor on one side, where via2 and via take it down to met1 and to a
p+ substrate ring on ``vss``. The top plate is reached through a met4 pad
of 1 x 4 um at one edge, labelled ``ramp``. Magic counts met4 over the
capacitor as overlap capacitance to the met3 plate, although the top plate
screens it, and a met4 plate over the whole capacitor read 23.4 fF from
``ramp`` to ``vss`` where the pad reads 1.09 fF (extraction of both with the
sign-off's Magic script, outside CI).

Both cells pass drc (the kit's KLayout deck and Magic's full rules), lvs
and pex in run L. The extracted capacitance of their nodes to ``vss`` in
that run is given in the table below.

.. list-table:: Extracted wiring of the passive cells
   :header-rows: 1
   :widths: 24 24 52

   * - Node
     - To ``vss`` (fF)
     - Other
   * - ``ramp``
     - 1.09
     - none
   * - ``top``
     - 0.58
     - 0.39 fF to the heads of the second and later segments
   * - all nodes of R_t
     - 13.4
     - 28.6 fF of wiring in all, mostly between neighbouring heads

The ``passives`` bench forces I_t = 80 nA into ``top`` and I_c = 20 nA into
``ramp`` from ideal sources and prints V_th on ``top`` and the capacitance
I_c over the ramp slope between 0.1 and 0.5 V. Its rows and figures are
listed in the table below. The hand column uses the kit's model of a
segment (effective width 0.35 - 0.001 - 0.0672 x 0.34 = 0.32615 um, body
length L + 0.247 um at 325 ohm/sq with the TC from 30 C, head 345.83 ohm um
over the effective width + 0.1558 um) and of the MIM unit (2 fF/um^2 over
(W + 0.15 um) x (L + 0.15 um)).

.. list-table:: Passive cells at TT, 27 C
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Hand
     - Schematic
     - Extracted (run L)
     - Row
   * - V_th (V)
     - 0.60002
     - 0.60002
     - 0.60002
     - 0.594 to 0.606
   * - R_t (Mohm)
     - 7.5003
     - 7.5003
     - 7.5003
     - 
   * - C (fF)
     - 491.10
     - 491.1
     - 492.18
     - 486.2 to 496.0

The extracted capacitance is the MIM unit plus the 1.09 fF of the pad.
Over the corners and -40, 27 and 85 C, V_th spans 0.5640 V (ss, -40 C)
to 0.6417 V (ff, 85 C), both equal to the hand figure to the last digit.
The TC of ``res_high_po`` moves R_t by -2.8 % at -40 C and +3.3 % at 85 C
from 27 C, and the poly CD shift of ss and ff moves it by -3.3 % and
+3.5 %. The corner row holds V_th within 0.558 to 0.648 V, the span
widened by the 1 % of the TT row. The process corners of the kit keep the
MIM at its nominal area term and the MIM has no TC, so C reads 492.18 fF
at every corner and temperature.

LVS merges the 50 segments into one body of 7,490 um and compares its
length within 1 %. A layout with one segment left out (a scratch copy of
the layout generator, outside CI) failed lvs with 7,340.2 um against
7,490 um and read V_th 0.588 V, so a whole segment is caught twice. A
segment drawn up to about half its length short changes the total by less
than 1 % and passes both lvs and the TT row (design review n10).

8.3 Sensitive nodes
-------------------

The nodes below set how much wiring each may carry in the top cell. The
sensitivities are the plan's hand estimates at TT, and only ``ramp``,
``top`` and ``o1`` are extracted yet.

.. list-table:: Sensitive nodes
   :header-rows: 1
   :widths: 14 30 30 26

   * - Node
     - Sensitivity
     - Wiring it can take
     - Extracted now
   * - ``ramp``
     - 0.18 % of f per fF, and 6.7 mV per fF from a 3.3 V edge
     - about 35 um of shielded wire
     - 1.09 fF inside ``timing_cap``
   * - ``dn`` (reset latch)
     - 0.14 us of pulse per fF, about 0.8 % of f per fF
     - about 1 fF
     - not drawn
   * - ``en`` (toggle)
     - 70 ns per fF, and its delay must end inside the pulse
     - 2 to 3 fF stops ``clk``
     - not drawn
   * - ``o1`` (comparator)
     - 40 ns of trip delay per 4 fF, 0.24 % of f, and 40 ns per fF on the
       extracted comparator (comparator datasheet, section 6.3)
     - about 4 fF
     - 5.5 fF inside ``comparator``
   * - ``top``, ``bp``, ``bn``
     - DC, 1 to 7.5 Mohm, so coupling from logic is the risk
     - any length, shielded by ``vss``
     - 0.58 fF of ``top`` inside ``threshold_resistor``

8.4 Shrunk timing capacitor
---------------------------

The ``shrunk_timing_cap`` fault shrinks the MIM unit from 15.53 to 10.98 um (15.52 to 10.97 um in run L)
a side in the schematic, which halves its drawn area. ``thimo layout``
draws the capacitor from the rebuilt netlist, so the shrunk cell still
matches in LVS, and only the frequency shows the fault. The row it must
fail is ``frequency_tt``, whose extracted item waits for the layout of
``osc``, so the fault names the schematic item ``frequency_tt/schematic``
and builds with ``make -B netlists layout``.

In run L the fault was caught at 56.12 kHz against the 28.8 to 35.2 kHz of
the row, where the clean tree reads 30.50 kHz. By hand the shrunk MIM unit
is 2 fF/um^2 x (11.12 um)^2 = 247.3 fF, and with the 4.5 fF of the ramp
node, V_th of 0.601 V, I_c of 20.03 nA and a dead time of 1.344 us (the
``tran`` bench on the shrunk schematic at TT, a scratch run of commit
87308e9 outside CI) the ramp period is 8.90 us, so f_clk is 56.2 kHz.

8.5 Runs
--------

Run L is ``signoff run signoff/osc.toml`` as ``.ci/run`` runs it on a clean
clone of commit 87308e9, pinned to two cores (section 7.1). The
schematic figures come from ``signoff sim signoff/osc.toml passives
--schematic --at temp=-40,27,85`` on commit 87308e9.


9. Not run and open
===================

The items below are not run yet or stay open. Those that stand in
``signoff/pending`` name their row.

- The charge mirror, the bias reference, the threshold resistor, the timing
  capacitor and the comparator are laid out, but ``osc`` is not, so every
  row on the extracted netlist of ``osc`` stays pending (``osc:spec:ROW``),
  and the other cells' own rows come with their layouts
  (``thimo:cell:CELL``).
- Of the starved logic no Monte Carlo sample starts on the 1 ms ramp in CI
  (the rows ``thimo:cell:reset_latch`` and ``thimo:cell:toggle``, section
  4.1). The bias reference holds such starts in rows of its own, 40
  samples at tt, 27 C and at ss, -40 C (bias reference datasheet,
  section 7.2).
- The resistor and capacitor corners are not in the locked corners, and the
  crossings run of the architecture, section 5.5, which holds them against
  ss and ff, is not run (``thimo:crossings:osc``). One crossing was run to
  size the benches' lengths: ss, -40 C, 2.7 V with resistors and capacitors
  high gives 25.24 kHz with the run lengths of this release, where the bench
  of commit c2cd53c printed no figure (one run of each on a scratch copy of
  the sign-off configuration with that corner added).
- At fs, -40 C one of three Monte Carlo samples (seed 1) started with
  irregular clk periods (64 and 48 us against 32 us) and settled 287 us
  after the 10 us ramp, against 95 to 129 us for the other two samples and
  the corner run (a scratch run of ``tran`` of commit 88ea939 at tt, ss and fs with three
  samples at each). CI runs samples at TT only, so the start under mismatch
  at the other corners is held by no row, and a design at 20.8 kHz that
  started as late would not fit the run length.
- The jitter bench is not written (``thimo:stretch:period_jitter``).
- The ``shrunk_timing_cap`` and ``halved_charge_mirror`` faults are planted
  on the schematic items of the TT frequency row and of the mismatch row
  (sections 6.2 and 8.4), and both must be planted again on the extracted
  netlist once ``osc`` is laid out. The halved mirror's 4 and 1 units
  share no centroid in the two rows that the layout draws, and ``thimo
  layout`` refuses a single row, so that fault builds no layout.
- The line bench names its figures by the supply of the 3.3 V corners
  (``f_2v7_khz`` and so on). A corner at another supply would shift every
  level and keep the names.
- The ``mirror`` bench sets ``bp`` with a diode of the earlier 2.2 x 20 um
  unit, not of the sized unit.
