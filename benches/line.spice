* oscillator frequency and supply current at four supply voltages
* ------------------------------------------------------------------
* line.spice  supply staircase from 2.7 to 3.6 V
* ------------------------------------------------------------------

* Levels are offsets from the corner supply, so that 3.3 V gives 2.7,
* 3.0, 3.3 and 3.6 V. Each level is held for dwell, and the last
* window of each level is measured. The window holds three falling edges
* of pulse at 20.8 kHz, the lower limit of the corner row, whatever their
* phase (72 us). The first level leaves room for the slowest start of the
* tran bench at that frequency (171 us), and each later one for 25 us of
* settling after its supply step. Scratch runs at tt 27 C, fs 85 C and
* ss -40 C read every level within 0.06 % of its frequency after a dwell
* of 300 us.
.param first={vdd - 0.6} second={vdd - 0.3} third={vdd} fourth={vdd + 0.3}
.param start=260u dwell=100u step=5u window=75u
.param max_step=30n
.param t1={start}
.param t2={t1 + step + dwell}
.param t3={t2 + step + dwell}
.param t4={t3 + step + dwell}
.csparam cs_end1={t1} cs_end2={t2} cs_end3={t3} cs_end4={t4}
.csparam cs_level1={first} cs_level2={second} cs_level3={third} cs_level4={fourth}
.csparam cs_window={window}
.csparam cs_stop={t4}
.csparam cs_max_step={max_step}

Vdd   vdd 0 PWL(0 0 10u {first} {t1} {first} {t1 + step} {second} {t2} {second}
+ {t2 + step} {third} {t3} {third} {t3 + step} {fourth} {t4} {fourth})
Xdut  vdd 0 clk osc
Cload clk 0 100f

* Same integration settings as the tran bench, but for a maximum step of
* 30 ns. At 50 ns both latches of the toggle settled in their other state
* within one step at fs, 27 C, 3.6 V, which doubled a toggle of clk inside
* a measured period and raised its current by 4 %.
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
tran $&cs_max_step $&cs_stop 0 $&cs_max_step

* ------------------------------------------------------------------
* Frequency and current at each level
* ------------------------------------------------------------------

* The last two ramp cycles (one clk period) that end inside the window
* at the end of each level are measured, between falling edges of pulse.
* clk must rise and fall exactly once in that period.
let ends = vector(4)
let ends[0] = cs_end1
let ends[1] = cs_end2
let ends[2] = cs_end3
let ends[3] = cs_end4
let levels = vector(4)
let levels[0] = cs_level1
let levels[1] = cs_level2
let levels[2] = cs_level3
let levels[3] = cs_level4
let frequency = vector(4)
let current = vector(4)
let points = length(time)
let valid = 1
let level = 0
while level < 4
  let window_end = ends[level]
  let window_start = window_end - cs_window
  let half = levels[level]/2
  let high = v(xdut.pulse) gt half
  let inside = (time[1, points - 1] gt window_start) * (time[1, points - 1] lt window_end)
  let falling = (high[1, points - 1] lt high[0, points - 2]) * inside
  let falls = floor(mean(falling)*length(falling) + 0.5)

  * a level with fewer than three falling edges is not measured, and it
  * voids every figure
  if falls lt 3
    let valid = 0
  else
    let first_fall = falls - 2
    meas tran cycle_first when v(xdut.pulse)=$&half fall=$&first_fall from=$&window_start
    meas tran cycle_last when v(xdut.pulse)=$&half fall=$&falls from=$&window_start
    meas tran charge integ i(vdd) from=$&cycle_first to=$&cycle_last
    let span = cycle_last - cycle_first
    let frequency[level] = 1/span*1e-3
    let current[level] = -charge/span*1e6

    let clk_high = v(clk) gt half
    let measured = (time[1, points - 1] gt cycle_first) * (time[1, points - 1] lt cycle_last)
    let clk_rises = floor(mean((clk_high[1, points - 1] gt clk_high[0, points - 2]) * measured)*(points - 1) + 0.5)
    let clk_falls = floor(mean((clk_high[1, points - 1] lt clk_high[0, points - 2]) * measured)*(points - 1) + 0.5)
    if clk_rises ne 1
      let valid = 0
    end
    if clk_falls ne 1
      let valid = 0
    end
  end
  let level = level + 1
end

let f_max = vecmax(frequency)
let f_min = vecmin(frequency)
let idd_max_ua = vecmax(current)
let sensitivity_pct_per_v = (f_max - f_min)/frequency[2]/(levels[3] - levels[0])*100
let f_2v7_khz = frequency[0]
let f_3v0_khz = frequency[1]
let f_3v3_khz = frequency[2]
let f_3v6_khz = frequency[3]
if valid
  print idd_max_ua sensitivity_pct_per_v f_2v7_khz f_3v0_khz f_3v3_khz f_3v6_khz
end
.endc

.end
