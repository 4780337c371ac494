* oscillator started from a 10 us and a 1 ms supply ramp
* ------------------------------------------------------------------
* tran.spice  start-up, frequency, duty cycle and supply current
* ------------------------------------------------------------------

* Supply ramps and run lengths after each ramp. Each run length holds six
* rising clk edges of a design at 20.8 kHz, the lower limit of the corner
* row, that starts as late as the slowest start of the sign-off run
* scaled to that frequency (119 us at 29.85 kHz, so 171 us after the
* 10 us ramp, and 26 us at 30.94 kHz, so 39 us after the 1 ms ramp),
* with a few microseconds to spare. The maximum step is max_step.
.param ramp=10u
.param fast=10u slow=1m
.param after_fast=420u after_slow=290u
.param max_step=50n
.param check_from=100u check_every=20u
.csparam cs_fast={fast}
.csparam cs_slow={slow}
.csparam cs_after_fast={after_fast}
.csparam cs_after_slow={after_slow}
.csparam cs_max_step={max_step}
.csparam cs_check_from={check_from}
.csparam cs_check_every={check_every}

* A Monte Carlo sample (MC_MM_SWITCH = 1) starts from the 10 us ramp
* only, and every figure of a sample comes from that start. A corner run
* starts from both ramps. Setting starts=2 runs both in a sample too.
.param starts={MC_MM_SWITCH > 0.5 ? 1 : 2}
.csparam cs_starts={starts}
.csparam cs_sample={MC_MM_SWITCH}

Vdd   vdd 0 PWL(0 0 {ramp} {vdd})
Xdut  vdd 0 clk osc
Cload clk 0 100f

* Gear integration, because trapezoidal ringing on the supply current
* corrupts its integral. The Newton tolerance is tightened to 1e-4,
* because at the default ngspice at times accepted a step in which both
* latches of the toggle had settled in their other state as pd fell, a
* state that no device can drive there, which shows as a missed or
* doubled toggle at fs and in some Monte Carlo samples. A maximum step of
* 100 ns brought it back in the 1 ms start at tt, 27 C, and 200 ns at tt
* and fs, so the step stays at 50 ns. KLU solves the matrix, which ran a
* corner run in 17 % less time than the default solver.
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* A start counts as steady when each of its last four periods lies
* within 1 % of their mean, which also rejects a missed toggle. The
* start-up time runs from the end of the ramp to the first period from
* which every later one lies within 0.2 % of the mean of the last four.

* Each start is paused every check_every from check_from after its ramp,
* and it ends at the first pause that finds six rising clk edges whose
* last four periods lie within 0.05 % of their mean. Otherwise it runs to
* its full length. The pause tolerance is a quarter of the settle one,
* because the start-up drifts by about 0.2 % over its last periods, and a
* mean of four periods that still drift would shorten the start-up time.
* A sample holds no row on its start-up time, so it ends at the settle
* tolerance itself.

* State that must outlive a plot is kept in shell variables, because
* every tran opens a new plot and the vectors of the last one drop out
* of sight.
set start = 0
set steady_all = 1
repeat $&cs_starts
  let next = $start + 1
  set start = "$&next"
  let ramp_end = cs_fast
  let stop_time = cs_fast + cs_after_fast
  if $start = 2
    alterparam ramp = $&cs_slow
    reset
    let ramp_end = cs_slow
    let stop_time = cs_slow + cs_after_slow
  end
  let steady_tol = 0.01
  let settle_tol = 0.002
  let pause_tol = 0.0005
  if cs_sample gt 0.5
    let pause_tol = settle_tol
  end

  let check = ramp_end + cs_check_from
  if check lt stop_time
    stop when time > $&check
  end
  tran $&cs_max_step $&stop_time 0 $&cs_max_step

  * ------------------------------------------------------------------
  * Rising clk edges after the ramp, at each pause
  * ------------------------------------------------------------------

  let running = 1
  while running
    let points = length(time)
    let half = v(vdd)[points - 1]/2
    let high = v(clk) gt half
    let rising = (high[1, points - 1] gt high[0, points - 2]) * (time[1, points - 1] gt ramp_end)
    * the count is rounded, because mean times length can land just under it
    let edges = floor(mean(rising)*length(rising) + 0.5)

    * largest deviation of the last four periods from their mean
    let spread = 1
    if edges ge 6
      meas tran last when v(clk)=$&half rise=$&edges from=$&ramp_end
      let first_of_four = edges - 4
      meas tran fourth when v(clk)=$&half rise=$&first_of_four from=$&ramp_end
      let period = (last - fourth)/4
      let spread = 0
      let k = first_of_four
      let previous = fourth
      while k < edges
        let k = k + 1
        meas tran edge when v(clk)=$&half rise=$&k from=$&ramp_end
        if abs((edge - previous)/period - 1) gt spread
          let spread = abs((edge - previous)/period - 1)
        end
        let previous = edge
      end
    end

    let running = 0
    if spread gt pause_tol
      if time[points - 1] lt stop_time - cs_max_step
        delete all
        let check = check + cs_check_every
        if check lt stop_time
          stop when time > $&check
        end
        resume
        let running = 1
      end
    end
  end
  delete all
  let ok = spread le steady_tol

  * ------------------------------------------------------------------
  * Start-up time
  * ------------------------------------------------------------------

  if ok
    let settled_edge = edges - 1
    let k = edges - 1
    meas tran later when v(clk)=$&half rise=$&edges from=$&ramp_end
    let searching = 1
    while searching
      meas tran earlier when v(clk)=$&half rise=$&k from=$&ramp_end
      if abs((later - earlier)/period - 1) le settle_tol
        let settled_edge = k
        let later = earlier
        let k = k - 1
        if k lt 1
          let searching = 0
        end
      else
        let searching = 0
      end
    end
    meas tran settled_at when v(clk)=$&half rise=$&settled_edge from=$&ramp_end
    let startup = (settled_at - ramp_end)*1e6
    set startup_$start = "$&startup"
  end

  if ok = 0
    set steady_all = 0
  end
end

* ------------------------------------------------------------------
* Figures of the last start
* ------------------------------------------------------------------

if $steady_all = 1
  let freq_khz = 1e-3/period
  meas tran charge integ i(vdd) from=$&fourth to=$&last
  let idd_ua = -charge/(last - fourth)*1e6

  * high time of each of the last four periods
  let high_time = 0
  let k = first_of_four
  while k < edges
    meas tran rise_k when v(clk)=$&half rise=$&k from=$&ramp_end
    meas tran fall_k when v(clk)=$&half fall=1 from=$&rise_k
    let high_time = high_time + fall_k - rise_k
    let k = k + 1
  end
  let duty_pct = high_time/(last - fourth)*100

  * lowest ramp voltage of each ramp cycle in the last four periods;
  * the one furthest from 0 V is printed. A cycle runs from one rising
  * edge of pulse to the next, so its discharge lies inside it. The
  * search starts 2 us early to take the pulse that toggled clk at the
  * first of the four edges, because the run ends within a cycle of the
  * last one.
  let ramp_low_mv = 0
  let pulse_half = half
  let cycles_from = fourth - 2u
  meas tran cycle_start when v(xdut.pulse)=$&pulse_half rise=1 from=$&cycles_from
  let cycle = 0
  while cycle < 8
    let search_from = cycle_start + 1u
    meas tran cycle_end when v(xdut.pulse)=$&pulse_half rise=1 from=$&search_from
    meas tran lowest min v(xdut.ramp) from=$&cycle_start to=$&cycle_end
    if abs(lowest*1e3) gt abs(ramp_low_mv)
      let ramp_low_mv = lowest*1e3
    end
    let cycle_start = cycle_end
    let cycle = cycle + 1
  end

  * discharge pulse width, threshold, ramp slope, and the dead time that
  * they leave in a ramp period
  meas tran vth_level avg v(xdut.top) from=$&fourth to=$&last

  * The slope is read from a sixth to two thirds of V_th (0.1 to 0.4 V at
  * 0.6 V), so that a design with a lower threshold still crosses both.
  let slope_from = vth_level/6
  let slope_to = vth_level*2/3
  meas tran ramp_low when v(xdut.ramp)=$&slope_from rise=1 from=$&fourth
  meas tran ramp_high when v(xdut.ramp)=$&slope_to rise=1 from=$&ramp_low
  meas tran pulse_on when v(xdut.pulse)=$&pulse_half rise=1 from=$&cycles_from
  meas tran pulse_off when v(xdut.pulse)=$&pulse_half fall=1 from=$&pulse_on
  let pulse_us = (pulse_off - pulse_on)*1e6
  let vth_mv = vth_level*1e3
  let slope_mv_per_us = (slope_to - slope_from)/(ramp_high - ramp_low)*1e-3
  let dead_us = (period/2 - vth_level/(slope_mv_per_us*1e3))*1e6

  let startup_fast = $startup_1
  let startup_us = startup_fast
  if $start = 2
    let startup_slow = $startup_2
    if startup_slow gt startup_us
      let startup_us = startup_slow
    end
    print startup_slow
  end
  print freq_khz idd_ua duty_pct startup_us startup_fast ramp_low_mv pulse_us
  print vth_mv slope_mv_per_us dead_us
end
.endc

.end
