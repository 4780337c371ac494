.. ------------------------------------------------------------------
.. comparator.rst  comparator datasheet and hand sizing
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

The input stage is a pMOS pair (``M1``, ``M2``) with its bulk on the common
source node ``tail``, which keeps the pair in saturation for inputs from 0 V
to 0.85 V at 2.7 V. Its tail (``Mt``) is fed from ``bp`` at about 62 nA, and
its load is an nMOS mirror (``M3``, ``M4``) of long, narrow devices, which run
in moderate inversion so that their mismatch adds little to the offset. Node
``o1`` rises when ``inp`` passes ``inn``.

The second stage is an nMOS common-source device (``M5``) on ``o1`` with a
pull-up starved from ``bp`` (``M6``, about 160 nA). Node ``o2`` falls fast on
the trip, because ``M5`` can sink far more than ``M6`` delivers, and rises at
the starved current on the release. ``M6`` conducts only while the comparator
is tripped, which is about 6 % of a period.

The output stage is regenerative and starved on both sides. Each inverter
(``M7`` to ``M10``, ``M11`` to ``M14``, ``M15`` to ``M18`` and ``M19`` to
``M22``) has its pull-up in series with a pMOS on ``bp`` and its pull-down in
series with an nMOS on ``bn``, so none of them draws more than its starve
current while its input is slow, and none draws static current. The
inverters on ``o3`` and ``o4`` form a latch with the weak feedback inverter
``M15`` to ``M18``, which the first inverter overdrives by a factor of about
four. The latch gives hysteresis, and once it flips, the feedback adds to the
edge. The starve currents grow along the chain, from about 160 nA on ``o3``
to about 2 uA on ``out``, so every node is driven several times faster than
its input moved.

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
device at tt, 27 C and 3.3 V with its drain at 1.65 V, as printed by
``signoff sim signoff/osc.toml hand --schematic --corner tt``
(``benches/hand.spice``).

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
     - 62 nA
     - tail
   * - ``M1``, ``M2``
     - pMOS
     - 6 / 5
     -
     - input pair, bulk on ``tail``
   * - ``M3``, ``M4``
     - nMOS
     - 0.6 / 20
     -
     - load mirror
   * - ``M5``
     - nMOS
     - 0.42 / 0.5
     -
     - second stage
   * - ``M6``
     - pMOS
     - 0.42 / 2
     - 156 nA
     - second-stage pull-up
   * - ``M7``, ``M10``
     - pMOS, nMOS
     - 0.42 / 2, 9 / 1
     - 156 nA, 158 nA
     - starving of the inverter ``o2`` to ``o3``
   * - ``M11``, ``M14``
     - pMOS, nMOS
     - 0.42 / 0.5, 5 / 0.5
     - 1.85 uA, 0.54 uA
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

The starving devices of L = 0.5 um follow ``bp`` and ``bn`` loosely over the
corners, because their threshold differs from that of the long devices in the
bias reference. Their currents only set edge rates, which the tables of
section 4 hold over every corner.

2. Hand calculation
===================

2.1 Input offset
----------------

The offset is the pair's threshold mismatch and the load's mismatch referred
to the input by the ratio of the transconductances. The gm/ID of each device
follows from the fitted n and I_SQ at tt by the ACM relation
gm/ID = 2/(n U_T (1 + sqrt(1 + i_f))), at 31 nA a device. The values used
are listed in the table below.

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
   * - W L
     - 30 um²
     - 12 um²
     - drawn
   * - sigma(V_T)
     - 2.171 mV
     - 2.318 mV
     - A_VT / sqrt(W L)
   * - n, I_SQ
     - 1.829, 48.5 nA
     - 1.971, 156.3 nA
     - fits at tt
   * - i_f
     - 0.533
     - 6.61
     - 31 nA / (I_SQ W/L)
   * - gm/ID
     - 18.9 /V
     - 10.4 /V
     - ACM relation

The offset is then sigma = sqrt(2 x 2.171² + 2 x (0.553 x 2.318)²) mV =
3.57 mV. The Monte Carlo of section 4 gives 4.50 mV, which is 26 % more. A
40-sample sigma has a standard error of about 11 %, and the hand value leaves
out the second stage and the spread of the trip delay, which the Monte Carlo
contains. The two agree well enough to catch a factor of 2.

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
inputs at 0.6 V) in the run named in section 1. V_sw is taken as the
threshold of ``M5``. The values used are listed in the table below.

.. list-table:: Delay inputs
   :header-rows: 1
   :widths: 24 20 56

   * - Quantity
     - Value
     - Source
   * - s
     - 41.4 mV/us
     - bench ramp at 0.6 V
   * - gm of one input device
     - 0.584 uS
     - operating point, 31 nA
   * - gm_3
     - 0.351 uS
     - operating point
   * - C_o1
     - 4.5 fF
     - drain junction and overlap of ``M2`` and ``M4``, gate of ``M5``
   * - C_d1
     - 54 fF
     - gates of ``M3`` and ``M4``, drain of ``M1``
   * - V_sw
     - 0.80 V
     - threshold of ``M5``

With these values tau_m = 155 ns, A = 0.296 us² and t_1 = 0.62 us. The
inverter on ``o2`` then charges an estimated 5 fF at 156 nA to mid-supply in
about 50 ns, and the faster stages after it add about 15 ns, so the hand
estimate of the trip delay is 0.68 us. The bench gives 0.857 us at the same
condition (section 4), so the hand estimate is 21 % short. It leaves out the
Miller capacitance of ``M5``, which grows on ``o1`` as ``o2`` starts to fall,
and it catches a factor of 2.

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

4. Simulated figures
====================

The delay and current tables were printed by the command below, on the
schematic, at the five corners of the specification and at every
temperature, supply and threshold voltage named.

::

   signoff sim signoff/osc.toml comparator --schematic --at vdd=2.7,3.3,3.6 --at temp=-40,27,85 --at vth=0.3,0.6,0.85

The comparator tripped and released at all 135 conditions. The delays are
given in the table below, with ``vth`` in volts in the column heads.

.. table:: Trip and release delays (us) at vth of 0.3, 0.6 and 0.85 V

   ======  ========  =======  ========  ========  =========  ===========  ===========  ============
   Corner  Temp (C)  vdd (V)  trip 0.3  trip 0.6  trip 0.85  release 0.3  release 0.6  release 0.85
   ======  ========  =======  ========  ========  =========  ===========  ===========  ============
   tt           -40      2.7     1.201     0.965      0.866        0.160        0.130         0.115
   tt           -40      3.3     1.207     0.976      0.878        0.161        0.132         0.119
   tt           -40      3.6     1.211     0.981      0.885        0.162        0.133         0.121
   tt            27      2.7     1.042     0.846      0.760        0.156        0.131         0.117
   tt            27      3.3     1.052     0.857      0.773        0.157        0.133         0.119
   tt            27      3.6     1.057     0.863      0.778        0.158        0.134         0.120
   tt            85      2.7     0.966     0.793      0.716        0.164        0.140         0.126
   tt            85      3.3     0.976     0.804      0.728        0.165        0.142         0.128
   tt            85      3.6     0.981     0.811      0.734        0.165        0.143         0.128
   ss           -40      2.7     1.220     0.984      0.884        0.165        0.136         0.123
   ss           -40      3.3     1.228     0.995      0.899        0.167        0.140         0.127
   ss           -40      3.6     1.233     1.003      0.905        0.168        0.142         0.129
   ss            27      2.7     1.059     0.861      0.775        0.158        0.135         0.123
   ss            27      3.3     1.071     0.875      0.791        0.161        0.138         0.125
   ss            27      3.6     1.077     0.882      0.798        0.162        0.139         0.127
   ss            85      2.7     0.981     0.807      0.729        0.164        0.143         0.129
   ss            85      3.3     0.994     0.821      0.745        0.165        0.145         0.132
   ss            85      3.6     1.000     0.828      0.752        0.166        0.146         0.134
   ff           -40      2.7     1.188     0.955      0.856        0.157        0.125         0.111
   ff           -40      3.3     1.194     0.964      0.868        0.157        0.126         0.113
   ff           -40      3.6     1.197     0.970      0.874        0.157        0.128         0.114
   ff            27      2.7     1.030     0.834      0.750        0.155        0.128         0.113
   ff            27      3.3     1.039     0.845      0.761        0.156        0.130         0.115
   ff            27      3.6     1.043     0.850      0.767        0.157        0.131         0.116
   ff            85      2.7     0.952     0.782      0.704        0.166        0.139         0.124
   ff            85      3.3     0.962     0.793      0.716        0.167        0.141         0.126
   ff            85      3.6     0.966     0.798      0.722        0.167        0.142         0.126
   sf           -40      2.7     1.200     0.973      0.875        0.177        0.136         0.121
   sf           -40      3.3     1.195     0.966      0.871        0.185        0.145         0.130
   sf           -40      3.6     1.189     0.966      0.870        0.187        0.150         0.134
   sf            27      2.7     1.015     0.825      0.744        0.171        0.140         0.126
   sf            27      3.3     1.020     0.834      0.753        0.176        0.146         0.134
   sf            27      3.6     1.021     0.836      0.754        0.179        0.149         0.136
   sf            85      2.7     0.920     0.760      0.685        0.175        0.148         0.134
   sf            85      3.3     0.935     0.774      0.703        0.179        0.153         0.139
   sf            85      3.6     0.938     0.778      0.707        0.181        0.154         0.142
   fs           -40      2.7     1.217     0.980      0.879        0.150        0.120         0.110
   fs           -40      3.3     1.216     0.984      0.886        0.150        0.123         0.113
   fs           -40      3.6     1.216     0.986      0.887        0.150        0.123         0.114
   fs            27      2.7     1.063     0.865      0.778        0.156        0.128         0.112
   fs            27      3.3     1.066     0.872      0.786        0.156        0.130         0.114
   fs            27      3.6     1.068     0.876      0.790        0.157        0.130         0.114
   fs            85      2.7     0.978     0.817      0.737        0.171        0.143         0.124
   fs            85      3.3     0.982     0.825      0.745        0.172        0.144         0.125
   fs            85      3.6     0.984     0.829      0.750        0.172        0.144         0.125
   ======  ========  =======  ========  ========  =========  ===========  ===========  ============

At tt, 27 C, 3.3 V and ``vth`` = 0.6 V, the trip delay is 0.857 us and the
release delay 0.133 us, 0.99 us in all. The largest sum is 1.401 us (ss,
-40 C, 3.6 V, ``vth`` = 0.3 V), and at ``vth`` = 0.6 V it is 1.145 us. The
sum changes by at most 0.030 us from 2.7 V to 3.6 V at any corner,
temperature and threshold, and spreads by at most 0.290 us over the corners
and temperatures at one supply and threshold.

The supply current and the crowbar current are given in the table below. The
worst columns take the largest value over the three threshold voltages, and
the gate charge column the larger edge.

.. table:: Supply current and crowbar (nA)

   ======  ========  =======  ===============  =================  ================  ==================  =======================
   Corner  Temp (C)  vdd (V)  supply at 0.6 V  supply, worst vth  crowbar at 0.6 V  crowbar, worst vth  gate charge, worst (fC)
   ======  ========  =======  ===============  =================  ================  ==================  =======================
   tt           -40      2.7             52.2               52.4               5.5                 6.3                       15
   tt           -40      3.3             56.9               57.1               9.0                 9.9                       30
   tt           -40      3.6             59.3               59.5              13.2                13.3                       59
   tt            27      2.7             74.0               74.2               7.2                 7.2                       13
   tt            27      3.3             78.8               79.1              11.7                11.8                       44
   tt            27      3.6             81.4               81.5              11.8                12.8                       33
   tt            85      2.7             89.1               89.3               8.8                 9.9                       37
   tt            85      3.3             94.3               94.4              11.2                13.7                       45
   tt            85      3.6             96.9               97.0              14.3                16.8                       44
   ss           -40      2.7             52.0               52.3               5.6                 6.1                       23
   ss           -40      3.3             56.4               56.6               9.9                 9.9                       45
   ss           -40      3.6             58.6               58.8              11.2                12.9                       62
   ss            27      2.7             74.3               74.6               7.4                 7.4                       28
   ss            27      3.3             78.8               79.1               8.4                 9.0                       10
   ss            27      3.6             81.3               81.4              14.1                14.1                       57
   ss            85      2.7             89.8               90.0               6.9                 7.8                       18
   ss            85      3.3             94.6               94.8              10.6                10.6                       23
   ss            85      3.6             97.1               97.2              13.0                14.0                       53
   ff           -40      2.7             52.6               53.0               6.3                 6.7                        6
   ff           -40      3.3             58.5               58.8              11.7                12.1                       19
   ff           -40      3.6             61.7               62.1              15.0                15.6                       38
   ff            27      2.7             73.9               74.2               7.4                 9.9                       22
   ff            27      3.3             79.4               79.7              14.1                14.1                       42
   ff            27      3.6             82.4               82.7              15.5                16.0                       48
   ff            85      2.7             89.1               89.3              10.9                10.9                       24
   ff            85      3.3             94.7               94.8              15.0                15.2                       47
   ff            85      3.6             97.8               97.9              17.7                18.5                       58
   sf           -40      2.7             52.8               52.9               7.8                 9.3                       35
   sf           -40      3.3             58.3               58.3              11.1                11.1                        3
   sf           -40      3.6             61.6               61.6              13.3                13.3                        3
   sf            27      2.7             74.2               74.4               8.2                12.2                       48
   sf            27      3.3             80.7               80.7              17.4                17.6                       84
   sf            27      3.6             84.4               84.5              15.2                24.8                       99
   sf            85      2.7             90.7               90.8               9.8                10.3                        7
   sf            85      3.3             97.8               98.0              16.3                16.3                       36
   sf            85      3.6            101.4              101.9              21.0                25.8                      109
   fs           -40      2.7             53.5               53.6               5.5                 5.5                        9
   fs           -40      3.3             57.4               57.7               7.4                10.1                       39
   fs           -40      3.6             59.5               59.8              10.2                12.2                       47
   fs            27      2.7             75.2               75.5               5.8                 7.4                       23
   fs            27      3.3             79.4               79.7               8.5                11.4                       42
   fs            27      3.6             81.6               82.0              12.2                12.2                       49
   fs            85      2.7             90.2               90.4               8.4                 8.4                       22
   fs            85      3.3             94.8               94.9              11.2                11.2                       36
   fs            85      3.6             97.2               97.3              13.8                13.9                       58
   ======  ========  =======  ===============  =================  ================  ==================  =======================

The comparator draws 78.8 nA at tt, 27 C and 3.3 V (62 nA idle and 226 nA
while tripped) and at most 101.9 nA (sf, 85 C, 3.6 V). The crowbar current is
at most 25.8 nA (sf, 85 C, 3.6 V, ``vth`` = 0.85 V). At the two conditions of
the plan it is at most 18.5 nA (ff, 85 C, 3.6 V) and 12.2 nA (fs, -40 C,
3.6 V). A minimum gate on ``out`` draws at most 109 fC per edge.

The input offset was taken from 40 mismatch samples at tt, 27 C, 3.3 V and
``vth`` = 0.6 V, printed by the command below.

::

   signoff sim signoff/osc.toml comparator --schematic --samples 40 --corner tt

The results are given in the table below.

.. list-table:: Mismatch at tt, 40 samples
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - ``vtrip_mv``
     - 26.05
     - 46.90
     - 4.50
   * - ``trip_us``
     - 0.629
     - 1.133
     - 0.109
   * - ``release_us``
     - 0.123
     - 0.144
     - 0.0038
   * - ``idd_na``
     - 74.8
     - 84.6
     - 2.41
   * - ``crowbar_na``
     - 9.2
     - 13.7
     - 1.01

The spread of the trip delay over mismatch (0.109 us) is the offset divided
by the ramp slope, so it enters the oscillator's frequency mismatch through
the comparator's share of the budget and not as a separate term.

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
     - 0.030 us
     - met
   * - spread of trip plus release over corners and temperatures
     - at most 0.5 us
     - 0.290 us
     - met
   * - input offset sigma, load included
     - at most 6 mV
     - 4.50 mV
     - met
   * - comparator with its output stage
     - about 110 nA
     - at most 101.9 nA
     - met
   * - crowbar at 61 kHz, ff 85 C 3.6 V and fs -40 C 3.6 V
     - at most 30 nA
     - 18.5 nA and 12.2 nA
     - met
   * - input range at 2.7 V
     - 0 to 0.85 V
     - trips at 0.3, 0.6 and 0.85 V
     - met

The trip plus release of 0.99 us at 78.8 nA is shorter than the 1.19 us at
about 100 nA that the feasibility study of the design review (DR-18) reached
with ideal bias currents. The resistor corners were not run (see the bias
reference datasheet), and the substrate-ring fault of this cell comes with
its layout.
