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
biases the comparator tail and every starved gate. The four dummy stacks
that the layout draws at the ends of the pMOS rows are drawn in the
schematic too, with their gates on ``bp`` and both ends on ``vdd``, so that
LVS matches them, and ``thimo size`` sizes them with the others. A stack has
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

.. table:: Ports

   =======  =========  ==========================================
   Port     Direction  Function
   =======  =========  ==========================================
   ``vdd``  supply     pMOS sources, n-well, start-up capacitor
   ``vss``  ground     nMOS sources and bulks, resistor string
   ``bp``   output     pMOS gate line, 10 nA a charge mirror unit
   ``bn``   output     nMOS gate line of the starved pull-downs
   =======  =========  ==========================================

The devices are listed in the table below.

.. table:: Devices

   ========================  ====================  ============  ======================================
   Instances                 Device                W / L (um)    Function
   ========================  ====================  ============  ======================================
   ``Mpd1_1`` to ``Mpd4_3``  ``pfet_g5v0d10v5``    2.17 / 19.64  diode branch, 4 stacks of 3, on ``bp``
   ``Mpm1_1`` to ``Mpm4_3``  ``pfet_g5v0d10v5``    2.17 / 19.64  mirror branch, 4 stacks of 3, on ``bn``
   ``Mdm1_1`` to ``Mdm4_3``  ``pfet_g5v0d10v5``    2.17 / 19.64  dummy stacks, both ends on ``vdd``
   ``Mn1``                   ``nfet_g5v0d10v5``    16 / 8        diode, ``bn``
   ``Mn2_1`` to ``Mn2_8``    ``nfet_g5v0d10v5``    16 / 8        K = 8, sources on ``nr``
   ``Rb1`` to ``Rb16``       ``res_high_po_0p35``  0.35 / 131.5  R_b, from ``nr`` to ``vss``
   ``Cs``                    ``cap_mim_m3_1``      10 / 10       start-up kick, top plate on ``su``
   ``Ms1``                   ``nfet_g5v0d10v5``    0.42 / 2      start-up, pulls ``bp`` down
   ``Ms2``                   ``nfet_g5v0d10v5``    2 / 1         start-up release, gate on ``bn``
   ========================  ====================  ============  ======================================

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

.. table:: Inputs of the hand calculation

   ===========  =================  ====================================================
   Quantity     Value              Source
   ===========  =================  ====================================================
   U_T          25.865 mV          27 C
   K            8                  ``Mn2`` units over ``Mn1``
   n            1.9705             committed nMOS fit at tt
   b            0.429              threshold of one ``Mn2`` unit at two source voltages
   R_b segment  131,079 + 718 ohm  body and head at 27 C
   R_b          2.109 Mohm         16 segments
   ===========  =================  ====================================================

With these inputs U_T ln(K) = 25.865 mV x 2.0794 = 53.8 mV, and
n U_T ln(K)/(1 + b) = 1.9705 x 53.8 mV / 1.429 = 74.2 mV. Each drop over
R_b = 2.109 Mohm gives the branch current, and the unit current of a relation
is a quarter of its branch current. The two relations are compared with the
simulation in the table below, at tt, 27 C and 3.3 V.

.. table:: Reference current against the hand calculation

   =====================  ================  ===========  =========  ==================
   Relation               Drop on R_b (mV)  Branch (nA)  Unit (nA)  Against simulation
   =====================  ================  ===========  =========  ==================
   U_T ln(K)              53.8              25.5         6.38       -36 %
   n U_T ln(K) / (1 + b)  74.2              35.2         8.79       -12 %
   simulation             82.0              39.4         10.01
   =====================  ================  ===========  =========  ==================

The second relation lands 12 % below the simulation, which is tight enough
to catch a factor of 2 in R_b, K or the mirror. The rest of the gap is the
moderate inversion of ``Mn1`` (i_f = 39.4 nA / (156.3 nA x 16/8) = 0.13, with
I_SQ of the committed nMOS fit) and the local slope of ``Mn2``, which reads
2.14 at the operating point (from the current ratio of 8.35 between the two
``Mn2`` units of that run) against the fitted 1.97. The simulated drop is the
voltage of ``nr``, the branch half the reference's supply current and the
unit ``unit_na``, all of run A (section 4).

3. Bench
========

The bias bench (``benches/bias.spice``) places the reference with the charge
mirror on ``bp``, and loads ``bp`` and ``bn`` as in the oscillator with a
copy of every starve gate of the comparator, the reset latch and the toggle
(46 kit devices, each with its drain on its source, typed out from the
cells' netlists by ``benches/starve_loads.py`` and checked against them by
the bench tests). The outputs ``ith`` and ``ich`` are held at 0.6 V and
0.3 V by sources that rise with the supply, so every node starts at 0 V. In
a corner run the supply rises from 0 V in 10 us, and after a ``tran`` of
400 us, ``alterparam`` and ``reset`` start the same circuit again on a 1 ms
ramp for 1.6 ms. A Monte Carlo sample starts from the 1 ms ramp only, the
start that the oscillator's own samples leave out, and prints its unit
current alone.

A start counts as settled when the unit current over the last 40 us
(100 us on the slow ramp) varies by less than 0.1 % and exceeds 1 nA. The
settling time is the last time that the unit current lay more than 1 % from
its final value, counted from the end of the ramp. A corner run prints its
currents only where both starts settled and agree within 0.5 %, so a start
that hangs in the zero-current state prints no current and fails the run.

The extracted cell renumbers its devices, so the start-up current cannot
be read from ``Ms1`` and ``Ms2`` themselves. The bench holds a copy of each
at the cell's own node voltages (``su``, ``bp`` and ``bn`` through ideal
controlled sources) and reads the channel current of the copies. On the
schematic at tt the copies read 3.7687e-14 A (27 C) and 1.248e-12 A (85 C),
exactly what ``Ms1`` itself reads in the same run (run B2, section 9). A
meter in series with a copy would read 2.24 pA at 27 C, the gmin current of
the drain junction, which no device carries.

The figures are given in the table below.

.. table:: Figures of the bias bench

   ==================  =========================================================================
   Figure              Meaning
   ==================  =========================================================================
   ``unit_na``         current of one charge mirror unit, I_t/8 with ``ith`` at 0.6 V
   ``reference_na``    supply current of the reference alone
   ``startup_na``      channel currents of the copies of ``Ms1`` and ``Ms2`` after the start,
                       the larger of the two starts
   ``settle_fast_us``  settling to 1 % after the 10 us ramp
   ``settle_slow_us``  settling to 1 % after the 1 ms ramp
   ==================  =========================================================================

4. Simulated figures
====================

The tables of this section come from run A2 (section 9) on the schematic,
over the five corners of the specification (resistor and capacitor models
typical) and every temperature and supply of the specification. The
reference started and settled on both ramps at all 45 conditions. Run A,
with the bench before the starve gates and the dummy stacks were added,
gave every unit and supply current within 0.01 nA and 0.1 nA of these.

.. table:: Unit current of the charge mirror (nA)

   ======  ========  =====  =====  =====
   Corner  Temp (C)  2.7 V  3.3 V  3.6 V
   ======  ========  =====  =====  =====
   tt           -40   8.08   8.26   8.35
   tt            27   9.83  10.01  10.10
   tt            85  10.81  10.99  11.07
   ss           -40   8.33   8.51   8.60
   ss            27  10.13  10.31  10.41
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

The unit current is 10.01 nA at tt, 27 C and 3.3 V. It rises with
temperature, because U_T grows faster than R_b, and changes by about 2.7 %
from 2.7 V to 3.6 V. The supply current of the reference is given in the
table below.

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
and 3.6 V), which the total current budget of 1 uA absorbs.

After the 10 us ramp the unit current settles in 94.8 us (fs, -40 C,
3.6 V) to 109.3 us (ff, 85 C, 2.7 V). Run A, without the starve gates on
``bp`` and ``bn``, settled in 73.2 to 84.2 us, so the gates' charge adds
about 30 %. On the 1 ms ramp the unit current follows the supply and
lies within 1 % of its final value at most 7 us after the ramp ends (fs,
-40 C, 3.6 V), on a time step of at most 2 us. The start-up circuit carries at most 6.5 pA once the
reference runs (sf, 85 C, 3.6 V), against the 5 nA allowed, and 1.3e-9 nA
at fs, -40 C, 2.7 V.

5. Targets
==========

On the schematic (run A2) the cell meets its targets: 10.01 nA a unit at
tt, 27 C and 3.3 V, a start from 0 V on both ramps at all 45 conditions,
at most 6.5 pA of start-up current against 5 nA, and 78.9 nA for the
reference and its start-up at tt, 27 C against the 85 nA share. Section 7
holds the same targets as rows on the extracted netlist.

The resistor corners were not run, because the locked corners keep the
resistor and capacitor models typical. A low R_b of ``res_high_po`` (about
-15 %) raises every bias current by about 17 %. That case belongs to the
crossings of the whole oscillator (the architecture, section 5.5).

6. Layout
=========

6.1 Drawing
-----------

``thimo layout`` draws the cell from its netlist and its entry in
``layout/cells.yaml``. Three parts are stacked from the bottom, the MIM
stands beside the middle one, and a spine of six met3 straps at the right
joins them and carries the ports. The parts are listed in the table below,
with the bounding box of each as drawn at commit 06d52df.

.. table:: Parts of the drawn cell

   ============  ===========================================================  ==================
   Part          Drawing                                                      Size (um)
   ============  ===========================================================  ==================
   R_b           16 segments of 0.35 x 131.5 um at a 0.56 um pitch, a dummy   138.01 x 12.22
                 segment at each end, in a p+ ring on ``vss``, turned on its
                 side with the free head of ``Rb1`` (``nr``) at the right
   MOS rows      two rows in one p+ ring on ``vss``: dummy, ``Mn2_1``,        123.15 x 29.40
                 ``Mn2_2``, half of ``Mn1``, ``Mn2_3``, ``Mn2_4``, dummy,
                 ``Ms1``, and the same with ``Mn2_5`` to ``Mn2_8`` and
                 ``Ms2``, the second row turned over
   stack array   the charge mirror's array of 2 rows of 6 stacks, drains by   130.5 x 20.6
                 row ``bp bn bn bp`` and ``bn bp bp bn`` between the dummy
                 stacks, in an n-well ring on ``vdd``, turned on its side
                 with the gate bar at the bottom and joined to the ``bp``
                 bus
   start-up MIM  ``Cs``, 10 x 10 um, at the right of the MOS rows, its met4   10.4 x 10.4 (met3)
                 top plate pad facing the spine
   ============  ===========================================================  ==================

``Mn1`` is drawn as two halves of 8 um, one at the middle of each row, so
that the centroid of ``Mn1`` and that of the eight ``Mn2`` units coincide.
The row placement names the two as a matched group, and ``thimo layout``
refuses a placement whose sides lie more than 0.01 um apart or lack a dummy
beside the group in a row. The stack array is checked the same way.

The straps lie in the order ``vdd``, ``su``, ``nr``, ``vss``, ``bn``,
``bp`` from the left, so ``bp`` and ``bn`` leave the cell on the side that
faces the shielded spine of the floorplan. Each net of the MOS rows leaves
them on met2 along its lowest track and runs under the MIM to its strap. The
buses of the stack array rise to met4 and cross the array's right half to
their straps. The MIM's met3 bottom plate runs into the ``vdd`` strap, which
is why that strap comes first, and its top plate reaches the ``su`` strap on
met4. The ports are labelled on the straps in met3.

The drawn cell is 142.55 x 66.24 um, 9,442.5 um^2 (the figure
``bias_reference.area_um2`` of run E), 842.5 um^2 (9.8 %) over the upper end
of its 5,600 to 8,600 um^2 budget. The width is set by the MOS rows, the
MIM beside them and the spine (123.15 + 1.5 + 10.4 + 7.5 um), and the two
2 um gaps between the parts take 570 um^2. The floorplan counts such
wiring in the share of the whole oscillator (oscillator datasheet, section
8.1). The cell passes drc in the kit's KLayout deck and Magic's full rules,
and lvs matches its 64 devices and 4 ports (run E).

6.2 Wiring
----------

Extraction adds 342.6 fF from ``vdd`` to ``vss``, most of it the n-well
of the stack array, 76.2 fF from ``bp`` to ``vdd`` (the gate bar and the
``bp`` bus beside the source straps), about 30 fF each from ``nr`` to
``vss``, ``bn`` to ``bp`` and ``bn`` to ``vss``, and 7.0 fF from ``su`` to
``vss``, ``vdd`` and ``bp`` (run E), against 2 fF/um^2 x (10.15 um)^2 =
206 fF of MIM (the hand rule of the oscillator datasheet, section 8.4).

7. Rows on the extracted netlist
================================

7.1 Corners and temperatures
----------------------------

The cell's own rows run the bias bench on the extracted reference and
charge mirror. They are given in the table below with the worst figure of
run E and where it was read.

.. table:: Rows of the bias reference

   ========================  ========================  ====================  =============================
   Row                       Limit                     Worst (run E)         Reason of the limit
   ========================  ========================  ====================  =============================
   ``bias_unit_current``     7 to 13 nA                7.942 nA, ff, -40 C   the budget's 10 nA within 30 %
   ``bias_settle_fast``      at most 250 us            112.75 us, ff, 85 C   half of the 500 us start-up
   ``bias_settle_slow``      at most 250 us            17 us, ff, -40 C      half of the 500 us start-up
   ``bias_startup_current``  at most 5 nA              6.4 pA, sf, 85 C      the start-up share
   ``bias_current``          at most 85 nA, tt         78.65 nA              the share of the reference
   ``bias_start_tt``         7 to 13 nA, 40 samples    10.308 nA, sample 25  every sample must start
   ``bias_start_ss_cold``    7 to 13 nA, 40 samples    8.263 nA, sample 16   every sample must start
   ========================  ========================  ====================  =============================

Within 7 to 13 nA every share of the current budget, which is built on
10 nA units, moves by at most 30 % and the total stays under half of the
1 uA limit, while R_b off by a factor of 1.5 falls outside. The sample rows
run at tt, 27 C and at ss, -40 C, where the start-up devices have their
highest threshold.

The unit current (nA) and the settling times (us) at 3.3 V are given for
each corner and temperature in the table below, the schematic's unit
current (run A2) beside the extracted one.

.. table:: Extracted figures at 3.3 V (run E)

   ======  ========  ============  ============  ===========  ===========
   Corner  Temp (C)  Unit, sch.    Unit, ext.    Settle 10us  Settle 1ms
   ======  ========  ============  ============  ===========  ===========
   tt           -40          8.26          8.23        100.5         15.0
   tt            27         10.01          9.98        104.3         13.0
   tt            85         10.99         10.96        110.9         11.0
   ss           -40          8.51          8.52         99.8         15.0
   ss            27         10.31         10.33        102.9         11.0
   ss            85         11.34         11.36        109.8         11.0
   ff           -40          8.02          7.94        101.8         17.0
   ff            27          9.69          9.62        105.8         13.0
   ff            85         10.63         10.56        112.8         13.0
   sf           -40          8.24          8.14        102.3         15.0
   sf            27          9.98          9.88        105.3         11.0
   sf            85         10.97         10.87        112.3         11.0
   fs           -40          8.29          8.33         99.3         16.0
   fs            27         10.03         10.07        102.8         13.0
   fs            85         11.01         11.05        109.8         13.0
   ======  ========  ============  ============  ===========  ===========

The extracted unit current lies within 1.3 % of the schematic's, lowest
against it at sf and ff. The start on the 10 us ramp settles 3.5 to 5.0 us
later than on the schematic. While the 1 ms ramp rises, the unit current
lies above its final value, and when the ramp ends the excess is 1.9 % on
the extracted cell against 1.05 % on the schematic (tt, 27 C, run H). It
decays after the ramp, so the extracted start takes 11 to 17 us to come
within 1 %, against 0 to 5 us on the schematic. Why the drawn cell carries
the larger excess was not run down.

7.2 Start under mismatch
------------------------

Each sample of ``bias_start_tt`` and ``bias_start_ss_cold`` starts the
extracted reference on the 1 ms ramp with its own mismatch, with ``bp`` and
``bn`` loaded as in the oscillator, and must print a settled unit current
within the row. All 80 samples of run E started. Their unit currents are
given in the table below.

.. table:: Unit current over 40 samples (nA)

   =========  ========================  ================  ===================================
   Condition  Range, extracted (run E)  Sigma, extracted  Range and sigma, schematic (run A2)
   =========  ========================  ================  ===================================
   tt, 27 C   9.723 to 10.308           0.135             9.773 to 10.403, 0.145
   ss, -40 C  8.263 to 8.861            0.138             8.273 to 8.928, 0.149
   =========  ========================  ================  ===================================

7.3 Hand check
--------------

The extracted unit current is compared with the two relations of section 2
at tt, 27 C and 3.3 V in the table below. R_b and its inputs are those of
section 2, since the extracted segments keep the drawn length of 131.5 um.

.. table:: Extracted reference current against the hand calculation

   =====================  ================  ===========  =========  =================
   Relation               Drop on R_b (mV)  Branch (nA)  Unit (nA)  Against extracted
   =====================  ================  ===========  =========  =================
   U_T ln(K)              53.8              25.5         6.38       -36 %
   n U_T ln(K) / (1 + b)  74.2              35.2         8.79       -12 %
   extracted (run H)      81.8              39.3         9.98
   =====================  ================  ===========  =========  =================

The second relation lands 12 % below the extracted figure, as it did on
the schematic, which is tight enough to catch a factor of 2 in R_b, K or
the mirror. The planted fault ``halved_bias_resistor`` draws every segment
of R_b at half its length, which LVS cannot see because schematic and
layout change together, and ``bias_unit_current`` reads 19.5 nA at tt,
27 C (run E, faults).

8. Slow ramps and a supply dip
==============================

The ``bias_supply`` bench starts the extracted reference on a 10 ms and a
100 ms supply ramp, and takes it through a dip from 3.3 V to 1.0 V for
100 us that recovers over 1 ms. No row uses it, so it runs outside CI
(run D). The reference started on both ramps and came back from the dip at
every corner and temperature, with the unit current after each within
0.01 % of its value in the rows. During the dip the unit current fell to
0.03 nA (sf, -40 C) to 3.53 nA (fs, 85 C) and did not drop into the
zero-current state. The figures at ff, 85 C and ss, -40 C, the two
corners of the slow-ramp check, are given in the table below.

.. table:: Unit current after slow ramps and a dip (nA)

   =========  ==========  ===========  ==========  =============  =========
   Condition  10 ms ramp  100 ms ramp  Before dip  In dip, least  After dip
   =========  ==========  ===========  ==========  =============  =========
   ff, 85 C   10.56       10.56        10.56       3.31           10.56
   ss, -40 C  8.52        8.52         8.52        0.077          8.52
   =========  ==========  ===========  ==========  =============  =========

Without ``Ms1`` (run N) the reference stayed at 0.0027 nA a unit after
the 10 us, 1 ms and 10 ms ramps at tt, -40, 27 and 85 C and after the
100 ms ramp at -40 C, so the starts of the rows depend on the start-up
circuit. It started from leakage on the 100 ms ramp at 27 and 85 C, where
a start shows nothing of the start-up circuit.

9. Runs
=======

The runs behind the figures are listed below, A2 to N on commit 06d52df.

.. table:: Runs

   ===  ========================================================================================
   Run  Command
   ===  ========================================================================================
   A    ``signoff sim signoff/osc.toml bias --schematic --at vdd=2.7,3.3,3.6 --at
        temp=-40,27,85`` on commit 134cddd, before the starve gates and dummy stacks
   A2   the same command on the drawn cell's schematic, which also ran the two sample rows at
        every supply and temperature
   B2   ``signoff sim signoff/osc.toml bias --corner tt --schematic --at temp=27,85`` on a
        scratch copy whose bench also saves the currents of the cell's own ``Ms1`` and ``Ms2``
   D    ``signoff sim signoff/osc.toml bias_supply --at temp=-40,27,85`` on the extracted cells
   E    ``.ci/run`` on a clean clone with an empty HOME on eight cores (``signoff run
        signoff/osc.toml`` with drc, lvs, pex, the rows and the faults), whose faults check
        failed only on ``halved_charge_mirror`` (design review, finding n23)
   H    the decks of ``signoff sim signoff/osc.toml bias --corner tt --at temp=27``, extracted
        and with ``--schematic``, run again with ``v(xref.nr)`` and the unit current over time
        written out
   N    ``signoff sim signoff/osc.toml bias_supply --schematic --corner tt --at
        temp=-40,27,85`` and the same with ``bias``, on a scratch copy whose netlist of the
        reference lacks ``Ms1``
   ===  ========================================================================================
