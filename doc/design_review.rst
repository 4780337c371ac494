.. ------------------------------------------------------------------
.. design_review.rst  plan review findings and their cover
.. ------------------------------------------------------------------

===================
Thimo design review
===================

The plan for Thimo and its 32 kHz current-mode relaxation oscillator has been
reviewed twice, and the work orders for the oscillator schematic and sizing
once. Each finding is a case that the plan let fail, given with its severity,
the fix taken into the plan or the reason for none, and the test or run that
covers it. Parts are numbered as in the order of work (the architecture,
section 8). A test or run that does not exist yet is marked "not run yet" with
the part that will add it.

Figures of the cells and of the whole oscillator come from the schematic
runs in the table below, all on the sizes that ``thimo size`` wrote. Runs A,
B and S cover the five corners of the locked limits file (tt, ss, ff, sf,
fs), and runs F and G are the study of DR-5.

.. list-table:: Cell runs
   :header-rows: 1
   :widths: 6 74 20

   * - Run
     - Command
     - Conditions
   * - A
     - ``signoff sim signoff/osc.toml bias --schematic --at vdd=2.7,3.3,3.6 --at temp=-40,27,85`` on commit 134cddd, whose bias reference and charge mirror are those of b9343e1
     - 45
   * - B
     - ``signoff sim signoff/osc.toml comparator --schematic --at vdd=2.7,3.3,3.6 --at temp=-40,27,85 --at vth=0.3,0.6,0.85`` on commit b9343e1
     - 135
   * - C
     - ``signoff sim signoff/osc.toml comparator --schematic --samples 40 --corner tt`` on commit b9343e1
     - 40 samples at tt
   * - S
     - ``signoff run signoff/osc.toml`` as ``.ci/run`` runs it on a clean clone of commit 81cf35b
     - 15 and 40 samples at tt
   * - F
     - ``signoff sim signoff/osc.toml tran --schematic --samples 200 --corner tt`` on a copy of commit b9343e1 whose ``tran`` bench starts both times from the 10 us ramp
     - 200 samples at tt
   * - G
     - as F, on a copy whose charge mirror has 4 and 1 units (``layout/placement.yaml`` edited, schematic typed out again by ``make_charge_mirror.py``)
     - 200 samples at tt


1. First review of the plan
===========================

The first review was made before any design work, from the requirements and
the plan alone. Its numbers were backed with small one-thread ngspice decks on
the kit's combined library and checked against the model files. The area
budget, the mirror sizing within the kit's size limits and the CI time budget
closed, so they are unchanged. The findings are listed in the table below,
where m1 to m8 are the minor ones.

.. list-table:: First review
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A pMOS-input comparator at 2 x 20 nA with 200 um^2 inputs trips 3.0
       to 3.9 us after the crossing and releases 0.8 to 2.3 us after the
       discharge. The dead time of 4.6 to 6.2 us against 0.78 us pulls f
       down to 21.5 to 25.5 kHz.
     - serious
     - Faster regenerative comparator, V_th raised to 0.6 V, spare current
       spent on the comparator, and dead time and ramp-node capacitance in
       the frequency equation of ``size``.
     - Run B: trip plus release 0.99 us at tt, 27 C, 3.3 V, V_th 0.6 V,
       at most 1.401 us (ss, -40 C, 3.6 V, V_th 0.3 V). Passes at cell
       level. Frequency rows not run yet (part 6, oscillator tran and line
       benches, then layout).
   * - DR-2
     - A minimum 5 V inverter on the 0.8 us comparator edge draws 3.8 to
       12 pC per edge. At 64 kHz this is 0.49 to 0.77 uA at TT and up to
       1.7 uA at fs, -40 C, 3.6 V, against 40 nA budgeted.
     - serious
     - Starved regenerative output stage, every gate on a slow node starved
       from the bias, and crowbar budgeted per slow node.
     - Run B: crowbar at most 18.5 nA at ff, 85 C, 3.6 V, 12.2 nA at fs,
       -40 C, 3.6 V, and 25.8 nA at worst (sf, 85 C, 3.6 V, V_th 0.85 V)
       against 30 nA. Passes at cell level. Supply current rows not run yet
       (part 6, oscillator tran and line benches, then layout).
   * - DR-3
     - With n from the weak-inversion plateau (2.20 nMOS, 1.90 pMOS) the EKV
       form gives gm/ID of 3.8 to 4.9 /V at i_f 100, where mobility
       degradation holds the kit to 2.2 to 3.6 /V. The prediction then reads
       1.37 to 1.81 times the Monte Carlo.
     - serious
     - n and I_SQ fitted by least squares of the ACM gm/ID relation over i_f
       0.05 to 100, with the residual reported. The mismatch study states
       that a lumped-delvto Monte Carlo follows the simpler form, and a
       remaining miss at 100 is listed with its cause.
     - Prediction test and the gm/ID residual test of the fit. Not run yet
       (parts 3 and 4).
   * - DR-4
     - The inverted-log patch moves the prediction by 2% at i_f 0.05 and to
       1.36 to 1.53 times at i_f 1, against a 1.30 bound and a scatter of
       about 5%.
     - serious
     - Prediction points added at i_f 3 and 10 (clean 1.02 to 1.22, patched
       2.2 to 5.1), with the error defined as sigma_pred/sigma_MC - 1.
     - Prediction test and the ``inverted_log_term`` fault. Not run yet
       (part 4).
   * - DR-5
     - The halved charge mirror reads 2.2 to 2.27% against 1.58% clean. A
       40-run sigma (11% standard error) passes it with a probability of
       0.16 to 0.23, and with the dead time of DR-1 the catch falls to 10 to
       30%.
     - serious
     - Budget moved onto the comparator offset, which the fault doubles
       through V_th (mirror 1.2%, comparator 1.0%). Clean reads about 1.56%
       and halved about 2.6%.
     - ``halved_charge_mirror`` fault, after a schematic Monte Carlo of
       both designs (runs F and G, section 6 of this table). The fault is
       not planted yet (part 7).
   * - DR-6
     - A missed ``[[fault]]`` fails the faults check, and the locked pending
       list held only ``thimo:fault:`` rows, which ``signoff`` does not read.
       The miss could not be listed and would fail every CI run.
     - serious
     - The locked pending list holds an ``osc:faults:`` row for each planted
       fault.
     - Lock check of ``signoff run``, in every CI run.
   * - DR-7
     - With ``res_high_po`` low (0.852), MIM low (about 0.88) and R_t at
       -40 C (0.9715) the RC product falls to about 0.73. A 32 kHz centre
       then reaches 43.8 to 44.2 kHz against 43.2 kHz.
     - serious
     - Target of 30.5 kHz with large MIM units. The passive crossings are
       kept as rows once met.
     - Crossings run outside CI (passive corners against ss and ff at -40
       and 85 C). Not run yet (part 7).
   * - DR-8
     - ``res_high_po`` at 0.35 um has an effective width of 0.326 um (+7.3%
       on R_t), and the 200 um^2 input pair adds 87 to 119 fF to the ramp
       node. Together they lower f by about 17% (27.6 kHz) before any dead
       time.
     - serious
     - ``size`` computes R_t from the kit's effective width and head terms,
       and C from a simulated ramp-node capacitance.
     - ``size`` tests against a hand calculation of R_t and of the MIM side
       (``tests/test_sizing.py``). The TT frequency row on the extracted
       netlist is not run yet, because the oscillator is not laid out.
   * - m1
     - ``mult`` alone on a kit MOS scales only the mismatch term, and ``m``
       alone shares one draw among the copies.
     - minor
     - ``m`` equals ``mult`` on every kit device.
     - Netlist rule test (``tests/test_netlist_rules.py``) on the built
       charge mirror netlist.
   * - m2
     - ``.lib tt`` switches mismatch off.
     - minor
     - Monte Carlo decks of the project load the ``_mm`` sections.
     - Fit and prediction decks. Not run yet (parts 3 and 4).
   * - m3
     - dI/I is skewed at the 0.5 x 0.5 um grid point and biases A_VT about
       14% high.
     - minor
     - The fit uses the spread of ln(I1/I2).
     - Fit. Not run yet (part 3).
   * - m4
     - V_th reaches about 0.57 V at 85 C at the first-cut values, and the
       trip overshoot adds about 0.1 V.
     - minor
     - Comparator input range of 0 to 0.85 V at V_th = 0.6 V.
     - Run B: trips and releases with ``inn`` at 0.3, 0.6 and 0.85 V at
       2.7 V at every corner and temperature. Holds at cell level.
   * - m5
     - A schematic-only ``shrunk_timing_cap`` patch fails LVS instead of the
       frequency row.
     - minor
     - The patch changes schematic and placement together.
     - ``shrunk_timing_cap`` fault. Not run yet (part 7).
   * - m6
     - A ``vdd`` label or source strap on the guard ring metal makes
       ``deleted_guard_ring`` fail on a pin and not on the untied well.
     - minor
     - The ring carries no port label and no source strap.
     - ``deleted_guard_ring`` fault in the sign-off run of part 1.
   * - m7
     - A 1 ms supply ramp cannot settle within the 500 us start-up limit.
     - minor
     - Start-up time is measured from the end of the ramp.
     - ``startup_time`` row. Not run yet (part 6).
   * - m8
     - The plan misstated the passive drifts. The ``res_high_po`` TC moves f
       by +2.9% at -40 C and -3.2% at 85 C, the MIM model has no TC, and ff
       raises R_t by about 3.5%.
     - minor
     - Numbers corrected in the plan.
     - Crossings run. Not run yet (part 7).


2. Second review of the plan
============================

The second review was made by reading the plan, and nothing was simulated, so
its numbers are hand calculations that no bench has confirmed yet. Its four
findings are listed in the table below.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - No bench runs both required supply ramps (10 us and 1 ms), so a
       start-up that works on one alone can ship. A capacitive kick injects
       6.6 nA on the 10 us ramp but 66 pA on the 1 ms ramp.
     - serious
     - The tran bench starts the oscillator from both ramps with every node
       at 0 V, at every corner and temperature, and prints no frequency
       unless both starts oscillate.
     - Run A: the reference starts from 0 V on both ramps and settles
       within 1% at all 45 conditions, 75.8 to 86.8 us after the 10 us ramp
       and at most 5 us after the 1 ms ramp. Run S: the oscillator starts
       from both ramps at all 15 conditions and settles 82.6 to 119.0 us
       after the 10 us ramp and 0.1 to 25.9 us after the 1 ms ramp.
   * - DR-10
     - LVS catches an untied well but not a missing guard ring. Where two
       substrate rings are drawn, deleting one leaves the substrate tied,
       and a well ring cut down to one tap still ties the well.
     - serious
     - A layout check in the project that each mirror array is enclosed by
       a closed, contacted ring on its bulk supply, and a second planted
       fault that deletes one substrate ring where another remains.
     - Ring check in pytest on the built charge mirror layout
       (``tests/test_guard_ring.py``). The substrate-ring fault is not run
       yet, because no cell has a substrate ring yet (part 6).
   * - DR-11
     - Sizing can give one unit per device, which cannot be placed
       common-centroid (A B). DRC, LVS and a position-blind Monte Carlo all
       accept it.
     - serious
     - ``size`` picks unit counts that allow coincident centroids (at least
       two per side for a 1:1 mirror), and ``layout`` refuses unequal
       centroids.
     - ``thimo layout`` refuses devices whose centroids differ by more than
       0.01 um, tested on drawn unit positions in
       ``tests/test_centroid.py``. The sizing half is not built yet (part 5,
       ``thimo size``).
   * - DR-12
     - ``reset_latch`` and ``toggle`` must be current-starved, but their
       ports carry no bias. At 50 nA into 10 fF the comparator output takes
       about 0.7 us to swing, so the latch input is a slow node. At 4 to
       12 pC per edge and 61 kHz the logic would draw 0.5 to 1.5 uA.
     - serious
     - ``reset_latch`` and ``toggle`` get ``bp`` and ``bn`` ports, connected
       in ``osc``, and each cell names its starved gates.
     - Both cells have the ports, and every gate in them is starved (the
       oscillator datasheet, section 2). Run S: at most 0.336 uA, of
       which about 27 nA at TT is logic and crowbar.


3. Review of the work orders
============================

The third review read the requirements, the plan and the three work orders
that follow the prediction test (bias reference and comparator, the whole
oscillator schematic, and ``thimo size``), and backed four of its five serious
findings with runs on the kit. DR-18 in the table below comes from a later
feasibility study on the kit, and m9 to m11 are minor.

.. list-table:: Review of the work orders
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - Two oscillator instances in one ``tran`` deck draw mismatch
       separately, so a sample prints two frequencies, which ``signoff``
       refuses. Their mean lowers sigma/mean by sqrt(2), so 40 samples
       flag the halved design only about 21% of the time.
     - serious
     - One instance, started from both ramps in one run (``alterparam``,
       ``reset`` and a second ``tran``), which keeps its draw.
     - ``benches/tran.spice`` has one instance and both starts, and prints
       each figure once. ``frequency_mismatch`` row on the schematic in CI
       (run S) and runs F and G. The fault is not planted yet (part 7).
   * - DR-14
     - The trip alone was given the 5% dead-time budget (0.82 us), which
       must also hold discharge, release and latch. A dead time of 1.8 us
       (11%) in starved delays moves f by about 3.3 %/V.
     - serious
     - Hold the change of trip plus release to 0.15 us over 2.7 to 3.6 V and
       0.5 us over corners and temperatures, and tabulate both delays.
     - Run B: trip 0.620 to 1.166 us, release 0.090 to 0.192 us. The sum
       moves at most 0.032 us over supply and 0.328 us over corners and
       temperatures. Run S: line sensitivity at most 1.57 %/V.
   * - DR-15
     - Least-area sizing of a 10 nA unit picks W = 0.42 um, below the
       fitted grid, with four 16.75 um devices in series. It matches, but
       its ratio error is 1.8 to 2.4% at ff against the 1% row.
     - serious
     - ``size`` bounds each mirror's ratio error at its corners by an
       operating point, and keeps W inside the fitted grid.
     - ``size`` checks the charge mirror's unit by operating points at the
       15 corners and temperatures and at 2.7 V, ss, -40 C (worst +0.576 %),
       and the design file holds its i_f at 5.6, because ``bp`` also biases
       every starved gate, so W = 2.17 um. Run S: ``mirror_ratio_error`` at
       most 0.574 % after extraction. The comparator's load mirror has
       no ratio row and is not checked for it.
   * - DR-16
     - ``signoff run`` skips benches that no row uses, so after sizing the
       cell figures and the 200-sample halved study stay those of the hand
       sizes.
     - serious
     - Re-run the cell benches and the 200-sample pair on the written
       sizes, and rewrite the datasheets and this table.
     - Runs A, B, C and the ``hand`` bench re-run on the written sizes, and
       runs F and G of 200 samples each. The cell datasheets and this table
       are rewritten from them.
   * - DR-17
     - The charge mirror schematic is typed from the placement and held by
       the rebuilt check, which a schematic edited by ``size`` fails. An
       edit by instance name also cannot add units.
     - serious
     - For generated cells ``size`` writes the placement and the generator
       types the schematic.
     - ``size`` writes ``layout/placement.yaml`` and runs
       ``make_charge_mirror.py`` for the schematic. Rebuilt check of run S
       on the sized placement.
   * - DR-18
     - With ideal bias, the best of three comparators needed about 1.19 us
       of trip plus release at about 100 nA, and 0.6 us would take about
       400 nA of tail. A reset on its release, which comes before a 0.1 us
       discharge ends, left 39 mV on C and cut the next ramp by about
       0.9 us at V_th = 0.85 V.
     - serious
     - About 1.2 us of dead time (7%) enters the frequency equation, with
       110 nA for the comparator and 40 nA for the starved logic. The latch
       is reset only with the ramp near 0 V.
     - Run B: trip plus release 0.91 us at 78.9 nA (tt, 27 C, 3.3 V, V_th
       0.6 V) with the real reference, and 51.2 to 102.0 nA over a cycle
       against 110 nA. Run S: line sensitivity at most 1.57 %/V,
       frequency 28.70 to 31.77 kHz, and the lowest ramp voltage of every
       cycle at most 3.9 mV from 0 V. The latch is reset once a minimum
       pulse of 0.38 us has passed and the comparator has released.
   * - m9
     - With the nMOS bulks on ``vss``, n U_T ln(K)/R_b is the wrong hand
       formula, and its 29% error passes a factor-of-2 check.
     - minor
     - Compare with the relation for the drawn bulk connection.
     - Hand calculation in the bias reference datasheet, section 2. The
       relation for the drawn bulks gives 8.79 nA a unit against 10.00 nA
       simulated (-12%).
   * - m10
     - A split prediction deck with one seed in every deck changes the
       draws.
     - minor
     - A fixed seed for each deck, and the study's tables re-run.
     - Prediction test. The deck is split into decks below 1,000 kit
       devices with seeds 11, 12 and so on, and the study's tables are
       re-run (mismatch study). nMOS at i_f 100 now reads +30.3 % and is a
       listed miss.
   * - m11
     - C depends on the capacitance of an input pair that ``size`` then
       resizes, so a second run writes another C.
     - minor
     - ``size`` iterates to a fixed point.
     - ``size`` reached its fixed point in four passes, and a second
       ``thimo size`` on the written files changed no file. The
       idempotence test of ``tests/test_sizing.py`` runs it twice on
       recorded ramp figures.


4. Findings on the charge mirror
================================

The charge mirror is the cell built in part 1, and the findings in the table
below shape it now.

.. list-table:: Charge mirror
   :header-rows: 1
   :widths: 10 90

   * - ID
     - Effect on the charge mirror
   * - DR-5
     - Unit counts are kept even (8 on ``ith`` and 2 on ``ich``), so the
       ``halved_charge_mirror`` fault can halve them later.
   * - DR-6
     - The ``osc:faults:deleted_guard_ring`` row is kept out of the pending
       list while the fault is caught. The lock check of ``signoff run``
       compares the pending list with the locked one.
   * - m6
     - The n-well guard ring carries no port label and no source strap, so
       deleting it unties the well and fails LVS rather than a pin.
   * - n15
     - The generator accepts unit widths down to the kit's 0.42 um, but
       scratch drawings at L = 0.87 um fail drc at W = 0.42 um (met1
       spacing, and li1 over the end gate cuts), 0.6 and 1.0 um (via
       spacing) and pass at 0.8 um. The committed 2.17 x 19.64 um unit
       passes. The li1 column now covers its end cuts by 0.08 um at every
       length and a narrow contact row stretches its met1 to 0.083 um^2
       (``tests/test_mirror_geometry.py``), but the met1 and via spacing at
       narrow widths is not covered, and ``thimo layout`` still draws such
       a mirror without a refusal.

The netlist rule of m1, the ring check of DR-10 and the centroid check of
DR-11 also run on the charge mirror now, as their rows state.


5. Findings on the bias reference and the comparator
====================================================

Neither cell is laid out yet. The bias reference is a beta multiplier (nMOS
1:8, bulks on ``vss``, R_b of 16 ``res_high_po`` segments of 0.35 x 131.5 um,
about 2.11 Mohm) mirrored by 4 + 4 charge-mirror units. It gives 10.00 nA a
unit at tt, 27 C, 3.3 V (run A, 7.84 to 11.43 nA in all). The findings in the
table below shaped both cells.

.. list-table:: Bias reference and comparator
   :header-rows: 1
   :widths: 10 90

   * - ID
     - Effect on the bias reference and the comparator
   * - DR-1
     - The comparator is a pMOS pair (two units a side of W 6.12 um,
       L 1.43 um) on an nMOS mirror load (two units a side of W 0.5 um,
       L 8.96 um) with a tail of about 62 nA, then an nMOS common-source
       stage with a pull-up starved to about 160 nA, a latch of starved
       inverters and a starved output inverter. ``thimo size`` picked the
       pair and the load for an offset of 4.84 mV, the cell's 6 mV row with
       two standard errors of a 40-sample estimate to spare, and run C
       gives 5.58 mV.
   * - DR-2
     - Every pull-up and pull-down of the output stage is starved from
       ``bp`` and ``bn``. Crowbar is the current above the quiescent
       currents plus the charge of a minimum 5 V inverter on ``out`` (at
       most 109 fC per edge), both at 61 kHz.
   * - DR-9
     - A 10 x 10 um MIM capacitor from ``vdd`` lifts ``su`` on the supply
       ramp to turn on an nMOS that pulls ``bp`` down, and an nMOS on ``bn``
       then discharges ``su``. The start-up has no static path (run A: at
       most 6.5 pA after start).
   * - DR-14
     - The bench ramps ``inp`` at 41 mV/us (at V_th 0.6 V, scaled with
       V_th) in a 61 kHz cycle, holds it 1.5 us past the crossing and pulls
       it to 0 V in 0.1 us.
   * - DR-18
     - The comparator is the candidate of the feasibility study, with a
       starved feedback inverter added to form the latch. The reset near
       0 V is left to ``reset_latch``.
   * - m4
     - A pMOS input pair with its bulk on the tail covers the 0 to 0.85 V
       range at 2.7 V.


6. Findings on the oscillator schematic
=======================================

The whole oscillator is drawn as a schematic (the oscillator datasheet) and
held to the specification through the ``tran`` and ``line`` benches. The
table below gives what runs S, F and G show for the findings that name the
oscillator, and n1 to n8 are findings of this part.

.. list-table:: Oscillator schematic
   :header-rows: 1
   :widths: 8 92

   * - ID
     - What the runs show
   * - DR-5
     - Runs F and G: sigma(f)/f is 1.26 % for the design (200 samples) and 2.04 % with the charge mirror halved (200 samples). The halved design reads 2.04 %, and a 40-sample estimate puts it over 2 % with a probability of only 0.57, so the row would not catch the fault reliably. The design is not weakened to change that, and the pending row of the fault says so. The fault was caught at the sign-off seeds until the bias reference's dummy stacks moved every later device's draw, and since then it reads 1.630 % against 1.186 % (finding n23). The plan expected about 2.6 %. Sizing the comparator to its own 6 mV row with two standard errors to spare gave it a smaller offset than its share of f allowed, so halving V_th doubles a smaller term.
   * - DR-7
     - The centre is 30.50 kHz at TT, 27 C (run S), and 28.70 to 31.77 kHz
       over the transistor corners and temperatures. The passive corners
       are not in the locked corners, and the crossings run that holds them
       is not run yet.
   * - DR-8
     - R_t is 50 segments of 0.35 x 149.8 um, 7.500 Mohm from the kit's
       effective width and head resistance, written by ``thimo size``. C
       is set by its ramp runs of the whole oscillator, so the ramp-node
       capacitance and the dead time as simulated are in the frequency
       (oscillator datasheet, section 3).
   * - DR-9
     - Run S: both starts oscillate at every condition, and the later one
       settles at most 119.0 us after its ramp (sf, 85 C).
   * - DR-12
     - Every gate of ``reset_latch`` and ``toggle`` is starved from ``bp``
       and ``bn``. The logic and its crowbar draw about 27 nA at TT.
   * - DR-13
     - ``tran`` has one instance, starts it from both ramps in one run, and
       prints each figure once.
   * - DR-18
     - The dead time read from the ramp is 1.54 us at TT, of which the
       comparator's trip and the minimum pulse are about 1.18 us. The
       line sensitivity is at most 1.57 %/V. The latch is reset after a
       minimum pulse and the comparator's release, and the lowest ramp
       voltage stays within 3.9 mV of 0 V.
   * - DR-21
     - The Monte Carlo samples of ``tran`` start from the 10 us ramp only,
       so no sample starts the latch and the toggle on the 1 ms ramp in CI.
       The bias reference holds such starts in rows of its own since it is
       laid out: ``bias_start_tt`` and ``bias_start_ss_cold``, 40 samples
       each on the extracted cell with ``bp`` and ``bn`` loaded as in
       ``osc`` (bias reference datasheet, section 7.2). The gap of the
       reset latch and the toggle stands in ``signoff/pending``, in their
       rows, until they hold such starts too. The bench with both starts
       ran over 200 samples outside CI (oscillator datasheet, section 6.3),
       where all 200 started from both ramps.
   * - n1
     - A NOR latch of starved gates rested with both outputs near 2.2 V from
       power-up (scratch runs of an earlier version, not kept), which was
       put down to pull-up and pull-down starves of about equal current.
       The nMOS starves were then said to be several times stronger than
       the pMOS ones, from a pMOS starve current of about 230 nA. The
       ``hand`` bench gives 1.84 uA for the 0.42/0.5 um pMOS starve and
       1.78 uA for the 20/0.5 um nMOS starve at TT, and a ratio of 0.12 to
       6.9 over the corners (oscillator datasheet, section 2), so the
       explanation does not hold and the change that ended the mid-supply
       state is not established. The starts from both ramps at every
       corner and temperature in ``tran`` hold that the latches start.
   * - n2
     - The slow delay node of the reset latch sat at the threshold of the
       next gate, and the coupling from ``q`` closed a five-stage ring that
       oscillated near 3 MHz (scratch runs, not kept). The delay output has a
       weak keeper now, which gives it hysteresis.
   * - n3
     - At fs, -40 C, ``pulse`` falls with a plateau near 1.7 V for about
       0.2 us, and the toggle's master was written again while its slave
       was open, which cancelled the toggle. The toggle squares ``pulse``
       with a second inverter before using it.
   * - n4
     - At ngspice's default Newton tolerance a starved latch of the toggle
       at times settles in its other state within one step as ``pd`` falls,
       with no input to flip it. Before sizing this voided fs, 85 C at a
       50 ns step. With the first sizes that ``thimo size`` wrote (a
       comparator sized to the share alone, 6.54 mV) it voided fs at every
       temperature, and widening the latch pull-ups to 2 um moved it to
       other conditions and to 9 of 31 Monte Carlo samples. At fs, 27 C a rerun of the deck with
       a 20 ns step, or at 50 ns with reltol 1e-4, toggled at every pulse
       (scratch reruns, not kept). The ``tran`` and ``line`` benches and the
       ramp run of ``size`` now use reltol 1e-4 and the default truncation
       tolerance, at about 10 % more run time than ``trtol=1``. Reruns at
       fs at every temperature, ss, 85 C and three samples agreed with the
       runs at the earlier tolerance within 0.03 % in frequency wherever
       both printed one. ``tran`` prints no frequency if any of the last
       four periods is 1 % off their mean, so such a flip voids a run
       rather than moving a figure. With the shorter levels of the line
       bench, whose figures come from ``pulse``, a flip at 50 ns showed at
       fs, 27 C, 3.6 V only as 4 % more current in that level. ``line`` now
       runs at 30 ns, at which the same deck read the current of a level
       without the flip (0.302 uA), and
       voids a measured period in which ``clk`` does not rise and fall
       once. A maximum step of 100 ns brought a flip into the 1 ms start of
       ``tran`` at tt, 27 C, so ``tran`` stays at 50 ns (oscillator
       datasheet, section 4.1).
   * - n5
     - The bench tests on stand-in cells found three bench faults: an edge
       count that rounds down below a whole number, a ramp cycle window
       that missed a larger positive dip, and a line level without pulses
       that reused the level before. All three are mended, and their cases
       stay in ``tests/test_benches.py``. At the 50 ns step the stand-in
       runs no longer hold a sample count that rounds down, so the two
       rounding cases show nothing and are listed misses there.
   * - n6
     - In the sign-off run of CI on commit c653682, 9 of the 40 mismatch
       samples printed no frequency. In each the ramp ran and ``clk``
       stood still, because the toggle's delay of ``pd`` outlasted the
       discharge pulse, so the slave was never written. Both delays came
       from 1/1 um pull-downs of about 20 nA. The toggle's is now 4/2 um
       and the latch's 2/2 um, and samples 1 to 16 all print (a run of
       ``signoff sim signoff/osc.toml tran --schematic --corner tt
       --samples 16`` on the mended cells).
   * - n7
     - The ``tran`` bench read the ramp slope between 0.1 and 0.4 V. With
       the charge mirror halved, V_th is about 0.3 V and the ramp never
       reaches 0.4 V, so every run of run G was voided by ``signoff``
       although each had printed its frequency. A planted halved mirror
       would then have failed the mismatch row through a void and not
       through its statistic. The bench reads the slope at a sixth and two
       thirds of V_th now (0.1 and 0.4 V at 0.6 V), and a case with a
       stand-in ramp that tops out at 0.34 V is in the bench tests.
   * - n8
     - At fs, -40 C one of three Monte Carlo samples started with irregular
       clk periods (64 and 48 us against 32 us) and settled 287 us after
       the 10 us ramp, against 95 to 129 us for the others (a scratch run
       of ``tran`` of commit 88ea939 with three samples at tt, ss and fs). Samples run at TT
       only in CI, so no row holds that start. It is listed in section 9 of
       the oscillator datasheet.


7. Findings on the threshold resistor and the timing capacitor
==============================================================

Both passive cells are laid out from their netlists and held by rows of
their own on their extracted netlists (oscillator datasheet, section 8).
The table below gives the findings of this part and what covers each.

.. list-table:: Passive cells
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Finding
     - Covered by
   * - n9
     - R_t and R_b stay ``res_high_po``. ``res_xhigh_po`` would save about
       1,100 um^2, but its TC of about -2.5e-3/K moves R_t by -14 % and
       +14 % over temperature and takes the passive corners to 20.5 and
       44.4 kHz, past the corner row. An R_b of another material than R_t
       would also lose the cancellation of the sheet resistance in
       V_th = I_t R_t, which the corner libraries hide because they move
       both materials together.
     - ``thimo layout`` draws only ``res_high_po_0p35`` segments and refuses
       any other resistor in the netlist (``tests/test_passives.py``). The
       rows ``threshold_tt`` and ``threshold_corners`` hold V_th on the
       extracted R_t.
   * - n10
     - The sign-off's help for drawn layouts says that resistor bodies are
       not compared, but a scratch layout with one segment left out still
       failed lvs on the merged length (7,340.2 um against 7,490 um),
       because series resistors are merged and sizes compared within 1 %.
       The gap is therefore a change below 1 % of R_t, such as one segment
       drawn up to about half its length short (by that 1 %, not run).
     - ``threshold_tt`` holds V_th within 1 % on the extracted netlist,
       which catches a missing segment (0.588 V in the same scratch run).
       A change below 1 % of R_t passes both and stays open.
   * - n11
     - Magic counts met4 over a MIM capacitor as met4 to met3 overlap
       capacitance, although the top plate screens it. A met4 plate over
       the whole 15.52 um unit read 23.4 fF from ``ramp`` to ``vss``, 4.8 %
       of C and about -4 % of f on the extracted oscillator.
     - The top plate is reached through a 1 x 4 um met4 pad (1.09 fF), and
       ``ramp_capacitance`` holds C within 1 % of 491.1 fF on the extracted
       cell.


8. Findings on the comparator layout
====================================

The comparator is laid out by the row placer of ``thimo layout`` and
passes drc and lvs, but its own rows are not written yet (comparator
datasheet, section 6). The table below gives the findings of this part.

.. list-table:: Comparator layout
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Finding
     - Covered by
   * - n12
     - The extracted trip delay moves by 40 ns per fF of wiring on ``o1``,
       not the 10 ns per fF of the plan (section 4.6 of the architecture),
       and by 17 and 24 ns per fF on ``o2`` and ``o3``. With the 5.5, 8.0
       and 4.7 fF that the row placer leaves on them, trip plus release
       grows from 0.909 to 1.540 us at TT, and at -40 C the comparator
       trips about as late as the bench starts to discharge its input.
     - Partly covered. Since commit 44b2862 (``M6`` and ``M7`` at
       L = 1 um, ``M10`` at W = 18 um) the extracted trip plus release is
       1.250 us at TT (comparator datasheet, run L5), and the rows of the supply step and of the supply and
       crowbar currents at TT are written and met; the trip window, the
       crowbar at ff 85 C and fs -40 C, 3.6 V and the offset (5.24 mV over
       300 samples, run L13) stay pending (comparator datasheet, section 6.4).
   * - n13
     - The row placer draws the comparator in 4,033.3 um^2, 2.6 times the
       upper end of its budget, because each group takes a ring and a
       channel of its own and the pair and the starving devices set the
       width. Since commit 44b2862 it is 4,683.1 um^2 (the figure
       ``comparator.area_um2`` of a sign-off drc run on that commit and of
       the CI run of commit 15e3ff8), because the wider
       ``M10`` widens the row of starving devices.
     - The oscillator's floorplan still closes at about 33,400 um^2
       (oscillator datasheet, section 8.1). Not covered by a row until
       ``osc`` is laid out.
   * - n14
     - A ring deleted from the nMOS rows leaves their bulks on an untied
       substrate, which lvs finds only because the ``vss`` label is on a
       met3 riser and not on the ring.
     - Planted fault ``deleted_substrate_ring`` (``fails = "lvs"``).
   * - n16
     - A row on an extracted cell fails while its bench holds a cell that
       is not laid out, so the comparator's rows cannot run on
       ``benches/comparator.spice``, which is fed from the bias reference.
       Their bench feeds ``bp`` and ``bn`` from fixed currents that follow
       absolute temperature into kit devices of the reference's sizes, so
       the rows see neither the reference's own spread over corners nor
       the temperature coefficient of R_b: at tt, 27 C the extracted trip
       plus release reads 1.222 us on it (comparator datasheet, run L10)
       against 1.250 us from the reference (run L5), and the schematic
       spans 0.716 to 1.008 us over the corners and temperatures (run L11)
       against 0.782 to 0.971 us (run L4).
     - Not covered. The reference is laid out now (section 9), and the
       rows move onto its extracted netlist with the work order that closes
       the comparator's rows.
   * - n17
     - The comparator's offset target and its speed pull against each
       other: ``thimo size`` meets a tighter offset with a wider pair,
       whose drain capacitance on ``o1`` slows the trip, so that a
       scratch sizing at 4.52 mV read 4.65 mV over 298 of 300 extracted
       samples (comparator datasheet, run L14) but tripped after the bench's ramp had begun to fall in the
       other two.
     - Not covered. The offset row stays pending (comparator datasheet,
       section 6.4); the sizing knows no delay.


9. Findings on the bias reference layout
========================================

The bias reference is laid out by ``thimo layout`` from its netlist and
held by rows of its own on its extracted netlist (bias reference
datasheet, sections 6 and 7). The table below gives the findings of this
part and what covers each.

.. list-table:: Bias reference layout
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Finding
     - Covered by
   * - n18
     - The bias bench read the start-up current from ``Ms1`` and ``Ms2``
       by name, which the extracted cell does not keep, so every run on it
       stopped at the first measure (``no such vector as 'startup'``, a run
       of ``signoff sim signoff/osc.toml bias --corner tt`` on the drawn
       cell). A meter in series with a copy of the device would have read
       the drain junction's gmin current, 2.24 pA at 27 C.
     - The bench reads the channel currents of copies of ``Ms1`` and
       ``Ms2`` held at the cell's node voltages. On the schematic they
       read exactly what the cell's own devices read (bias reference
       datasheet, section 3, run B2), and ``bias_startup_current`` holds
       them on the extracted cell.
   * - n19
     - The charge mirror's array draws a dummy stack at each row end,
       which the reference's schematic did not hold, so the drawn cell
       would not match it in LVS.
     - Four dummy stacks are drawn in the schematic, sized by ``thimo
       size`` with the other stacks, and lvs matches 64 devices (run E of
       the bias reference datasheet).
   * - n20
     - R_b is a resistor body, which LVS compares only as a merged length
       within 1 %, and a wrong length in the schematic is drawn as it is,
       so LVS cannot catch it.
     - Planted fault ``halved_bias_resistor``, caught by
       ``bias_unit_current`` (19.5 nA at tt, 27 C against at most 13 nA, run
       E of the bias reference datasheet).
   * - n21
     - The drawn cell takes 9,442.5 um^2 (run E of the bias reference
       datasheet), 9.8 % over the upper end of its
       5,600 to 8,600 um^2 budget, because it holds its own spine of six
       straps and the gaps between its parts, which the floorplan counts
       in the wiring share of the whole oscillator.
     - The oscillator's floorplan still closes under 40,000 um^2
       (oscillator datasheet, section 8.1). Not covered by a row until
       ``osc`` is laid out.
   * - n22
     - A 100 ms ramp gives the start-up MIM about 7 pA to lift ``su``
       (206 fF, the hand figure of the bias reference datasheet, section
       6.2, at 33 V/s), so a start there need not come from the
       start-up circuit. With ``Ms1`` taken out of the schematic (run N),
       the reference stayed at 0.0027 nA a unit after the 10 us and 10 ms
       ramps at tt, -40, 27 and 85 C and after the 100 ms ramp at -40 C,
       but started from leakage on the 100 ms ramp at 27 and 85 C. The
       bias bench's 10 us and 1 ms starts hung too, at all three
       temperatures, so the rows' starts depend on the start-up circuit.
     - The slow-ramp and dip cases of the bias reference datasheet,
       section 8 (run D), where the drawn reference starts at every corner
       and temperature, and the 1 ms starts of the rows. A start on the
       100 ms ramp at 27 C and above shows nothing of the start-up circuit.
   * - n23
     - The four dummy stacks in the reference's schematic stand before
       the charge mirror and every later cell of ``osc`` in its netlist,
       and with them every later device draws other mismatch values at the
       sign-off seeds. That the draws follow the netlist's order is read
       from the runs below, not traced inside ngspice. The
       schematic's sigma(f)/f moved from 1.216 % to 1.186 %, and the
       halved charge mirror from 2.17 % to 1.630 %, under the 2 % row, so
       that fault is no longer caught (run E of the bias reference
       datasheet). A scratch copy of commit 06d52df with the earlier
       schematic of the reference read 1.216 % again (``signoff sim
       signoff/osc.toml tran --schematic --samples 40 --corner tt``). The
       study of DR-5 gives the fault a catch probability of 0.57.
     - ``osc:faults:halved_charge_mirror`` in ``signoff/pending``, with
       both figures. Neither the seeds nor the design are changed to catch
       it.
   * - n24
     - The dummy stacks load ``bp`` with their gates and add two inner
       nodes each, and every ``tran`` and ``line`` run of ``osc`` carries
       them: a ``line`` run at tt, 27 C took 57 s against 44 s without them
       and 46 s with their gates on ``vdd``. With them and the reference's
       rows, a two-core CI run took 60.6 min against 54.0 min for the
       commit before, both on one host at once, and 54.7 min alone on it
       (oscillator datasheet, section 7.1).
     - Not covered. The gates stay on ``bp`` because the array's poly
       strips run across the row to the gate contacts at its left end,
       through the dummy column. The step change of DR-28, which waits for
       the latch and toggle work, is the lever on the CI time.
