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
``sky130_fd_pr__pfet_g5v0d10v5`` devices, each W = 2.2 um and L = 20 um, so a
unit has a drawn gate length of 60 um within the kit's limit of 20 um a
device. I_t has 8 units and I_c has 2, and both counts are even so that the
halved_charge_mirror fault can halve them.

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
measures 3,104 um² (``charge_mirror.area_um2`` of ``signoff run
signoff/osc.toml``).

3. Hand sizing
==============

The sizes come from the handout's EKV form for one device against an ideal
one, sigma(dI/I)² = (A_VT/(n U_T))² (ln(1+i_f)/i_f)/(W L), with the kit's
values for the pMOS. The ratio I_c/I_t does not depend on the diode that sets
``bp``, so only the output units enter it. With n_c = 2 and n_t = 8 units of
sigma_u each, sigma(I_c/I_t)² = sigma_u² (1/2 + 1/8) = 0.625 sigma_u².

The values used are listed in the table below.

.. list-table:: Sizing inputs
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Value
     - Source
   * - A_VT
     - 12 mV um
     - kit model, one device, threshold only
   * - A_beta
     - 0
     - the kit has no current-factor term
   * - n
     - 1.9
     - kit gm/ID plateau of 20.8 /V at W = 16 um, L = 20 um (1.86)
   * - I_SQ
     - 77 nA
     - kit gm/ID of 14.7 /V at 146 nA on the same device
   * - U_T
     - 25.85 mV
     - 300 K
   * - target sigma(I_c/I_t)
     - 1.1 %
     - ratio share of 1.26 % less one standard error of a 40-sample estimate

The steps are:

1. sigma_u = 1.1 % / sqrt(0.625) = 1.391 %.
2. A_VT/(n U_T) = 12 / (1.9 x 25.85) = 0.244 um.
3. For the stack, W/L = 2.2/60, so i_f = 10 nA / (77 nA x 0.0367) = 3.54 and
   ln(1+i_f)/i_f = 0.427.
4. sigma_u = 0.244 x sqrt(0.427 / (2.2 x 60)) = 1.39 %, and the ratio sigma is
   1.10 %.

With the measured plateau value n = 1.86 the same unit gives 1.12 %.

The series count was set by the ratio error and not by matching. The two
outputs sit at different drain voltages (``ith`` at 0.6 V, ``ich`` at 0.3 V),
and a single device of L = 20 um gave a ratio error of 2.2 % at TT through
drain-induced barrier lowering in weak inversion. Three devices in series
bring it to 0.5 %.

4. Results after extraction
===========================

The figures below were printed by ``signoff run signoff/osc.toml`` on the
netlist extracted from the layout by Magic, with the ``mirror`` bench
(``benches/mirror.spice``): a one-unit diode at 10 nA sets ``bp``, ``ith`` is
held at 0.6 V and ``ich`` at 0.3 V.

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
     - 0.488
     - 0.440
   * - ff
     - 0.575
     - 0.496
     - 0.448
   * - sf
     - 0.566
     - 0.489
     - 0.441
   * - fs
     - 0.574
     - 0.496
     - 0.447

The 40-sample Monte Carlo at tt gives sigma/mean of the ratio of 1.144 %,
against the hand calculation's 1.10 % (n = 1.9) and the 1.26 % limit of the
project's row. The two differ by 4 %, which is inside the 11 % standard error
of a 40-sample estimate.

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
