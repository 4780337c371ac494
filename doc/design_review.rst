.. ------------------------------------------------------------------
.. design_review.rst  plan review findings and their cover
.. ------------------------------------------------------------------

===================
Thimo design review
===================

The plan for Thimo and its 32 kHz current-mode relaxation oscillator has been
reviewed twice. Each finding is a case that the plan let fail, given with its
severity, the fix taken into the plan or the reason for none, and the test or
run that covers it. Parts are numbered as in the order of work (the
architecture, section 8). A test or run that does not exist yet is marked
"not run yet" with the part that will add it.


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
     - Comparator delay bench at TT and the slow and fast corners, and the
       frequency rows. Not run yet (part 6).
   * - DR-2
     - A minimum 5 V inverter on the 0.8 us comparator edge draws 3.8 to
       12 pC per edge. At 64 kHz this is 0.49 to 0.77 uA at TT and up to
       1.7 uA at fs, -40 C, 3.6 V, against 40 nA budgeted.
     - serious
     - Starved regenerative output stage, every gate on a slow node starved
       from the bias, and crowbar budgeted per slow node.
     - ``supply_current`` and ``supply_current_line`` rows, and a run at ff
       85 C 3.6 V and fs -40 C 3.6 V with the comparator cell. Not run yet
       (part 6).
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
     - ``halved_charge_mirror`` fault, after a 200-sample schematic Monte
       Carlo of both designs. Not run yet (parts 5 and 7). The charge mirror
       keeps even unit counts now.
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
     - ``size`` test against a hand calculation of R_t, and the TT frequency
       row on the extracted netlist. Not run yet (parts 5 and 6).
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
     - Comparator cell. Not run yet (part 6).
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
     - Not run yet (part 6, with the tran bench). It stands under the
       pending tran rows of the oscillator.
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
     - The ports are not built yet (part 6, with the cells), and the rule
       stands in this table for that part.


3. Findings on the charge mirror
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

The netlist rule of m1, the ring check of DR-10 and the centroid check of
DR-11 also run on the charge mirror now, as their rows state.
