.. ------------------------------------------------------------------
.. charge_mirror.rst  charge mirror datasheet and hand sizing
.. ------------------------------------------------------------------

=====================
Charge mirror (pMOS)
=====================

1. Design
=========

The charge mirror is the pMOS bank of the oscillator. Its gate line ``bp``
comes from the bias reference, and it delivers the threshold current I_t into
the threshold resistor and the charge current I_c into the timing capacitor.
Because the ramp frequency depends on I_c/I_t and not on either current alone,
the ratio and its mismatch are the figures that matter.

Each output is built from units of 10 nA. A unit is a series stack of three
``sky130_fd_pr__pfet_g5v0d10v5`` devices, each W = 2.17 um and L = 19.64 um,
so a unit has a drawn gate length of 58.92 um within the kit's limit of
20 um a device. I_t has 8 units and I_c has 2, and both counts are even so
that the halved_charge_mirror fault can halve them. The unit is written by
``thimo size designs/osc.yaml`` into ``layout/placement.yaml``, and the
bias reference's pMOS stacks carry the same unit.

The ports are listed in the table below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Function
   * - ``vdd``
     - supply
     - sources, n-well and guard ring
   * - ``bp``
     - input
     - gate line from the bias reference
   * - ``ith``
     - output
     - I_t, 8 units, into the threshold resistor
   * - ``ich``
     - output
     - I_c, 2 units, into the timing capacitor

2. Layout
=========

The units are placed in two rows of five, ``ith ith ich ith ith``, with one
dummy unit at each row end, so I_t and I_c share one centroid in both x and
y. The gates of a row are three poly bars shared by every column, and the
second row is mirrored so that both rows bring their drains to one channel of
met2 buses. The dummies have drain and source on ``vdd`` and gate on ``bp``.

The well is tied only by an n+ tap guard ring. The ring joins ``vdd`` through
one met1 strap from the lower source strap, and it carries no port label and
no source strap, so deleting it leaves the well floating and fails LVS. Two
rows were chosen over one because Magic's latch-up rule (LU.3) wants every
p+ diffusion within 15 um of an n-tap, and a single row of twelve columns
would put the middle columns farther than that from the ring.

The layout is drawn by ``thimo layout`` from ``layout/placement.yaml``. It
measures 3,026 um² (``charge_mirror.area_um2`` of ``signoff run
signoff/osc.toml`` as CI runs it on a clean clone of commit 81cf35b), against
3,104 um² for the earlier hand-sized unit of 2.2 x 20 um.

3. Sizing
=========

The unit is sized by ``thimo size`` from the committed pMOS fit at tt with
the EKV form of the mirror sigma for one device,
sigma_u² = [(A_VT/(n U_T))² ln(1+i_f)/i_f + A_beta²]/(W L). The ratio
I_c/I_t does not depend on the diode that sets ``bp``, so only the output
units enter it. With n_c = 2 and n_t = 8 units of sigma_u each,
sigma(I_c/I_t)² = sigma_u² (1/2 + 1/8) = 0.625 sigma_u².

The inversion level is held at 5.6 by the design file and not traded for
area, because ``bp`` also biases the comparator tail and every starved gate.
The target is the tighter of the mirror's share of the frequency budget
(1.2 % of f over the charge-time fraction 0.917, which is 1.31 %) and the
project's own row of 1.26 % over 1 + 2/sqrt(78), two standard errors of a
40-sample estimate, which is 1.027 %. The values used are listed in the table
below.

.. list-table:: Sizing inputs
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Value
     - Source
   * - A_VT
     - 11.89 mV um
     - committed fit, one device
   * - A_beta
     - 1.54 % um
     - committed fit (over the fit's own test bound, listed in ``signoff/pending``)
   * - n, I_SQ
     - 1.829, 48.48 nA
     - committed fit
   * - U_T
     - 25.865 mV
     - 300.15 K
   * - i_f
     - 5.6
     - design file, held
   * - target sigma(I_c/I_t)
     - 1.027 %
     - own row with two standard errors to spare

By hand, A_VT/(n U_T) = 11.89 / (1.829 x 25.865) = 0.2513 um, so the
bracket is 0.2513² x ln(6.6)/5.6 + 0.0154² = 0.02151 um², and the least area
for sigma_u = 1.027 % / sqrt(0.625) = 1.299 % is 0.02151 / 0.01299² =
127.4 um². At i_f = 5.6 a unit has W/L = 10 nA / (5.6 x 48.48 nA) = 0.0368,
so W = sqrt(127.4 x 0.0368) = 2.17 um and the stack is 58.9 um long. On the
0.01 um grid that is 3 x 19.64 um, 127.9 um², and the ratio sigma is
1.026 %.

Least area is checked against the systematic ratio error before it is
taken. The two outputs sit at different drain voltages (``ith`` at 0.6 V,
``ich`` at 0.3 V), and a single device of L = 20 um gave a ratio error of
2.2 % at TT through drain-induced barrier lowering in weak inversion. An
operating point of the candidate unit at every corner and temperature, and
at 2.7 V, ss, -40 C with ``ich`` at 0.85 V, gave a worst ratio error of
+0.576 %, inside the 1 % row.

4. Results after extraction
===========================

The figures below were printed by ``signoff run signoff/osc.toml`` as CI
runs it on a clean clone of commit 81cf35b, on the netlist extracted from
the layout by Magic, with the
``mirror`` bench (``benches/mirror.spice``): a diode of three 2.2 x 20 um
devices at 10 nA sets ``bp``, ``ith`` is held at 0.6 V and ``ich`` at 0.3 V.
The diode keeps the earlier unit, whose W/L is 0.4 % below that of the
sized unit, so by hand ``bp`` sits about n U_T ln(1.004) = 0.2 mV from where
a sized diode would put it (weak-inversion estimate, not simulated).

The ratio error against 1/4 is given in the table below, in percent.

.. list-table:: Ratio error after extraction (%)
   :header-rows: 1
   :widths: 12 14 14 14

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 0.570
     - 0.492
     - 0.444
   * - ss
     - 0.565
     - 0.487
     - 0.440
   * - ff
     - 0.574
     - 0.496
     - 0.448
   * - sf
     - 0.565
     - 0.488
     - 0.441
   * - fs
     - 0.574
     - 0.495
     - 0.447

The worst is 0.574 % at ff, -40 C, against +0.576 % from the operating
points of ``thimo size`` on the schematic unit. The 40-sample Monte Carlo at
tt gives sigma/mean of the ratio of 1.062 %, against 1.026 % by hand and the
1.26 % limit of the project's row. The two differ by 3.5 %, which is inside
the 11 % standard error of a 40-sample estimate.

The own rows held by the sign-off run are given in the table below.

.. list-table:: Own rows of the charge mirror
   :header-rows: 1
   :widths: 26 26 24

   * - Row
     - Figure
     - Limit
   * - ``mirror_ratio_error``
     - ``mirror.ratio_error_pct``
     - -1 to 1 %, every corner, -40, 27 and 85 C
   * - ``mirror_ratio_mismatch``
     - ``mirror.ratio``, sigma/mean of 40 samples
     - at most 0.0126
