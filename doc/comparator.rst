.. ------------------------------------------------------------------
.. comparator.rst  comparator datasheet, hand sizing and layout
.. ------------------------------------------------------------------

===========
Comparator
===========

1. Design
=========

The comparator compares the ramp on ``inp`` with the threshold voltage on
``inn`` and sets the reset latch when the ramp crosses it. Its trip and
release delays form most of the oscillator's dead time, so the design holds
the change of that dead time over supply, corner and temperature, and keeps
its edges sharp enough that no logic gate after it draws a large crowbar
current.

The input stage is a pMOS pair with its bulk on the common source node
``tail``, which keeps the pair in saturation for inputs from 0 V to 0.85 V at
2.7 V. Each side of the pair is two parallel units (``M1a`` and ``M1b`` on
``inp``, ``M2a`` and ``M2b`` on ``inn``), so that the pair can be placed as a
common centroid. Its tail (``Mt``) is fed from ``bp`` at about 61 nA. Its load
is an nMOS mirror, also of two units a side (``M3a`` and ``M3b`` on the diode
side ``d1``, ``M4a`` and ``M4b`` on ``o1``). Node ``o1`` rises when ``inp``
passes ``inn``.

The unit sizes of the pair and the load are written by
``thimo size designs/osc.yaml`` (commit b9343e1). It picks the inversion level
of each for the least gate area that meets the offset target of section 2.1
at 31 nA a side. The pair runs in weak inversion (i_f = 0.0747) and the load
in moderate inversion (i_f = 1.78), and the four sides hold 52.93 um² of gate
in all. The hand-sized comparator that came before (commit 8588289) had one
device a side, a 6 / 5 um pair on a 0.6 / 20 um load, with 84 um² of gate.
``thimo size`` also checks the headroom by operating points at ss, -40 C and
2.7 V, where it printed the values in the table below.

.. list-table:: Headroom at ss, -40 C, 2.7 V, printed by thimo size
   :header-rows: 1
   :widths: 50 20

   * - Quantity
     - Value
   * - V_SG of the pair
     - 1.051 V
   * - V_GS of the load
     - 0.949 V
   * - headroom of the pair
     - 0.553 V
   * - headroom of the tail
     - 0.799 V
   * - least headroom allowed
     - 0.2 V

The second stage is an nMOS common-source device (``M5``) on ``o1`` with a
pull-up starved from ``bp`` (``M6``, about 430 nA). Node ``o2`` falls fast on
the trip, because ``M5`` can sink far more than ``M6`` delivers, and rises at
the starved current on the release. ``M6`` conducts only while the comparator
is tripped, which is at most about 6 % of the cycle on the bench of section 3
(run B).

The output stage is regenerative and starved on both sides. Each inverter
(``M7`` to ``M10``, ``M11`` to ``M14``, ``M15`` to ``M18`` and ``M19`` to
``M22``) has its pull-up in series with a pMOS on ``bp`` and its pull-down in
series with an nMOS on ``bn``, so none of them draws more than its starve
current while its input is slow, and none draws static current. The
inverters on ``o3`` and ``o4`` form a latch with the weak feedback inverter
``M15`` to ``M18``, which the first inverter overdrives by a factor of about
four. The latch gives hysteresis, and once it flips, the feedback adds to the
edge. The starve currents grow along the chain, from about 310 to 430 nA on
``o3`` to about 2 uA on ``out``, so every node is driven several times faster
than its input moved. ``M6``, ``M7`` and ``M10`` were sized up from
0.42 / 2 um, 0.42 / 2 um and 9 / 1 um in commit 44b2862, after the extracted
comparator had shown that the wiring of ``o2`` and ``o3`` slowed it and made
its delays follow the supply (section 6.4). Sections 2 to 5 give the figures
of the design before that change.

The ports are listed in the table below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Function
   * - ``vdd``
     - supply
     - sources, n-wells of the tail and the output stage
   * - ``vss``
     - ground
     - nMOS sources and bulks
   * - ``inp``
     - input
     - ramp, 0 to about 0.85 V
   * - ``inn``
     - input
     - threshold voltage
   * - ``bp``
     - input
     - pMOS gate line from the bias reference
   * - ``bn``
     - input
     - nMOS gate line from the bias reference
   * - ``out``
     - output
     - high while ``inp`` is above ``inn``

The devices are listed in the table below, with the current of each starving
device at tt, 27 C and 3.3 V with its drain at 1.65 V. The currents were
printed by ``signoff sim signoff/osc.toml hand --schematic --corner tt``
(``benches/hand.spice``) on the schematic of the sized design, commit b9343e1.

.. list-table:: Devices
   :header-rows: 1
   :widths: 22 14 14 16 34

   * - Instances
     - Device
     - W / L (um)
     - Starve current
     - Function
   * - ``Mt``
     - pMOS
     - 6.6 / 20
     - 61 nA
     - tail
   * - ``M1a``, ``M1b``, ``M2a``, ``M2b``
     - pMOS
     - 6.12 / 1.43
     -
     - input pair, two units a side, bulk on ``tail``
   * - ``M3a``, ``M3b``, ``M4a``, ``M4b``
     - nMOS
     - 0.5 / 8.96
     -
     - load mirror, two units a side
   * - ``M5``
     - nMOS
     - 0.42 / 0.5
     -
     - second stage
   * - ``M6``
     - pMOS
     - 0.42 / 1
     - 431 nA
     - second-stage pull-up
   * - ``M7``, ``M10``
     - pMOS, nMOS
     - 0.42 / 1, 18 / 1
     - 431 nA, 314 nA
     - starving of the inverter ``o2`` to ``o3``
   * - ``M11``, ``M14``
     - pMOS, nMOS
     - 0.42 / 0.5, 5 / 0.5
     - 1.84 uA, 0.54 uA
     - starving of the inverter ``o3`` to ``o4``
   * - ``M15``, ``M18``
     - pMOS, nMOS
     - 0.42 / 8, 2 / 1
     - 33 nA, 35 nA
     - starving of the feedback inverter ``o4`` to ``o3``
   * - ``M19``, ``M22``
     - pMOS, nMOS
     - 1 / 0.5, 25 / 0.5
     - 3.7 uA, 2.2 uA
     - starving of the output inverter ``o4`` to ``out``
   * - ``M8``, ``M9``, ``M12``, ``M13``, ``M16``, ``M17``, ``M20``, ``M21``
     - pMOS, nMOS
     - 0.42 / 0.5
     -
     - inverter switches

The currents of ``M6``, ``M7`` and ``M10`` were printed by the same bench on
commit 44b2862, which holds a 0.42 / 1 um pMOS and an 18 / 1 um nMOS for them;
before the change they were 155 nA, 155 nA and 158 nA. The nMOS current
doubles with the width, and the pMOS current grows by 2.8 times for half the
length, more than the square law gives, because a 1 um channel of this device
is short enough to lower its threshold. The other starving devices and the
tail are those of the hand-sized comparator. Their pMOS currents read one
unit lower in the last digit given than they did for it (61 nA against 62 nA
on ``Mt``, 1.84 uA against 1.85 uA on ``M11``), so the change is in ``bp``.
Their nMOS currents are the same to the digits given.

The starving devices of L = 0.5 um follow ``bp`` and ``bn`` loosely over the
corners, because their threshold differs from that of the long devices in the
bias reference. Their currents only set edge rates, which the tables of
section 4 hold over every corner.

2. Hand calculation
===================

2.1 Input offset
----------------

The offset is the mismatch of the pair and of the load referred to the
input, where the load's threshold mismatch is scaled by the ratio of the
transconductances. With A the gate area of one side (both units), the offset
is given below.

::

   sigma² = (2/A_pair) (A_VT,p² + (A_beta,p/(gm/ID)_p)²)
          + (2/A_load) (A_VT,n² ((gm/ID)_n/(gm/ID)_p)² + (A_beta,n/(gm/ID)_p)²)

The gm/ID of each side follows from the fitted n and I_SQ at tt by the ACM
relation gm/ID = 2/(n U_T (1 + sqrt(1 + i_f))), with U_T taken at 300.15 K
and 31 nA a side. ``thimo size`` holds this sigma to the tighter of two
targets. The comparator's 1.0 % share of the frequency budget, divided by the
charge-time fraction 0.906 and taken of V_th = 0.6 V, gives 6.622 mV. The
6 mV row of section 5, divided by 1 + 2/sqrt(78) = 1.226 so that a 40-sample
sigma can read two standard errors high and still meet it, gives 4.892 mV.
The second is the target. The values used are listed in the table below.

.. list-table:: Offset inputs
   :header-rows: 1
   :widths: 24 18 18 40

   * - Quantity
     - Input pair
     - Load
     - Source
   * - A_VT
     - 11.89 mV um
     - 8.03 mV um
     - fits at tt
   * - A_beta
     - 1.54 % um
     - 0.59 % um
     - fits at tt
   * - n, I_SQ
     - 1.829, 48.5 nA
     - 1.971, 156.3 nA
     - fits at tt
   * - units, W / L
     - 2 x 6.12 / 1.43 um
     - 2 x 0.5 / 8.96 um
     - ``thimo size``
   * - A
     - 17.50 um²
     - 8.96 um²
     - both units of a side
   * - i_f
     - 0.0747
     - 1.78
     - 31 nA / (I_SQ x 2 W/L)
   * - gm/ID
     - 20.8 /V
     - 14.7 /V
     - ACM relation
   * - sigma(V_T)
     - 2.842 mV
     - 2.682 mV
     - A_VT / sqrt(A)
   * - current term
     - 0.177 mV
     - 0.095 mV
     - A_beta / ((gm/ID)_p sqrt(A))

The offset is then sigma = sqrt(2 x (2.842² + 0.177²) + 2 x ((0.709 x
2.682)² + 0.095²)) mV = 4.84 mV, where 0.709 is the ratio of the load's gm/ID
to the pair's. This is the 4.844 mV that ``thimo size`` printed, 1 % under
its target. Taken alone, the pair gives 4.03 mV and the load 2.69 mV, which
add in squares. The A_beta terms add only 0.01 mV. The earlier form of this
section left them out and gave 3.57 mV for the hand-sized comparator, which
they would change by less than 0.01 mV. The sized design trades offset for
gate area (52.93 um² against 84 um², 37 % less), so the hand value has grown
by 36 %.

The Monte Carlo of section 4 (run C) gives 5.58 mV, which is 15 % more than
the hand value (26 % more for the hand-sized comparator, 3.57 mV against
4.50 mV). A 40-sample sigma has a standard error of about 11 %, and the hand
value leaves out the second stage and the spread of the trip delay, which the
Monte Carlo contains. The ratio of the transconductances also differs from
the ACM relation. The operating point of the hand bench named in section 1
gives 0.481 uS on a load side against 0.649 uS on a pair side, a ratio of
0.742, and with it the hand value becomes 4.91 mV, which run C exceeds by
14 %. The two agree well enough to catch a factor of 2.

2.2 Trip delay
--------------

After the crossing, the input difference grows at the ramp slope s, and the
first stage delivers gm s t into ``o1``. Half of that current passes the load
mirror, whose pole delays it by tau_m = C_d1/gm_3. The trip comes when ``o1``
has risen from near 0 V to the level V_sw at which ``M5`` sinks the current
of ``M6``. Charge balance then gives
t_1 = (tau_m + sqrt(4 A - tau_m²))/2 with A = 2 C_o1 V_sw/(gm s). The node
capacitances, the transconductances and the threshold of ``M5`` are those
that ngspice reports at the balanced operating point (tt, 27 C, 3.3 V, both
inputs at 0.6 V) in the hand bench named in section 1, and each figure of the
pair and the load is the sum over the two units of a side. V_sw is taken as
the threshold of ``M5``. The values used are listed in the table below.

.. list-table:: Delay inputs
   :header-rows: 1
   :widths: 24 20 56

   * - Quantity
     - Value
     - Source
   * - s
     - 41.4 mV/us
     - bench ramp at 0.6 V
   * - gm of one input side
     - 0.649 uS
     - operating point, ``M2a`` and ``M2b``, 30.8 nA
   * - gm_3
     - 0.481 uS
     - operating point, ``M4a`` and ``M4b``
   * - C_o1
     - 8.6 fF
     - drain junction and overlap of ``M2a``, ``M2b``, ``M4a`` and ``M4b``,
       gate of ``M5``
   * - C_d1
     - 45.1 fF
     - gates of the four load units, drain junction of ``M3a`` and ``M3b``,
       drain junction and overlap of ``M1a`` and ``M1b``
   * - V_sw
     - 0.795 V
     - threshold of ``M5``

With these values tau_m = 93.8 ns, A = 0.509 us² and t_1 = 0.76 us. For the
hand-sized comparator they were 155 ns, 0.296 us² and 0.62 us. The mirror
pole is faster because C_d1 fell from 54 fF to 45.1 fF and gm_3 rose from
0.351 uS to 0.481 uS, but C_o1 grew from 4.5 fF to 8.6 fF, and that sets most
of t_1. The inverter on ``o2`` then charges an estimated 5 fF at 155 nA to
mid-supply in about 50 ns, and the faster stages after it add about 15 ns, so
the hand estimate of the trip delay is 0.82 us.

Run B gives 0.796 us at the same condition (section 4), so the hand estimate
is now 3 % long, where it was 21 % short for the hand-sized comparator
(0.68 us against 0.857 us). The simulated trip delay fell by 7 % while the
hand estimate rose by 21 %, so the estimate does not follow this change of
size, and the close agreement at this size does not confirm the model. The
Miller capacitance of ``M5`` that it leaves out would only lengthen it
further, and the runs do not show which of its other simplifications moved.
It still catches a factor of 2.

3. Bench
========

The comparator bench (``benches/comparator.spice``) feeds the comparator from
the bias reference on a supply of its own and holds ``inn`` at the parameter
``vth``. A ramp on ``inp`` repeats at 61 kHz (16.39 us): 0.3 us at 0 V, a rise
that crosses ``vth`` after 14.49 us (41.4 mV/us at 0.6 V, scaled with
``vth``), 1.5 us past the crossing, and a fall to 0 V in 0.1 us as the
discharge switch would pull it. A minimum 5 V inverter (W = 0.42 um,
L = 0.5 um) on its own supply loads ``out``. The figures are taken from the
second of two cycles, and every edge is searched from the start of its ramp.
The tripped current is averaged from 0.1 us after the trip to the discharge,
so a trip later than 1.35 us after the crossing prints no current and fails
the run.

The figures are given in the table below.

.. list-table:: Figures of the comparator bench
   :header-rows: 1
   :widths: 22 64

   * - Figure
     - Meaning
   * - ``trip_us``
     - crossing of ``vth`` to ``out`` rising through mid-supply
   * - ``release_us``
     - ``inp`` falling through ``vth`` to ``out`` falling through mid-supply
   * - ``delay_us``
     - sum of the two
   * - ``vtrip_mv``
     - ``inp`` - ``vth`` when ``out`` rises, so its sigma over mismatch
       samples is the input offset
   * - ``idd_na``
     - comparator supply current averaged over the cycle
   * - ``crowbar_na``
     - charge of the cycle above the quiescent currents (idle and tripped,
       each over its own time), plus the charge of the minimum gate, at 61 kHz
   * - ``q_rise_fc``, ``q_fall_fc``
     - charge drawn by the minimum gate on the rising and falling edge of
       ``out``

A second bench (``benches/comparator_rows.spice``) holds the cell's own rows
on its extracted netlist. It has the same ramp, load and edge search, but
``bp`` and ``bn`` come from fixed currents into diode-connected kit devices of
the bias reference's sizes (four stacks of three 2.17 / 19.64 um pMOS units
and one 16 / 8 um nMOS), since a row on an extracted cell may hold no cell
that is not laid out, and the bias reference is not. The currents are the
reference's 40 nA a branch at 27 C and follow absolute temperature, as its
unit current does before the resistor's temperature coefficient. The bench
runs the ramp at three supplies within one run: the corner supply less
0.6 V, the corner supply and the corner supply plus 0.3 V (2.7, 3.3 and
3.6 V at the specification's corners). Every supply of the deck takes the
level, and each level is a transient of its own from its own operating
point, with the run's mismatch kept. It prints the trip plus release at
each level (``delay_low_us``, ``delay_middle_us``, ``delay_high_us``) and
their greatest less their least (``delay_change_us``), so that a row on the
change is judged on the figure of one run, and at the middle level the
trip, release, trip level, supply current and crowbar current as
``benches/comparator.spice`` measures them. A level whose second cycle lacks
its trip or its release prints no figure at all, and a middle level that
trips too late for the window of tripped current prints no current. Its
tests (``tests/test_benches.py``) run it on a stand-in whose trip moves with
the level (rising, falling, and greatest at the middle level), with the
trip missing at the lowest or the highest level, against
``comparator.spice`` on the same edges, and with a trip just inside and
just past the window of tripped current. The last case failed on the
bench's first form, which kept its figures in vectors made by ``vector(n)``;
ngspice fills those with 0 to n - 1, so a late trip printed a supply current
of 3 nA.

4. Simulated figures
====================

The tables of this section and of section 5 describe the output stage before
the change of section 6.4. The delay and current tables come from run B, made
on the schematic of the sized design (commit b9343e1) at the five corners of the specification and at
every temperature, supply and threshold voltage named. Run B was printed by
the command below.

::

   signoff sim signoff/osc.toml comparator --schematic --at vdd=2.7,3.3,3.6 --at temp=-40,27,85 --at vth=0.3,0.6,0.85

The comparator tripped and released at all 135 conditions, at most 1.166 us
after the crossing. The delays are given in the table below, with ``vth`` in
volts in the column heads.

.. table:: Trip and release delays (us) at vth of 0.3, 0.6 and 0.85 V, run B

   ======  ========  =======  ========  ========  =========  ===========  ===========  ============
   Corner  Temp (C)  vdd (V)  trip 0.3  trip 0.6  trip 0.85  release 0.3  release 0.6  release 0.85
   ======  ========  =======  ========  ========  =========  ===========  ===========  ============
   tt           -40      2.7     1.119     0.901      0.808        0.140        0.120         0.111
   tt           -40      3.3     1.125     0.913      0.820        0.142        0.123         0.115
   tt           -40      3.6     1.130     0.919      0.828        0.143        0.124         0.117
   tt            27      2.7     0.959     0.783      0.703        0.124        0.110         0.104
   tt            27      3.3     0.969     0.796      0.716        0.126        0.113         0.107
   tt            27      3.6     0.973     0.802      0.722        0.127        0.114         0.108
   tt            85      2.7     0.879     0.730      0.657        0.119        0.108         0.102
   tt            85      3.3     0.889     0.742      0.670        0.121        0.111         0.105
   tt            85      3.6     0.894     0.748      0.676        0.122        0.112         0.106
   ss           -40      2.7     1.151     0.928      0.831        0.143        0.125         0.117
   ss           -40      3.3     1.161     0.941      0.846        0.147        0.129         0.123
   ss           -40      3.6     1.166     0.949      0.855        0.148        0.132         0.125
   ss            27      2.7     0.989     0.807      0.723        0.125        0.114         0.108
   ss            27      3.3     1.001     0.821      0.738        0.128        0.117         0.113
   ss            27      3.6     1.007     0.828      0.747        0.130        0.119         0.114
   ss            85      2.7     0.910     0.753      0.677        0.119        0.110         0.105
   ss            85      3.3     0.922     0.767      0.692        0.122        0.113         0.109
   ss            85      3.6     0.929     0.774      0.700        0.123        0.115         0.110
   ff           -40      2.7     1.089     0.882      0.791        0.138        0.117         0.107
   ff           -40      3.3     1.098     0.893      0.803        0.139        0.119         0.111
   ff           -40      3.6     1.100     0.899      0.809        0.139        0.120         0.112
   ff            27      2.7     0.929     0.763      0.686        0.124        0.108         0.102
   ff            27      3.3     0.939     0.774      0.698        0.126        0.111         0.104
   ff            27      3.6     0.943     0.779      0.704        0.127        0.112         0.106
   ff            85      2.7     0.849     0.708      0.639        0.121        0.107         0.100
   ff            85      3.3     0.858     0.720      0.651        0.123        0.110         0.102
   ff            85      3.6     0.863     0.726      0.657        0.123        0.110         0.103
   sf           -40      2.7     1.100     0.894      0.804        0.183        0.138         0.124
   sf           -40      3.3     1.096     0.891      0.801        0.189        0.148         0.134
   sf           -40      3.6     1.091     0.891      0.801        0.192        0.152         0.139
   sf            27      2.7     0.914     0.750      0.675        0.156        0.131         0.119
   sf            27      3.3     0.919     0.758      0.684        0.161        0.138         0.125
   sf            27      3.6     0.921     0.759      0.686        0.164        0.141         0.129
   sf            85      2.7     0.820     0.685      0.620        0.146        0.128         0.117
   sf            85      3.3     0.835     0.700      0.634        0.151        0.133         0.122
   sf            85      3.6     0.841     0.703      0.638        0.153        0.135         0.125
   fs           -40      2.7     1.146     0.928      0.831        0.110        0.104         0.101
   fs           -40      3.3     1.145     0.932      0.837        0.112        0.107         0.103
   fs           -40      3.6     1.144     0.935      0.841        0.113        0.108         0.105
   fs            27      2.7     0.985     0.813      0.730        0.099        0.096         0.092
   fs            27      3.3     0.988     0.821      0.738        0.101        0.098         0.095
   fs            27      3.6     0.989     0.824      0.742        0.102        0.099         0.096
   fs            85      2.7     0.887     0.764      0.688        0.094        0.094         0.090
   fs            85      3.3     0.890     0.771      0.696        0.097        0.096         0.092
   fs            85      3.6     0.891     0.775      0.701        0.099        0.097         0.093
   ======  ========  =======  ========  ========  =========  ===========  ===========  ============

At tt, 27 C, 3.3 V and ``vth`` = 0.6 V, the trip delay is 0.796 us and the
release delay 0.113 us, 0.909 us in all. For the hand-sized comparator they
were 0.857 us, 0.133 us and 0.99 us, so the trip is 7 % shorter, the release
15 % shorter and the sum 8 % shorter. The largest sum is 1.313 us (ss,
-40 C, 3.6 V, ``vth`` = 0.3 V), and at ``vth`` = 0.6 V it is 1.080 us (ss,
-40 C, 3.6 V), against 1.401 us and 1.145 us before. The sum changes by at
most 0.032 us from 2.7 V to 3.6 V at any corner, temperature and threshold
(ss, -40 C, ``vth`` = 0.85 V), and spreads by at most 0.328 us over the
corners and temperatures at one supply and threshold (2.7 V,
``vth`` = 0.3 V). Both have grown from the 0.030 us and 0.290 us of the
hand-sized comparator and stay within their targets (section 5).

The supply current and the crowbar current are given in the table below. The
worst columns take the largest value over the three threshold voltages, and
the gate charge column the larger edge.

.. table:: Supply current and crowbar (nA), run B

   ======  ========  =======  ===============  =================  ================  ==================  =======================
   Corner  Temp (C)  vdd (V)  supply at 0.6 V  supply, worst vth  crowbar at 0.6 V  crowbar, worst vth  gate charge, worst (fC)
   ======  ========  =======  ===============  =================  ================  ==================  =======================
   tt           -40      2.7             52.2               52.4               5.5                 6.4                       15
   tt           -40      3.3             57.0               57.2               8.6                 9.0                       10
   tt           -40      3.6             59.5               59.7              13.6                14.8                       64
   tt            27      2.7             74.0               74.1               7.3                 8.1                       23
   tt            27      3.3             78.9               79.1              10.8                12.8                       37
   tt            27      3.6             81.4               81.7              14.5                14.5                       42
   tt            85      2.7             89.3               89.4               9.6                 9.7                       35
   tt            85      3.3             94.4               94.4              12.8                13.5                       37
   tt            85      3.6             97.0               97.1              14.7                16.7                       56
   ss           -40      2.7             52.0               52.1               6.2                 7.1                       24
   ss           -40      3.3             56.3               56.4              10.2                10.4                       49
   ss           -40      3.6             58.5               58.6               9.2                12.1                       40
   ss            27      2.7             74.2               74.4               8.3                 8.3                       26
   ss            27      3.3             78.7               78.9               9.4                10.8                       37
   ss            27      3.6             81.1               81.3              13.1                14.5                       57
   ss            85      2.7             89.8               89.9               7.1                 7.8                       13
   ss            85      3.3             94.5               94.6              10.2                11.7                       30
   ss            85      3.6             97.0               97.1              15.2                16.1                       58
   ff           -40      2.7             53.2               53.4               6.8                 7.5                       13
   ff           -40      3.3             58.9               59.1              13.5                13.5                       48
   ff           -40      3.6             62.2               62.3              16.9                16.9                       46
   ff            27      2.7             74.2               74.3               9.2                 9.2                       25
   ff            27      3.3             79.8               79.9              11.8                12.2                       10
   ff            27      3.6             82.7               83.0              14.9                16.7                       47
   ff            85      2.7             89.3               89.4              10.8                10.8                       34
   ff            85      3.3             94.8               95.4              13.7                16.5                       43
   ff            85      3.6             98.1               98.7              18.9                20.7                       73
   sf           -40      2.7             53.2               53.3              10.3                10.3                       22
   sf           -40      3.3             58.6               58.6              11.3                11.9                       11
   sf           -40      3.6             61.9               61.9              15.4                15.4                       35
   sf            27      2.7             74.0               74.3               9.3                10.9                       37
   sf            27      3.3             80.9               81.0              17.3                21.1                       81
   sf            27      3.6             84.4               84.5              17.7                17.7                       44
   sf            85      2.7             90.6               90.8               9.8                11.4                       20
   sf            85      3.3             97.7               98.2              15.0                16.4                       42
   sf            85      3.6            101.3              102.0              20.4                22.9                       68
   fs           -40      2.7             53.4               53.8               5.1                 5.4                        3
   fs           -40      3.3             57.3               57.8               7.6                10.2                       46
   fs           -40      3.6             59.5               59.8               9.2                11.9                       61
   fs            27      2.7             75.0               75.3               7.2                 7.2                       20
   fs            27      3.3             79.5               79.7               8.8                11.4                       43
   fs            27      3.6             81.8               82.0              13.1                13.1                       60
   fs            85      2.7             90.0               90.2               7.9                 8.7                       26
   fs            85      3.3             94.7               94.9              11.9                12.5                       44
   fs            85      3.6             97.1               97.4              12.3                14.3                       42
   ======  ========  =======  ===============  =================  ================  ==================  =======================

The comparator draws 78.9 nA at tt, 27 C and 3.3 V (62 nA idle and 225 nA
while tripped) and at most 102.0 nA (sf, 85 C, 3.6 V), within 0.1 nA of the
78.8 nA and 101.9 nA of the hand-sized comparator. The crowbar current is at
most 22.9 nA (sf, 85 C, 3.6 V, ``vth`` = 0.85 V), against 25.8 nA before. At
the two conditions of the crowbar target in section 5 it is at most 20.7 nA
(ff, 85 C, 3.6 V, 18.5 nA before) and 11.9 nA (fs, -40 C, 3.6 V, 12.2 nA
before). A minimum gate on ``out`` draws at most 81 fC per edge (sf, 27 C,
3.3 V), against 109 fC before.

The input offset was taken from 40 mismatch samples at tt, 27 C, 3.3 V and
``vth`` = 0.6 V. This is run C, made on the schematic of the sized design
(commit b9343e1) and printed by the command below.

::

   signoff sim signoff/osc.toml comparator --schematic --samples 40 --corner tt

The results are given in the table below.

.. list-table:: Mismatch at tt, 40 samples, run C
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - ``vtrip_mv``
     - 22.31
     - 45.61
     - 5.58
   * - ``trip_us``
     - 0.539
     - 1.102
     - 0.135
   * - ``release_us``
     - 0.103
     - 0.120
     - 0.0036
   * - ``idd_na``
     - 74.1
     - 85.7
     - 2.74
   * - ``crowbar_na``
     - 9.6
     - 14.0
     - 1.09

Against the hand-sized comparator, the sigma of ``vtrip_mv`` and of
``trip_us`` have both grown by 24 % (from 4.50 mV and 0.109 us), that of
``idd_na`` by 14 % (from 2.41 nA) and that of ``crowbar_na`` by 8 % (from
1.01 nA). That of ``release_us`` fell by 4 % (from 0.0038 us).

The spread of the trip delay over mismatch (0.135 us) is the offset divided
by the ramp slope (5.58 mV over 41.4 mV/us), so it enters the oscillator's
frequency mismatch through the comparator's share of the budget and not as a
separate term.

5. Targets
==========

The targets of the cell and their status are given in the table below.

.. list-table:: Targets
   :header-rows: 1
   :widths: 40 20 24 16

   * - Target
     - Limit
     - Simulated
     - Status
   * - change of trip plus release, 2.7 to 3.6 V
     - at most 0.15 us
     - 0.032 us (run B)
     - met
   * - spread of trip plus release over corners and temperatures
     - at most 0.5 us
     - 0.328 us (run B)
     - met
   * - input offset sigma, load included
     - at most 6 mV
     - 5.58 mV (run C)
     - met
   * - comparator with its output stage
     - about 110 nA
     - at most 102.0 nA (run B)
     - met
   * - crowbar at 61 kHz, ff 85 C 3.6 V and fs -40 C 3.6 V
     - at most 30 nA
     - 20.7 nA and 11.9 nA (run B)
     - met
   * - input range at 2.7 V
     - 0 to 0.85 V
     - trips at 0.3, 0.6 and 0.85 V (run B)
     - met

The offset row is met, as it was by the hand-sized comparator (4.50 mV), but
with less margin. Run C reads 7 % under the 6 mV row and 14 % above the
4.892 mV that ``thimo size`` held the hand value to, which is about 1.2
standard errors of a 40-sample sigma and inside the two that the target
allows for. At 5.58 mV the comparator takes about 0.84 % of f, within its
1.0 % share. On the same schematic the oscillator's sign-off benches give
sigma(f)/f = 1.214 % over 40 samples at tt, against the 2 % row and the
1.6 % target, and every corner row was met (oscillator datasheet, section 6).

The trip plus release of 0.909 us at 78.9 nA (run B) is shorter than the
1.19 us at about 100 nA that the feasibility study reached with ideal bias
currents (Thimo design review, section 3, DR-18). The resistor corners were
not run (bias reference datasheet, section 5). The layout and its planted
fault are in section 6.

6. Layout
=========

6.1 Drawing
-----------

The comparator is drawn by ``thimo layout`` from its netlist and from the
row placement in ``layout/cells.yaml``, which gives only the order of the
units, their orientation and their groups. Every size and every wire comes
from ``build/netlists/comparator.spice``. The groups are stacked from the
bottom as in the table below, each in a ring of its own.

.. list-table:: Groups of the comparator layout
   :header-rows: 1
   :widths: 22 18 60

   * - Group
     - Ring
     - Rows, bottom first
   * - output stages, pMOS
     - n-well on ``vdd``
     - starving devices and ``Mt``, then ``M6``, ``M8``, ``M12``, ``M16``
       and ``M20``
   * - output stages and load, nMOS
     - p+ substrate on ``vss``
     - ``M9``, ``M13``, ``M17`` and ``M21`` under their pMOS partners, the
       starving devices (``M22`` as two units of 12.5 um), and the load
       ``M3a M4a M4b M3b`` between dummies, with ``M5``
   * - input pair
     - n-well on ``tail``
     - ``M1a M2a M2b M1b`` between dummies, turned over so that the drains
       face the load

Each unit is a separate diffusion with its source and drain contact rows
at its ends. Its drain and gate face one channel and its source the other,
and every terminal reaches a met2 track in that channel through a met1
stub. A net on tracks in several channels is joined by a met3 riser near
its terminals. The nets ``o1``, ``d1``, ``o2``, ``o3``, ``o4`` and ``out``
are local: each takes one track in the channel that both of its sides
face, and no riser. A gate of 2 um or more is contacted only at its channel
end, which keeps the long gates of the load off ``d1``. Source and drain
rows stop at li1, and met1 reaches them only under each stub. The rings on
``vdd`` and ``vss`` are tied to a track between two of their own rows, and
dummies are tied to their ring's net on their source side only. The
layout passes drc (the kit's KLayout deck and Magic's full rules), lvs and
pex in the sign-off run of ``.ci/run`` on a clean clone of commit bfee121.

Before the change of section 6.4, the drawn area was 4,033.3 um^2
(51.12 x 78.89 um) against the budget of 840
to 1,550 um^2 in the floorplan of the oscillator datasheet (section 8.1),
which it misses by a factor of 2.6. The widest rows are the pair (six
units of 6.12 um) and the starving nMOS devices (41 um of width in all),
and every group adds a ring and a channel of its own.

6.2 Wiring
----------

The wiring capacitance that the sign-off extraction of run L1 gives on each
node is listed in the table below, with the limit that the oscillator
datasheet (section 8.3) sets where it sets one. Each figure is the sum of that
node's capacitances to every other net.

.. list-table:: Extracted wiring of the comparator
   :header-rows: 1
   :widths: 16 20 20 44

   * - Node
     - Wiring (fF)
     - Limit (fF)
     - Largest parts
   * - ``o1``
     - 5.5
     - about 4
     - ``vss`` 1.4, ``d1`` 1.3, ``tail`` 1.2, ``inn`` 1.1
   * - ``d1``
     - 13.1
     - 
     - ``vss`` 9.2, mostly from the load's gates
   * - ``o2``
     - 8.0
     - 
     - ``vss`` 3.4, ``tail`` 1.2, ``o3`` 1.1
   * - ``o3``
     - 4.7
     - 
     - ``o4`` 1.9, ``o2`` 1.1, ``vss`` 1.0
   * - ``o4``
     - 4.9
     - 
     - ``o3`` 1.9, ``vss`` 1.3
   * - ``out``
     - 1.3
     - 
     - 
   * - ``tail``
     - 44.4
     - 
     - riser from ``Mt`` to the pair

6.3 Extracted figures
---------------------

The bench of section 3 was run on the extracted netlist and on the
schematic at every corner and at -40, 27 and 85 C (runs L1 and L2). The
figures at TT, 27 C are compared in the table below.

.. list-table:: Comparator at tt, 27 C, 3.3 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic (run L2)
     - Extracted (run L1)
     - Change
   * - trip delay (us)
     - 0.796
     - 1.264
     - +59 %
   * - release delay (us)
     - 0.113
     - 0.275
     - +143 %
   * - trip plus release (us)
     - 0.909
     - 1.540
     - +69 %
   * - supply current (nA)
     - 78.9
     - 90.8
     - +15 %
   * - crowbar current (nA)
     - 10.8
     - 30.1
     - +178 %

Over the corners and temperatures the schematic's trip plus release spans
0.830 to 1.070 us and the extracted one 1.377 to 1.892 us. At -40 C the
extracted comparator trips 1.43 to 1.51 us after the crossing, close to the
1.5 us at which the bench starts to discharge the input, and at ss it trips
only during that discharge (0.57 V on ``inp``). At -40 C the trip also
comes too late for the bench's window of tripped current, so no supply or
crowbar current is printed there. In the oscillator the ramp keeps rising
until the comparator trips, so the dead time would grow by about 0.6 us
(about 4 % of f at TT) rather than stop the oscillator.

The share of each node is shown in the table below, from runs of the
extracted netlist of run L1 at tt, 27 C with the wiring capacitances of one
node taken out (those to other nodes included). The trip delay on the
schematic is 0.795 us and on the extracted netlist with every wiring
capacitance taken out 0.795 us, so the devices themselves match.

.. list-table:: Trip delay with one node's wiring taken out
   :header-rows: 1
   :widths: 30 20 20 30

   * - Node taken out
     - Trip (us)
     - Release (us)
     - Trip per fF (ns)
   * - none
     - 1.264
     - 0.275
     - 
   * - ``o1``
     - 1.042
     - 0.256
     - 40
   * - ``o2``
     - 1.131
     - 0.125
     - 17
   * - ``o3``
     - 1.150
     - 0.203
     - 24
   * - ``d1``
     - 1.192
     - 0.260
     - 5.5
   * - ``o4``
     - 1.204
     - 0.248
     - 12
   * - ``tail``
     - 1.194
     - 0.292
     - 1.6

The hand model of section 2.2 with the extracted wiring added (C_o1 =
8.6 + 5.5 = 14.1 fF, C_d1 = 45.1 + 13.1 = 58.2 fF) gives tau_m = 121 ns,
A = 0.834 us^2 and t_1 = 0.97 us. The inverter on ``o2`` then charges about
13 fF at 155 nA to mid-supply in about 0.14 us, and with the later stages
the hand estimate is about 1.16 us, against 1.264 us extracted, 8 % short.
On the schematic it was 0.82 against 0.796 us.

The trip delay moves by 40 ns per fF on ``o1``, four times the 10 ns per fF
that the floorplan of the oscillator assumes. In the hand model t_1 grows
as the square root of C_o1, so its slope is t_1/(2 C_o1), 44 ns per fF at
the schematic's 8.6 fF, and the plan's figure was too low. With 5.5 fF on
``o1`` and 8.0 fF on ``o2`` no trip window placed from the schematic's
figures could hold the extracted comparator, and on the first form of the
supply-step bench (section 6.6) its trip plus release changed by up to
0.165 us from 2.7 to 3.6 V (ss, -40 C, run L6a), against 0.15 us, where the schematic changed by at most
0.03 us. Section 6.4 gives the change that followed.

A 300-sample run of the bench on the extracted netlist at tt (run L3)
gives a trip delay of 1.270 us on average with a sigma of 0.118 us. In 5
of the 300 samples the comparator trips only during the bench's
discharge. In the other 295 the trip level lies 52.2 mV above V_th on
average with a sigma of 5.32 mV, against 5.58 mV over the 40 samples of
run C on the schematic. That sigma holds the spread of the late trip as
well as the offset, and it lies above the 4.9 mV at which a 40-sample row
under 6 mV keeps two standard errors.

6.4 Output stage change and the cell's rows
-------------------------------------------

Copies of run L1's extracted deck were run at tt 27 C, ss -40 C, ff 85 C and
fs -40 C with one change each, outside CI. ``M6`` at L = 1 um took the
release at tt from 0.275 to 0.164 us, and ``M7`` at L = 1 um took the trip
from 1.264 to 1.057 us. A tail current 1.25 and 1.5 times as large shortened
the trip further but drew 117 and 134 nA at tt, over the 110 nA share of the
current budget, and was not taken. ``M5`` at W = 1 and 2 um made the trip
longer (1.135 and 1.170 us against 1.107 us with the other changes in),
because its gate adds to ``o1``. A pair of 2.04 / 4.29 um units, the same
gate area, moved the trip by 1 %. ``M6`` and ``M7`` at L = 1 um and ``M10``
at W = 18 um, which keeps the pull-down of ``o3`` near its pull-up, are the
change of commit 44b2862.

A placement with the pair and the output stage's pMOS rows side by side
above the nMOS rows, so that ``o1`` and ``o2`` to ``out`` would each meet in
one channel, was drawn on a scratch branch with a row placer that set groups
beside each other, and extracted. Its tracks run parallel in that channel,
so it read 9.5 fF on ``o1``, 5.8 fF on ``o2``, 7.4 fF on ``o3`` and 8.3 fF on
``o4``, and 1.374 us of trip plus release at tt against 1.250 us for the
committed placement. It was not kept, and the placer takes no such groups.

The comparator of commit 44b2862 was run on its schematic (run L4) and on its
extracted netlist (run L5), both fed from the bias reference, and the
supply-step bench in its first form, which was also fed from the reference,
on both (runs L7 and L6). The figures are given in the table below, at
3.3 V, with ``vth`` at 0.6 V; "change" is that bench's ``delay_change_us``.

.. table:: Comparator of commit 44b2862, schematic (runs L4, L7) and extracted (runs L5, L6)

   ======  ====  =====  =======  =====  =====  =======  =====  =======  =====  =====  =======  ======  ======
   Corner  Temp  Schematic                              Extracted                              Change
   ------  ----  -------------------------------------  -------------------------------------  --------------
            (C)   trip     rel.    sum    idd  crowbar   trip     rel.    sum    idd  crowbar    sch.    ext.
   ======  ====  =====  =======  =====  =====  =======  =====  =======  =====  =====  =======  ======  ======
   tt       -40  0.850    0.098  0.948   69.9      8.4  1.250    0.154  1.403   74.0     21.9   0.012   0.033
   tt        27  0.755    0.092  0.847   95.6     10.6  1.107    0.143  1.250  100.6     28.7   0.003   0.032
   tt        85  0.717    0.090  0.807  113.1     14.4  1.048    0.140  1.189  119.1     33.4   0.001   0.034
   ss       -40  0.872    0.099  0.971   67.9     10.5  1.292    0.173  1.466   71.5     22.2   0.010   0.036
   ss        27  0.774    0.093  0.867   93.8     10.6  1.142    0.157  1.299   98.3     25.9   0.001   0.035
   ss        85  0.734    0.091  0.824  111.5     12.3  1.082    0.151  1.233  116.7     30.4   0.004   0.036
   ff       -40  0.832    0.097  0.929   73.2      9.5  1.218    0.139  1.357   78.0     26.9   0.013   0.030
   ff        27  0.738    0.091  0.830   98.9     14.3  1.078    0.132  1.210  105.0     37.8   0.005   0.032
   ff        85  0.698    0.090  0.788  116.4     16.0  1.019    0.131  1.150  123.7     38.0   0.001   0.031
   sf       -40  0.815    0.120  0.936   65.7      8.1  1.202    0.160  1.362   72.9     25.6   0.015   0.034
   sf        27  0.716    0.112  0.828   91.1     10.7  1.060    0.165  1.225  100.7     29.2   0.002   0.050
   sf        85  0.673    0.109  0.782  110.5     16.3  0.999    0.161  1.160  121.1     41.0   0.006   0.052
   fs       -40  0.872    0.079  0.952   75.1     11.3  1.285    0.138  1.423   75.3     22.6   0.016   0.009
   fs        27  0.781    0.075  0.856  100.7     10.3  1.141    0.126  1.266  101.8     24.5   0.007   0.004
   fs        85  0.742    0.073  0.815  117.5     12.8  1.084    0.123  1.207  119.8     30.9   0.008   0.010
   ======  ====  =====  =======  =====  =====  =======  =====  =======  =====  =====  =======  ======  ======

Times are in us and currents in nA. At tt 27 C the change took the extracted
trip plus release from 1.540 to 1.250 us and the schematic's from 0.909 to
0.847 us. The extracted supply step now moves it by at most 0.052 us (sf,
85 C), a third of its earlier worst, and the extracted comparator draws
100.6 nA at tt, 27 C, against 90.8 nA before, because ``M6`` passes 431 nA
while the comparator is tripped. The extracted wiring of run L5 is that of
section 6.2 within 0.5 fF (``o2`` reads 8.5 fF). The drawn area grew to
4,683.1 um^2 (60.13 x 77.89 um), since ``M10`` widens the row of starving
devices.

The hand model of section 2.2 with the wiring of run L5 gives t_1 = 0.97 us
as before, since ``o1`` and ``d1`` are unchanged; the inverter on ``o2`` now
charges about 13 fF at 431 nA to mid-supply in about 50 ns, and with the
later stages the estimate is about 1.04 us against 1.107 us extracted, 6 %
short.

A 300-sample run on the extracted netlist at tt (run L8) tripped in every
sample, 46.2 mV above V_th on average, with a sigma of 4.63 mV; its first 40
samples read 4.87 mV. Nine samples tripped too late for the bench's window
of tripped current and printed no supply current.

A row on an extracted cell may hold no cell that is not laid out, so the
rows run on the rows bench of section 3, whose bias comes from fixed
currents into kit devices. Its figures on the extracted netlist (run L10)
and on the schematic (run L11) are given in the table below, at 3.3 V with
``vth`` at 0.6 V. The trip plus release is that of the middle level.

.. table:: Rows bench, schematic (run L11) and extracted (run L10)

   ======  ====  =====  ======  =====  =======  =====  ======  =====  =======
   Corner  Temp  Schematic                      Extracted
   ------  ----  -----------------------------  -----------------------------
            (C)    sum  change    idd  crowbar    sum  change    idd  crowbar
   ======  ====  =====  ======  =====  =======  =====  ======  =====  =======
   tt       -40  0.965   0.003   67.7      9.4  1.420   0.044   71.8     29.7
   tt        27  0.832   0.005   98.6     10.6  1.222   0.041  104.1     24.5
   tt        85  0.749   0.006  127.4     13.5  1.103   0.041  133.5     30.8
   ss       -40  1.008   0.001   63.2      9.9  1.509   0.047   66.7     23.9
   ss        27  0.868   0.006   93.3     10.2  1.296   0.045   98.0     28.5
   ss        85  0.784   0.009  121.3     12.0  1.167   0.045  126.6     28.7
   ff       -40  0.925   0.005   73.6     11.9  1.348   0.042   78.8     26.4
   ff        27  0.796   0.002  105.7     13.3  1.159   0.037  111.8     29.8
   ff        85  0.716   0.005  135.6     15.2  1.044   0.037  143.2     39.6
   sf       -40  0.952   0.008   63.6      8.1  1.372   0.038   70.9     23.7
   sf        27  0.810   0.005   93.9     10.2  1.186   0.050  102.9     31.6
   sf        85  0.723   0.008  123.9     16.0  1.066   0.053  133.7     34.0
   fs       -40  0.969   0.009   72.6      9.8  1.440   0.005   72.9     25.5
   fs        27  0.839   0.002  103.8     10.7  1.238   0.015  105.1     24.8
   fs        85  0.758   0.002  132.2     13.1  1.121   0.019  134.5     30.5
   ======  ====  =====  ======  =====  =======  =====  ======  =====  =======

Times are in us and currents in nA. Against the runs fed from the reference
the bias of fixed currents makes the extracted comparator 0.03 us faster at
tt, 27 C and the schematic's figures spread further over temperature
(0.716 to 1.008 us against 0.782 to 0.971 us), because the fixed currents
follow absolute temperature more closely than the reference's unit current
does. The crowbar at ff 85 C, 3.6 V and fs -40 C, 3.6 V reads 40.8 and
28.9 nA extracted and 18.0 and 10.1 nA on the schematic (run L12).

A 300-sample run of the rows bench on the extracted netlist at tt (run L13)
tripped in every sample, 44.8 mV above V_th on average, with a sigma of
5.24 mV, and its first 40 samples read 5.20 mV. Here the bias devices take
their own mismatch draws, as the reference's would. 5.24 mV lies above the
4.9 mV at which a 40-sample row under 6 mV keeps two standard errors, so
the offset row is not written.

A scratch run of ``thimo size`` whose hand sigma was scaled by 1.082, the
ratio of run L13's 5.24 mV to the 4.844 mV that the sizing printed, chose a
pair of 2 x 7.64 / 1.34 um a side and a load of 2 x 0.53 / 9.35 um
(60.77 um^2 of gate against 52.93 um^2), and a MIM side of 15.45 um, since
the dead time of its ramp run had changed with the output stage. Laid out
and extracted on a scratch branch, it passed drc and lvs, tripped 1.192 us
after the crossing at tt against 1.086 us (the wider pair adds drain
capacitance on ``o1``), and read a trip level sigma of 4.65 mV over 298 of
300 samples (run L14). The other two samples tripped only after the
bench's ramp had begun to fall, 1.51 and 1.54 us after the crossing, and
took the sigma of all 300 to 15.9 mV. A larger pair trades the offset for
late trips, so it was not kept, and neither was the scaling, since it
would have changed the committed sizes.

The cell's own rows on the extracted netlist, in ``signoff/osc.toml``, are
listed in the table below with the figures of runs L10, L12 and L13.

.. list-table:: Own rows of the comparator
   :header-rows: 1
   :widths: 26 24 20 30

   * - Row
     - Limit
     - Extracted
     - Status
   * - ``comparator_supply_step``, every corner at -40, 27 and 85 C
     - at most 0.15 us
     - at most 0.053 us (run L10)
     - written, met
   * - ``comparator_current``, tt 27 C
     - at most 110 nA
     - 104.1 nA (run L10)
     - written, met
   * - ``comparator_crowbar``, tt 27 C
     - at most 30 nA
     - 24.5 nA (run L10)
     - written, met
   * - offset sigma, 40 samples at tt
     - at most 6 mV, with 300 samples under about 4.9 mV first
     - 5.24 mV over 300 samples (run L13)
     - not written
   * - trip plus release, every corner and temperature
     - a window 0.5 us wide placed from the schematic's figures
     - 1.044 to 1.509 us against 0.716 to 1.008 us on the schematic
     - not written
   * - crowbar, ff 85 C 3.6 V and fs -40 C 3.6 V (section 5)
     - at most 30 nA
     - 40.8 and 28.9 nA (run L12)
     - not written

The current budget of the architecture (section 4.3) gives the comparator
110 nA and the crowbar 30 nA at TT, and the two rows at tt, 27 C hold those
shares; the crowbar share is the whole circuit's, so the comparator's 24.5 nA
leaves 5.5 nA for the starved logic. The crowbar target of section 5 at ff
85 C and fs -40 C, 3.6 V is the project's own and stricter.

A window 0.5 us wide that holds the schematic's least figure ends at
1.216 us at most, which seven of the fifteen extracted figures of run L10
meet; the eight that miss are at -40 C or at 27 C (on the runs fed from the
reference the window would end at 1.282 us, and six would miss). Tail current does not close the gap: it shortens the
schematic's least figure as much as the extracted greatest, and at 1.25
times the tail the comparator draws 117 nA at tt. The crowbar at ff 85 C
3.6 V, fed from the reference (run L9), reads 19.0 nA on the schematic and
18.8 nA on the extracted deck with every wiring capacitance taken out, so the wiring adds all of the rest.
Taking one node's wiring out moved it at most from 43.1 to 34.9 nA
(``o4``), and 48 sizes of the output stage's starving devices (``M14`` at 1
to 3 times its width, ``M22`` at 0.5 to 1.5 times, ``M11`` at L = 0.5 and
0.7 um, ``M19`` at W = 1 and 2 um) on copies of run L9's extracted deck
kept it at 43.1 nA or more at ff 85 C. In the supply current of that run,
0.14 us pass from ``o2`` falling to ``out`` rising, against 0.06 us without
the wiring, and 255 fC are drawn in that time against 111 fC; the 0.4 us
of the release draw 265 fC against 133 fC, while ``o2`` and ``o3`` move
slowly through the starved inverters. Both rows stay in
``signoff/pending`` (``thimo:cell:comparator``).

6.5 Planted fault
-----------------

The ``deleted_substrate_ring`` fault leaves out the p+ ring around the
nMOS rows, while the n-well rings, the labels and every wire stay. The
``vss`` label lies on a met3 riser, so no pin goes missing. In scratch
runs of lvs on the patched layouts of commits 659b419 and 9c99362 the
comparator failed with 22 nets in the layout against 21 and ``vss``
lacking 11 nMOS bodies on an untied substrate net. The sign-off run plants it as a ``[[fault]]`` with
``fails = "lvs"``.

6.6 Runs
--------

Run L1 is ``signoff sim signoff/osc.toml comparator --at
temp=-40,27,85`` on the extracted netlists of commit 9c99362, and run L2
the same with ``--schematic`` on commit 659b419, whose schematics are the
same. Run L3 is ``signoff sim signoff/osc.toml comparator --samples 300``
on the extracted netlists of commit 1d67236, whose comparator layout is
that of run L1. The runs with one node's wiring taken out were made on copies of run
L1's deck at tt, 27 C, outside CI.

Runs L4 to L9 were made on the schematics and layouts of commit 44b2862:
L4 is ``signoff sim signoff/osc.toml comparator --schematic --at
temp=-40,27,85`` and L5 the same on the extracted netlists; L6 is
``signoff sim signoff/osc.toml comparator_line --at temp=-40,27,85`` and L7
the same with ``--schematic``; L8 is ``signoff sim signoff/osc.toml
comparator --samples 300 --corner tt``; L9 is ``signoff sim
signoff/osc.toml comparator --corner ff --at vdd=3.6 --at temp=85`` and the
same at fs and -40 C, on the extracted netlists and with ``--schematic``.
Run L6a is run L6 on the layout and schematics of commit e910f20, before the
change. Runs L6, L6a and L7 used the supply-step bench's first form,
``benches/comparator_line.spice`` of commit 44b2862, which was fed from the
bias reference and printed only the delays; it became the rows bench of
section 3. Runs L10 to L13 were made on the rows bench with the schematics
and layouts of commit 44b2862: L10 is ``signoff sim signoff/osc.toml
comparator_rows --at temp=-40,27,85 --samples 0`` on the extracted
netlists and L11 the same with ``--schematic``; L12 is ``signoff sim
signoff/osc.toml comparator_rows --corner ff --at vdd=3.6 --at temp=85
--samples 0`` and the same at fs and -40 C, on both; L13 is ``signoff sim
signoff/osc.toml comparator_rows --samples 300 --corner tt``. Run L14 is
run L13 on the scratch sizes of section 6.4, outside the repository. The hand bench's currents of section 1 were printed by ``signoff sim
signoff/osc.toml hand --schematic --corner tt`` on commit 44b2862. The
scratch runs of section 6.4 with devices resized or wiring taken out were
made on copies of the decks of runs L1, L5 and L9, outside CI; the
placement with groups side by side was drawn, checked by ``signoff run
signoff/osc.toml --only drc,lvs,pex`` and run as run L5 on a scratch
branch of commit 44b2862, outside the repository; and the
supply currents of the last paragraph were written out by ngspice from
copies of run L9's ff 85 C deck, with and without the wiring.
