.. ------------------------------------------------------------------
.. mismatch_study.rst  fitted mismatch and the prediction test
.. ------------------------------------------------------------------

================
Mismatch study
================

1. Coefficients
===============

Thimo sizes every mirror from four numbers per device: A_VT, A_beta, the
slope factor n and the specific current I_SQ. They are fitted by
``thimo fit`` from a fixed-seed Monte Carlo of device pairs in the kit's
``tt_mm`` section, 40 runs at seed 7 over W in {0.5, 2, 8, 32} um by L in
{0.5, 2, 8, 20} um. n and I_SQ come from a least-squares fit of the ACM
gm/ID relation over i_f 0.05 to 100 on the sizes with L of 2 um or more.

The fitted values are compared with the kit's model card in the table below.
They were made by ``thimo fit --device DEVICE --runs 40 --seed 7 --corner tt``
and are committed under ``fits/``.

.. list-table:: Fitted coefficients, tt
   :header-rows: 1
   :widths: 22 14 14 14 14 16

   * - Device
     - A_VT (mV um)
     - model card (mV um)
     - A_beta (% um)
     - n
     - I_SQ (nA)
   * - ``pfet_g5v0d10v5``
     - 11.89
     - 12.0
     - 1.54
     - 1.829
     - 48.5
   * - ``nfet_g5v0d10v5``
     - 8.03
     - 8.2
     - 0.59
     - 1.970
     - 156.3

A_VT lies 1 and 2 % under the card. The kit has no current-factor term, so
A_beta should be near zero, and the test bound is 0.5 % um. Both devices
miss it. The kit's V_T also enters its mobility degradation, so in strong
inversion the spread of a pair is a few percent larger than gm/ID times
sigma_VT, and the non-negative solve books that excess as A_beta. The miss
is listed in ``signoff/pending`` with its figure. The rms error of the ACM
gm/ID fit is 6.7 % (pMOS) and 7.1 % (nMOS).

2. Prediction test
==================

For each device and each i_f in {0.05, 1, 3, 10, 100} Thimo sizes a square
1:1 mirror for a pair sigma of 2 % with the EKV form and the committed fit,
and biases it at i_f I_SQ W/L. All ten mirrors of a device run as 200 copies
each in one deck of the ``tt_mm`` section at seed 11, with every output drain
held at its diode's voltage. The Monte Carlo sigma is that of
ln(I_out/I_in) over the copies. The test holds sigma_pred/sigma_MC - 1
within 30 % at every point, and the points 0.05, 1 and 100 are the
specification's.

The table below was printed by ``python3 -m thimo.prediction --device
DEVICE`` (200 copies, seed 11). The error of the simpler form is shown for
comparison. The standard error of a 200-copy sigma is 5 %.

.. list-table:: Predicted against simulated pair sigma
   :header-rows: 1
   :widths: 14 7 10 10 10 10 13 13

   * - Device
     - i_f
     - W = L (um)
     - EKV (%)
     - simpler (%)
     - MC (%)
     - EKV/MC - 1
     - simpler/MC - 1
   * - pMOS
     - 0.05
     - 17.59
     - 2.000
     - 2.000
     - 1.901
     - +5.2 %
     - +5.2 %
   * - pMOS
     - 1
     - 14.84
     - 1.999
     - 1.989
     - 2.046
     - -2.3 %
     - -2.8 %
   * - pMOS
     - 3
     - 12.13
     - 2.000
     - 1.961
     - 2.415
     - -17.2 %
     - -18.8 %
   * - pMOS
     - 10
     - 8.77
     - 2.000
     - 1.894
     - 2.380
     - -16.0 %
     - -20.4 %
   * - pMOS
     - 100
     - 3.97
     - 2.000
     - 1.711
     - 1.596
     - +25.3 %
     - +7.2 %
   * - nMOS
     - 0.05
     - 11.02
     - 1.998
     - 1.998
     - 1.851
     - +7.9 %
     - +7.9 %
   * - nMOS
     - 1
     - 9.29
     - 1.999
     - 1.989
     - 2.084
     - -4.1 %
     - -4.6 %
   * - nMOS
     - 3
     - 7.59
     - 1.998
     - 1.960
     - 2.212
     - -9.7 %
     - -11.4 %
   * - nMOS
     - 10
     - 5.48
     - 1.997
     - 1.890
     - 2.005
     - -0.4 %
     - -5.7 %
   * - nMOS
     - 100
     - 2.43
     - 1.999
     - 1.695
     - 1.630
     - +22.6 %
     - +3.9 %

Every point lies within 30 %, so no ``thimo:prediction:`` row is pending.
The widest are i_f 100, at +25 % (pMOS) and +23 % (nMOS).

3. Why the EKV form reads high in strong inversion
==================================================

The kit puts all MOS mismatch on one ``delvto`` per device. A lumped
threshold shift moves the drain current by dI/I = (gm/ID) dV_T, so the
Monte Carlo sigma follows (gm/ID)^2, and with the ACM relation that is the
simpler form's factor (2/(sqrt(1+i_f)+1))^2. The EKV form's ln(1+i_f)/i_f
describes fluctuations spread along the channel, which weigh more in strong
inversion. Both factors meet in weak inversion. At i_f = 100 the EKV factor
is 1.41 times the simpler one, so the EKV prediction reads 19 % high from the
form alone. The fitted A_beta adds about 4 % (pMOS) and 1.5 % (nMOS) there,
and together they account for most of the +25 % and +23 % in the table.

The simpler form is still not exact, because the fitted n and I_SQ give the
kit's gm/ID only to within the fit's residual. The kit's own gm/ID at each
bias point was read with ``ngspice -b benches/prediction_gmid.spice`` (tt,
without mismatch, every drain tied to its gate). The table below sets it
against the fitted ACM curve and against the gm/ID that the Monte Carlo
sigma implies with the card's A_VT, sigma_MC/(sqrt(2) A_VT/sqrt(WL)).

.. list-table:: gm/ID at the prediction points (1/V)
   :header-rows: 1
   :widths: 14 7 12 12 12 16

   * - Device
     - i_f
     - ACM fit
     - kit
     - from MC
     - kit/ACM
   * - pMOS
     - 0.05
     - 20.88
     - 20.02
     - 19.70
     - 0.96
   * - pMOS
     - 1
     - 17.51
     - 17.96
     - 17.89
     - 1.03
   * - pMOS
     - 3
     - 14.09
     - 15.48
     - 17.26
     - 1.10
   * - pMOS
     - 10
     - 9.79
     - 11.10
     - 12.30
     - 1.13
   * - pMOS
     - 100
     - 3.83
     - 3.49
     - 3.73
     - 0.91
   * - nMOS
     - 0.05
     - 19.39
     - 17.66
     - 17.59
     - 0.91
   * - nMOS
     - 1
     - 16.26
     - 17.55
     - 16.69
     - 1.08
   * - nMOS
     - 3
     - 13.08
     - 14.79
     - 14.48
     - 1.13
   * - nMOS
     - 10
     - 9.09
     - 10.14
     - 9.47
     - 1.12
   * - nMOS
     - 100
     - 3.55
     - 3.28
     - 3.42
     - 0.92

The ACM curve reads the kit's gm/ID 10 to 13 % low at i_f 3 and 10 and 4 to
9 % high at 0.05 and 100, which is the shape of the fit's residual. That
explains most of the negative errors at i_f 3 and 10. The gm/ID implied by
the Monte Carlo lies within 7 % of the kit's at eight points. At pMOS i_f 3
and 10 it is 11 to 12 % above, about two standard errors of a 200-copy
sigma, and at i_f 100 it is 4 to 7 % above, where the fit also found the
pair spread over gm/ID sigma_VT.

4. Planted fault
================

The patch ``tests/faults/inverted_log_term.patch`` returns i_f/ln(1+i_f) in
place of ln(1+i_f)/i_f. Sizing and prediction then share the wrong factor,
so the prediction stays at 2 % while the drawn area grows about 4.7 times at
i_f 3 and 17 times at i_f 10. The sign-off faults check applies the patch to
a copy and runs the prediction test there
(``python3 -m pytest -q tests/test_prediction.py -k test_point``). In the run
of ``signoff run signoff/osc.toml --only faults`` it failed at the points in
the table below and passed at i_f 0.05 for both devices, so the fault is
caught.

.. list-table:: Prediction test on the patched copy
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - i_f
     - pMOS MC (%)
     - pMOS EKV/MC - 1
     - nMOS MC (%)
     - nMOS EKV/MC - 1
   * - 1
     - 1.525
     - +31.1 %
     - 1.446
     - +38.3 %
   * - 3
     - 0.955
     - +109.3 %
     - 1.020
     - +95.9 %
   * - 10
     - 0.518
     - +285.9 %
     - 0.514
     - +288.6 %
   * - 100
     - 0.077
     - +2514 %
     - 0.075
     - +2555 %

The predicted sigma is 2.0 % at every point. At i_f 1 the patched ratio lies
only 0.2 (pMOS) and 1.3 (nMOS) standard errors past the bound, so the catch
rests on i_f 3 and 10. The patched deck holds up to five series units
a side, and because ngspice's set-up time grows faster than the number of
kit instances, the patched test took 548 s against 95 s for the clean one.
