.. ------------------------------------------------------------------
.. bias_reference.rst  bias reference datasheet and hand sizing
.. ------------------------------------------------------------------

===============
Bias reference
===============

1. Design
=========

The bias reference is a beta multiplier in weak inversion. Its nMOS pair has a
ratio of 1:8 and a source resistor R_b, and a pMOS mirror forces both branches
to carry the same current. The pMOS gate line ``bp`` biases the charge mirror,
the comparator tail and every starved pull-up of the oscillator. The nMOS gate
line ``bn`` biases every starved pull-down.

The pMOS mirror is built from the unit of the charge mirror, a series stack
of three ``pfet_g5v0d10v5`` devices of W = 2.17 um and L = 19.64 um, so a
stack is 58.92 um long. These sizes are written by
``thimo size designs/osc.yaml`` into the eight stacks of this schematic as
well as into the charge mirror. The design file holds the inversion level of
the bank at i_f = 5.6 instead of trading it for area, because ``bp`` also
biases the comparator tail and every starved gate. A stack has
W/L = 2.17/58.92 = 0.0368, against 0.0367 for the earlier hand-sized unit of
2.2 x 20 um. Each branch has four units, so a branch current of 40 nA puts
10 nA into every unit of the charge mirror that shares ``bp``. The nMOS bulks
are on ``vss``, because the 5 V nMOS has no isolated well in this design.

R_b is a string of 16 ``res_high_po`` segments of 0.35 um by 131.5 um, about
2.11 Mohm at 27 C. R_t of the oscillator is made of the same resistor, so the
ratio R_t/R_b does not move with the resistor corner, and the threshold
voltage I_t R_t follows U_T ln(8) R_t/R_b.

The start-up circuit has no static path. A 10 um by 10 um MIM capacitor
(``Cs``) from ``vdd`` lifts node ``su`` while the supply rises, ``su`` turns
on ``Ms1``, which pulls ``bp`` down and forces current into both branches, and
``Ms2`` discharges ``su`` once ``bn`` rises. Because ``su`` follows the supply
through the capacitive divider and nothing discharges it before the reference
conducts, the 1 ms ramp starts the reference as well as the 10 us ramp.

The ports are listed in the table below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Function
   * - ``vdd``
     - supply
     - pMOS sources, n-well, start-up capacitor
   * - ``vss``
     - ground
     - nMOS sources and bulks, resistor string
   * - ``bp``
     - output
     - pMOS gate line, 10 nA a charge mirror unit
   * - ``bn``
     - output
     - nMOS gate line of the starved pull-downs

The devices are listed in the table below.

.. list-table:: Devices
   :header-rows: 1
   :widths: 22 28 14 36

   * - Instances
     - Device
     - W / L (um)
     - Function
   * - ``Mpd1_1`` to ``Mpd4_3``
     - ``pfet_g5v0d10v5``, 4 units of 3
     - 2.17 / 19.64
     - diode branch, drains on ``bp``
   * - ``Mpm1_1`` to ``Mpm4_3``
     - ``pfet_g5v0d10v5``, 4 units of 3
     - 2.17 / 19.64
     - mirror branch into ``bn``
   * - ``Mn1``
     - ``nfet_g5v0d10v5``
     - 16 / 8
     - diode, ``bn``
   * - ``Mn2_1`` to ``Mn2_8``
     - ``nfet_g5v0d10v5``, 8 units
     - 16 / 8
     - K = 8, sources on ``nr``
   * - ``Rb1`` to ``Rb16``
     - ``res_high_po_0p35``
     - 0.35 / 131.5
     - R_b, from ``nr`` to ``vss``
   * - ``Cs``
     - ``cap_mim_m3_1``
     - 10 / 10
     - start-up kick, top plate on ``su``
   * - ``Ms1``
     - ``nfet_g5v0d10v5``
     - 0.42 / 2
     - start-up, pulls ``bp`` down
   * - ``Ms2``
     - ``nfet_g5v0d10v5``
     - 2 / 1
     - start-up release, gate on ``bn``

2. Hand calculation
===================

With the bulks on ``vss`` the EKV model gives a drop across R_b of
U_T ln(K), because both devices of the pair share their gate voltage and the
substrate is the reference of their pinch-off voltage. The kit's BSIM model
does not follow it closely, because its subthreshold slope n holds more than
the body factor. In that model the drop is n U_T ln(K)/(1 + b), where b is the
threshold shift per volt of source-bulk voltage. The value of b was read from
the threshold that ngspice reports for one ``Mn2`` unit at V_SB of 0 and
82 mV (0.79355 and 0.82874 V at tt, 27 C), so b = 0.03519 V / 0.082 V =
0.429. These and the other operating-point values of this section were
printed by ``signoff sim signoff/osc.toml hand --schematic --corner tt``
(``benches/hand.spice``) on the sized design, the schematics of commit
134cddd. At the precision given here they read the same as with the earlier
2.2 x 20 um unit.

R_b follows from the kit's model of ``res_high_po``. At W = 0.35 um the
effective width is 0.3262 um, the effective length is L + 0.247 um, the body
has 325 ohm/sq with a TC of 0.514e-3/K about 30 C, and each segment has a head
of 345.8 ohm um / (W_eff + 0.156 um).

The values used are listed in the table below.

.. list-table:: Inputs of the hand calculation
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Value
     - Source
   * - U_T
     - 25.865 mV
     - 27 C
   * - K
     - 8
     - ``Mn2`` units over ``Mn1``
   * - n
     - 1.9705
     - committed nMOS fit at tt
   * - b
     - 0.429
     - threshold of one ``Mn2`` unit at two source voltages
   * - R_b segment
     - 131,079 + 718 ohm
     - body and head at 27 C
   * - R_b
     - 2.109 Mohm
     - 16 segments

With these inputs U_T ln(K) = 25.865 mV x 2.0794 = 53.8 mV, and
n U_T ln(K)/(1 + b) = 1.9705 x 53.8 mV / 1.429 = 74.2 mV. Each drop over
R_b = 2.109 Mohm gives the branch current, and the unit current of a relation
is a quarter of its branch current. The two relations are compared with the
simulation in the table below, at tt, 27 C and 3.3 V.

.. list-table:: Reference current against the hand calculation
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Relation
     - Drop on R_b (mV)
     - Branch (nA)
     - Unit (nA)
     - Against simulation
   * - U_T ln(K)
     - 53.8
     - 25.5
     - 6.38
     - -36 %
   * - n U_T ln(K) / (1 + b)
     - 74.2
     - 35.2
     - 8.79
     - -12 %
   * - simulation
     - 82.0
     - 39.4
     - 10.01
     -

The second relation lands 12 % below the simulation, which is tight enough
to catch a factor of 2 in R_b, K or the mirror. The rest of the gap is the
moderate inversion of ``Mn1`` (i_f = 39.4 nA / (156.3 nA x 16/8) = 0.13, with
I_SQ of the committed nMOS fit) and the local slope of ``Mn2``, which reads
2.14 at the operating point (from the current ratio of 8.35 between the two
``Mn2`` units of that run) against the fitted 1.97. The simulated drop is the
voltage of node ``nr`` in the same run. The branch current is half the supply
current of the reference in run A (section 4), and the unit current is
``unit_na`` of that run.

3. Bench
========

The bias bench (``benches/bias.spice``) places the reference with the charge
mirror on ``bp``. The outputs ``ith`` and ``ich`` are held at 0.6 V and 0.3 V
by sources that rise with the supply, so every node starts at 0 V. The supply
rises from 0 V in 10 us, and after a ``tran`` of 400 us, ``alterparam`` and
``reset`` start the same circuit again on a 1 ms ramp for 1.6 ms. A start
counts as settled when the unit current over the last 40 us (100 us on the
slow ramp) varies by less than 0.1 % and exceeds 1 nA. The settling time is
the last time that the unit current lay more than 1 % from its final value,
counted from the end of the ramp. The currents are printed only where both
starts settled and agree within 0.5 %, so a start that hangs in the
zero-current state prints no current and fails the run.

The figures are given in the table below.

.. list-table:: Figures of the bias bench
   :header-rows: 1
   :widths: 26 60

   * - Figure
     - Meaning
   * - ``unit_na``
     - current of one charge mirror unit, I_t/8 with ``ith`` at 0.6 V
   * - ``reference_na``
     - supply current of the reference alone
   * - ``startup_na``
     - drain currents of ``Ms1`` and ``Ms2`` after the start, the larger of
       the two starts
   * - ``settle_fast_us``
     - settling to 1 % after the 10 us ramp
   * - ``settle_slow_us``
     - settling to 1 % after the 1 ms ramp

4. Simulated figures
====================

The tables of this section come from run A, the command below on the sized
design (the schematics of commit 134cddd, pMOS stacks of 2.17 x 19.64 um).
It covers the five corners of the specification (resistor and capacitor
models typical) and every temperature and supply of the specification.

::

   signoff sim signoff/osc.toml bias --schematic --at vdd=2.7,3.3,3.6 --at temp=-40,27,85

The reference started and settled on both ramps at all 45 conditions. The
unit current of the charge mirror is given in the table below.

.. table:: Unit current of the charge mirror (nA)

   ======  ========  =====  =====  =====
   Corner  Temp (C)  2.7 V  3.3 V  3.6 V
   ======  ========  =====  =====  =====
   tt           -40   8.08   8.26   8.35
   tt            27   9.83  10.01  10.09
   tt            85  10.81  10.99  11.07
   ss           -40   8.33   8.51   8.60
   ss            27  10.13  10.32  10.41
   ss            85  11.16  11.34  11.43
   ff           -40   7.84   8.02   8.10
   ff            27   9.52   9.69   9.78
   ff            85  10.46  10.63  10.72
   sf           -40   8.06   8.24   8.33
   sf            27   9.81   9.98  10.07
   sf            85  10.79  10.97  11.05
   fs           -40   8.10   8.29   8.38
   fs            27   9.85  10.03  10.12
   fs            85  10.83  11.01  11.10
   ======  ========  =====  =====  =====

The unit current is 10.01 nA at tt, 27 C and 3.3 V, and every entry lies
within 0.01 nA of the earlier run with the 2.2 x 20 um unit. It rises with
temperature, because U_T grows faster than R_b, and changes by about
2.7 % from 2.7 V to 3.6 V. The supply current of the reference is given in
the table below.

.. table:: Supply current of the reference (nA)

   ======  ========  =====  =====  =====
   Corner  Temp (C)  2.7 V  3.3 V  3.6 V
   ======  ========  =====  =====  =====
   tt           -40   63.9   64.9   65.4
   tt            27   77.9   78.9   79.4
   tt            85   85.8   86.8   87.3
   ss           -40   65.8   66.9   67.4
   ss            27   80.3   81.4   81.9
   ss            85   88.6   89.6   90.1
   ff           -40   61.9   62.9   63.4
   ff            27   75.4   76.4   76.9
   ff            85   83.0   83.9   84.4
   sf           -40   63.8   64.8   65.3
   sf            27   77.8   78.8   79.3
   sf            85   85.7   86.7   87.2
   fs           -40   63.9   65.0   65.5
   fs            27   77.9   79.0   79.5
   fs            85   85.9   86.9   87.4
   ======  ========  =====  =====  =====

The reference draws 78.9 nA at tt, 27 C and 3.3 V, and the start-up circuit
adds nothing measurable, so the pair stays inside its 85 nA share at the
typical corner. It exceeds the share at 85 C outside ff (up to 90.1 nA at ss
and 3.6 V), which the total current budget of 1 uA absorbs. No entry of this
table moved from the earlier run at the precision given.

The settling times after the two ramps are given in the two tables below.

.. table:: Settling after the 10 us ramp (us)

   ======  ========  =====  =====  =====
   Corner  Temp (C)  2.7 V  3.3 V  3.6 V
   ======  ========  =====  =====  =====
   tt           -40   76.8   74.8   73.8
   tt            27   78.8   76.8   76.1
   tt            85   83.2   81.8   81.2
   ss           -40   76.2   74.2   73.2
   ss            27   78.2   76.2   75.8
   ss            85   82.8   81.2   80.2
   ff           -40   76.8   75.2   74.2
   ff            27   79.2   77.2   76.8
   ff            85   84.2   82.8   81.8
   sf           -40   77.2   74.8   74.2
   sf            27   79.2   77.2   76.8
   sf            85   83.8   82.2   81.2
   fs           -40   76.2   74.2   73.2
   fs            27   78.2   76.7   75.8
   fs            85   83.2   81.3   80.8
   ======  ========  =====  =====  =====


.. table:: Settling after the 1 ms ramp (us)

   ======  ========  =====  =====  =====
   Corner  Temp (C)  2.7 V  3.3 V  3.6 V
   ======  ========  =====  =====  =====
   tt           -40    1.4    3.0    3.0
   tt            27    0.0    0.6    1.4
   tt            85    0.0    0.0    0.6
   ss           -40    1.4    3.0    3.0
   ss            27    0.0    0.6    1.4
   ss            85    0.0    0.0    0.6
   ff           -40    1.4    3.0    3.0
   ff            27    0.0    0.6    1.4
   ff            85    0.0    0.0    0.6
   sf           -40    0.0    1.4    3.0
   sf            27    0.0    0.0    0.6
   sf            85    0.0    0.0    0.0
   fs           -40    1.4    5.0    5.0
   fs            27    0.0    1.4    3.0
   fs            85    0.0    0.6    1.4
   ======  ========  =====  =====  =====

After the 10 us ramp the unit current settles in 73.2 to 84.2 us. These
times are 1.9 to 3.0 us (2.4 to 3.6 %) shorter than with the earlier
2.2 x 20 um unit. That is close to the 3.1 % by which the gate area of each
pMOS device on ``bp`` fell (42.6 against 44.0 um²), although no run was made
to separate the causes.

On the 1 ms ramp the unit current follows the supply, and it lies within 1 %
of its final value at most 5 us after the ramp ends. These times are coarse,
because that run limits its time step to 2 us. At -40 C and 3.6 V the tt, ss
and ff entries now read 3.0 us against 5.0 us before, one step of that
coarse grid. The current of the start-up circuit after the start is given in
the table below.

.. table:: Start-up current after start (pA)

   ======  ========  =====  =====  =====
   Corner  Temp (C)  2.7 V  3.3 V  3.6 V
   ======  ========  =====  =====  =====
   tt           -40   0.00   0.00   0.00
   tt            27   0.04   0.04   0.04
   tt            85   1.23   1.25   1.25
   ss           -40   0.00   0.00   0.00
   ss            27   0.01   0.01   0.01
   ss            85   0.53   0.54   0.54
   ff           -40   0.00   0.00   0.00
   ff            27   0.10   0.11   0.11
   ff            85   2.74   2.77   2.78
   sf           -40   0.00   0.00   0.00
   sf            27   0.32   0.32   0.33
   sf            85   6.37   6.44   6.47
   fs           -40   0.00   0.00   0.00
   fs            27   0.00   0.00   0.00
   fs            85   0.16   0.17   0.17
   ======  ========  =====  =====  =====

The start-up circuit draws at most 6.5 pA once the reference runs (sf, 85 C),
against the 5 nA allowed. These entries are the same as in the earlier run.

5. Targets
==========

The targets of the cell and their status in run A are given in the table
below.

.. list-table:: Targets
   :header-rows: 1
   :widths: 36 22 22 20

   * - Target
     - Limit
     - Simulated
     - Status
   * - unit current at tt, 27 C, 3.3 V
     - 10 nA
     - 10.01 nA
     - met
   * - start from 0 V on 10 us and 1 ms ramps
     - every condition
     - 45 of 45
     - met
   * - start-up current after start
     - at most 5 nA
     - 6.5 pA
     - met
   * - reference and start-up at tt, 27 C, 3.3 V
     - 85 nA
     - 78.9 nA
     - met

The resistor corners were not run, because the locked corners keep the
resistor and capacitor models typical. A low R_b of ``res_high_po`` (about
-15 %) raises every bias current by about 17 %. That case belongs to the
crossings of the whole oscillator (the architecture, section 5.5).
