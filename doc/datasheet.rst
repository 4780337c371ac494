.. ------------------------------------------------------------------
.. datasheet.rst  oscillator datasheet on the schematic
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
     - pMOS bank of 3 x (2.2/20 um) units, 8 on ``ith``, 2 on ``ich``, common centroid with dummies (42 devices)
   * - ``threshold_resistor``
     - ``top vss``
     - R_t, 50 segments of ``res_high_po_0p35``, L = 150 um, 7.51 Mohm
   * - ``timing_cap``
     - ``ramp vss``
     - one ``cap_mim_m3_1`` of 15.42 x 15.42 um, top plate on ``ramp``
   * - ``comparator``
     - ``vdd vss inp inn bp bn out``
     - pMOS-input stage and a starved regenerative output stage (23 devices)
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
The pull-down starve (W/L = 20/0.5 um, several hundred nanoamperes) is made
a few times stronger than the pull-up starve (0.42/0.5 um, about 230 nA),
because a gate with equal starve currents has almost no gain while both of
its switches conduct. A latch of such gates then rests with both outputs
near mid-supply, which an early version of the reset latch did from
power-up in a scratch simulation.
With the unequal starves each gate switches where its nMOS switch turns on,
about 0.9 V, with full gain.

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
     - 1/0.5 / 20/0.5
     - master latch ``m``, ``mb``
   * -
     - ``y1``, ``y2``
     - 1/0.5 / 20/0.5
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
signoff/osc.toml`` as CI runs it on a clean clone of commit 8f10599, which
simulates the schematic of ``osc`` for every row of the specification. The
frequency at TT, 27 C and 3.3 V is 30.55 kHz, against the 30.5 kHz centre
that keeps the passive corners inside the corner row (design review DR-7).
The timing capacitor was sized to that centre on the schematic, with the
ramp-node capacitance and the dead time as simulated (DR-8).

R_t is computed from the kit's resistor model rather than from drawn
squares. A segment of 0.35 x 150 um has an effective width of 0.3262 um and
length of 150.247 um, so its body is 325 ohm x 460.6 squares = 149.69 kohm
at 30 C, or 149.47 kohm at 27 C with the model's first-order coefficient of
0.514e-3 /K. Its two heads add 345.83 ohm um / (0.3262 + 0.1558) um =
717.5 ohm. Fifty segments give 7.509 Mohm by hand, against 7.510 Mohm from
an operating point of one segment at 27 C in a scratch deck that is not
kept (+0.02 %). V_th in the table below, 8 I_u R_t in the sign-off run,
bears the same R_t out within 0.1 %.

The frequency equation is compared with the sign-off run at TT in the table
below. The hand column takes the unit current of 10.00 nA from the bias
reference datasheet, C as the MIM capacitor alone (2 fF/um2 x (15.42 +
0.15 um)^2 = 484.8 fF, so 4 R_t C = 14.56 us), and the dead time as the
comparator's trip delay at V_th = 0.6 V (0.857 us, comparator datasheet)
plus the simulated pulse of 0.380 us.

.. list-table:: Frequency equation at TT, 27 C, 3.3 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Hand
     - Sign-off run
     - Gap
   * - V_th = 8 I_u R_t (mV)
     - 600.7
     - 601.1
     - +0.1 %
   * - ramp slope I_c / C_ramp (mV/us)
     - 41.25
     - 40.97 (0.1 to 0.4 V)
     - -0.7 %
   * - dead time (us)
     - 1.24
     - 1.69
     - +37 %
   * - f_clk (kHz)
     - 31.65
     - 30.55
     - -3.5 %

The simulated dead time is the half period less V_th over the slope
measured between 0.1 and 0.4 V. It also holds whatever makes the ramp
non-linear above 0.4 V, such as the input pair's gate capacitance as the
pair switches, so it reads higher than the delays that it is made of. The
slope puts C_ramp within about 1 % of the MIM capacitor, which is less than
the input pair's gate capacitance alone by hand, so the split between the
slope and the dead time is not exact. Their sum, the frequency, is within
3.5 % of the hand equation.

4. Specification on the schematic
=================================

The schematic meets every binding row of the specification at every
corner and temperature where the ``tran`` bench prints its figures, and the
stretch rows for start-up and duty cycle there too. The ``tran`` bench
prints no figure at fs and 85 C: there ngspice settles both latches of the
toggle in their other state within one 50 ns step as ``pd`` falls, which
shows as a doubled toggle of ``clk``, and the bench refuses a start whose
last four periods are not within 1 % of each other. That condition stands
in ``signoff/pending`` under ``frequency_corners/schematic`` and
``supply_current/schematic``. It is taken for a simulator artefact, because
no node of the toggle's master has a path to move then, but no run at a
smaller step was made at that condition to show it.

The figures of every row are given in the table below, from the sign-off
run. The corners are the five of the locked limits file at 3.3 V, with
resistor and capacitor models typical. The ``line`` bench steps the supply
through 2.7, 3.0, 3.3 and 3.6 V in one run and measures two clk periods at
the end of each level. The tables were formatted from the run logs.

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
     - 31.16
     - 0.241
     - 0.252
     - 1.08
     - 96
     - 50.25
   * - tt
     - 27
     - 30.55
     - 0.296
     - 0.308
     - 1.21
     - 100
     - 50.27
   * - tt
     - 85
     - 29.49
     - 0.332
     - 0.344
     - 1.28
     - 105
     - 50.30
   * - ss
     - -40
     - 32.02
     - 0.243
     - 0.253
     - 1.57
     - 94
     - 50.69
   * - ss
     - 27
     - 31.43
     - 0.300
     - 0.311
     - 1.57
     - 114
     - 50.61
   * - ss
     - 85
     - 30.37
     - 0.337
     - 0.349
     - 1.63
     - 103
     - 50.56
   * - ff
     - -40
     - 30.29
     - 0.243
     - 0.256
     - 0.72
     - 98
     - 50.07
   * - ff
     - 27
     - 29.66
     - 0.295
     - 0.308
     - 0.93
     - 102
     - 50.12
   * - ff
     - 85
     - 28.59
     - 0.331
     - 0.345
     - 0.98
     - 125
     - 50.15
   * - sf
     - -40
     - 31.32
     - 0.237
     - 0.247
     - 0.46
     - 112
     - 49.91
   * - sf
     - 27
     - 30.90
     - 0.291
     - 0.302
     - 0.53
     - 116
     - 49.97
   * - sf
     - 85
     - 29.91
     - 0.332
     - 0.344
     - 0.65
     - 120
     - 50.01
   * - fs
     - -40
     - 31.04
     - 0.236
     - 0.247
     - 1.00
     - 112
     - 51.70
   * - fs
     - 27
     - 30.27
     - 0.291
     - 0.303
     - 1.48
     - 84
     - 51.23
   * - fs
     - 85
     - no figure
     - no figure
     - 0.339
     - 1.88
     - no figure
     - no figure

The limits are 28.8 to 35.2 kHz at TT and 20.8 to 43.2 kHz elsewhere, at
most 1 uA, at most 4 %/V, at most 500 us of start-up and 45 to 55 % of duty
cycle. Over the 14 conditions with figures the frequency spans 28.59
kHz (ff, 85 C) to 32.02 kHz (ss, -40 C).
The start-up time is the later of the two starts, counted from the end of
the ramp to the first clk period from which every later one lies within
0.2 % of the mean of the last four. It is longest at ff, 85 C (124.7 us).

The inner figures of the ``tran`` bench are given in the table below. The
lowest ramp voltage is the one furthest from 0 V over the eight ramp
cycles of the last four clk periods. Its worst is -3.96 mV (sf, -40 C),
negative from the charge that the switch injects as it turns off, so the
reset does not leave charge on C. The start-up takes 84.4 to
124.7 us after the 10 us ramp and 5.5 to 34.9 us after the
1 ms ramp.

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
     - 484
     - 33.89
     - 1.77
     - 0.382
     - -1.82
     - 96
     - 19
   * - tt
     - 27
     - 601
     - 40.97
     - 1.69
     - 0.380
     - -1.57
     - 100
     - 25
   * - tt
     - 85
     - 681
     - 44.49
     - 1.64
     - 0.391
     - -1.38
     - 105
     - 16
   * - ss
     - -40
     - 482
     - 34.89
     - 1.81
     - 0.417
     - -0.98
     - 94
     - 16
   * - ss
     - 27
     - 599
     - 42.22
     - 1.71
     - 0.404
     - -0.86
     - 114
     - 6
   * - ss
     - 85
     - 680
     - 45.90
     - 1.64
     - 0.407
     - -0.94
     - 103
     - 12
   * - ff
     - -40
     - 485
     - 32.88
     - 1.75
     - 0.334
     - -2.77
     - 98
     - 7
   * - ff
     - 27
     - 603
     - 39.71
     - 1.68
     - 0.345
     - -2.37
     - 102
     - 13
   * - ff
     - 85
     - 682
     - 43.00
     - 1.62
     - 0.363
     - -2.06
     - 125
     - 32
   * - sf
     - -40
     - 482
     - 33.81
     - 1.70
     - 0.292
     - -3.96
     - 112
     - 9
   * - sf
     - 27
     - 600
     - 40.94
     - 1.53
     - 0.298
     - -3.35
     - 116
     - 27
   * - sf
     - 85
     - 680
     - 44.68
     - 1.50
     - 0.311
     - -2.93
     - 120
     - 30
   * - fs
     - -40
     - 485
     - 33.83
     - 1.78
     - 0.257
     - -1.10
     - 112
     - 35
   * - fs
     - 27
     - 602
     - 39.96
     - 1.44
     - 0.255
     - -1.09
     - 84
     - 7
   * - fs
     - 85
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure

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
     - 31.368
     - 31.276
     - 31.165
     - 31.064
   * - tt
     - 27
     - 30.778
     - 30.670
     - 30.558
     - 30.445
   * - tt
     - 85
     - 29.725
     - 29.609
     - 29.493
     - 29.385
   * - ss
     - -40
     - 32.319
     - 32.178
     - 32.022
     - 31.867
   * - ss
     - 27
     - 31.726
     - 31.585
     - 31.431
     - 31.281
   * - ss
     - 85
     - 30.669
     - 30.520
     - 30.368
     - 30.222
   * - ff
     - -40
     - 30.417
     - 30.350
     - 30.289
     - 30.221
   * - ff
     - 27
     - 29.828
     - 29.747
     - 29.663
     - 29.581
   * - ff
     - 85
     - 28.766
     - 28.679
     - 28.593
     - 28.514
   * - sf
     - -40
     - 31.412
     - 31.348
     - 31.313
     - 31.283
   * - sf
     - 27
     - 31.010
     - 30.952
     - 30.902
     - 30.862
   * - sf
     - 85
     - 30.024
     - 29.970
     - 29.908
     - 29.849
   * - fs
     - -40
     - 31.185
     - 31.140
     - 31.045
     - 30.907
   * - fs
     - 27
     - 30.528
     - 30.391
     - 30.274
     - 30.125
   * - fs
     - 85
     - 29.609
     - 29.397
     - 29.264
     - 29.114

The line sensitivity is at most 1.88 %/V (fs, 85 C), within the 4 %/V
row. It is above the 0.2 to 0.45 %/V of the feasibility study of DR-18,
which had ideal bias currents.

5. Budgets
==========

The supply current at TT, 27 C and 3.3 V is 0.296 uA against the 375 nA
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
     - 100.0
     - 10 units of 10.00 nA
   * - comparator
     - 110
     - 78.8
     - comparator datasheet, run B
   * - load, 100 fF x 3.3 V x f_clk
     - 10
     - 10.1
     - by hand
   * - starved logic and crowbar
     - 70
     - 28
     - remainder
   * - total
     - 375
     - 296
     - sign-off run

The highest current is 0.337 uA (ss, 85 C) over the corners and
temperatures at 3.3 V, and 0.349 uA (ss, 85 C) over 2.7 to 3.6 V.

The frequency mismatch is shared as in the table below. The charge mirror
and comparator terms are their 40-sample figures from the cell benches,
referred to frequency by the charge time over the ramp period (14.67 us
of 16.37 us at TT, a factor of 0.897). The passives' terms are by hand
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
     - 1.03
     - 1.144 % ratio sigma (charge mirror datasheet)
   * - comparator offset
     - 1.0
     - 0.67
     - 4.50 mV (comparator datasheet, run C) over V_th
   * - R_t and C
     - 0.1
     - below 0.05
     - MIM 0.47 % um / 15.57 um; R_t of 50 segments
   * - sum of squares
     - 1.56
     - 1.23
     - by hand

6. Mismatch
===========

The sign-off run gives sigma(f)/f = 1.06 % over the 39 of its
40 samples at TT that print a frequency (mean 30.520 kHz), against
the 2 % row and the 1.6 % target, and near the 1.23 % that the shares above
add up to. Sample 37 prints none, because its 10 us start is still settling
in the first of the last four periods (33.05 us against 32.3 us, 1.7 % off
their mean) when the bench ends 280 us after the ramp. The row stands in
``signoff/pending`` under ``frequency_mismatch/schematic`` with that
figure. A longer run after the fast ramp would mend it, at the cost of CI
time.

Whether the ``frequency_mismatch`` row would catch the planted fault that
halves the charge mirror (8 and 2 units to 4 and 1) was checked on the
schematic with a Monte Carlo of each design at TT, with ``signoff sim
signoff/osc.toml tran --schematic --samples 200 --corner tt``. Both runs
were stopped before their 200 samples, at 119 and 140
samples, to end within the time of this issue. The halved
design ran on a copy whose ``layout/placement.yaml`` has 4 and 1 units in one
row and whose charge mirror schematic was typed out again by
``make_charge_mirror.py``. Both ran the ``tran`` bench of commit 74b3b1b,
whose only difference from the signed-off bench is a 60 ns step in place of
50 ns. The results are given in the table below.

.. list-table:: Study of the halved charge mirror at TT, 27 C, 3.3 V
   :header-rows: 1
   :widths: 22 14 14 18 32

   * - Design
     - Samples with a figure
     - sigma(f)/f (%)
     - P(40-sample estimate over 2 %)
     - sigma/mean of each whole group of 40 samples (%)
   * - charge mirror 8 and 2 units
     - 119 of 119
     - 1.05
     - 0.00
     - 1.07, 1.26
   * - charge mirror 4 and 1 units
     - 140 of 140
     - 1.68
     - 0.04
     - 1.84, 1.65, 1.42

The probability is that of a 40-sample estimate of sigma, whose standard
error is sigma/sqrt(78), landing above 2 % when the true value is the
figure of the whole run. The halved design reads 1.68 %, and a 40-sample estimate puts it over 2 % with a probability of only 0.04, so the row would not catch the fault reliably. The design is not weakened to change that, and the pending row of the fault says so. The clean design passes a 40-sample estimate with a probability of 1.00.

7. Not run and open
===================

The items below are not run yet or stay open, and each has its row in
``signoff/pending``.

- No cell but the charge mirror is laid out, so every row on the extracted
  netlist of ``osc`` stays pending, and the cells' own rows come with their
  layouts.
- The resistor and capacitor corners are not in the locked corners. The
  crossings run of the architecture, section 5.5, which holds them against
  ss and ff, is not run.
- The jitter bench is not written.
- The ``halved_charge_mirror`` and ``shrunk_timing_cap`` faults come with the
  layout.
- The ``tran`` bench prints no figure at fs and 85 C (section 4), so
  ``frequency_corners`` and ``supply_current`` are open there on the
  schematic, and none for sample 37 of the Monte Carlo (section 6), so
  ``frequency_mismatch`` is open on the schematic.
- The line bench names its figures by the supply of the 3.3 V corners
  (``f_2v7_khz`` and so on). A corner at another supply would shift every
  level and keep the names.
