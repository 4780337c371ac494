# ------------------------------------------------------------------
# refusals.yaml  edits that thimo size refuses before any run
# ------------------------------------------------------------------
# Each case replaces text in a copy of the sources, once per edit, and
# gives a pattern of the one line that thimo size must print.

# Frequency target and dead time
- case: one_hertz
  edits: [[designs/osc.yaml, "frequency_khz:     30.5", "frequency_khz:     0.001"]]
  message: "targets.frequency_khz 0.001 is out of reach: .* give 8.843 to 363 kHz$"
- case: ten_megahertz
  edits: [[designs/osc.yaml, "frequency_khz:     30.5", "frequency_khz:     10000"]]
  message: "targets.frequency_khz 10000 is out of reach: .* give 8.843 to 363 kHz$"
- case: dead_time_missing
  edits: [[designs/osc.yaml, "  dead_time_us:     [1.1, 2.0]\n", ""]]
  message: "choices: missing key dead_time_us$"
- case: dead_time_garbled
  edits: [[designs/osc.yaml, "dead_time_us:     [1.1, 2.0]", "dead_time_us:     [1.1, slow]"]]
  message: "choices.dead_time_us high is not a number: 'slow'$"
- case: dead_time_single
  edits: [[designs/osc.yaml, "dead_time_us:     [1.1, 2.0]", "dead_time_us:     1.5"]]
  message: "choices.dead_time_us must give the lowest and highest dead time in us$"
- case: dead_time_reversed
  edits: [[designs/osc.yaml, "dead_time_us:     [1.1, 2.0]", "dead_time_us:     [2.0, 1.1]"]]
  message: "choices.dead_time_us 2 to 1.1 is empty$"

# Currents and inputs of the design file
- case: supply_below_the_branches
  edits: [[designs/osc.yaml, "supply_current_ua: 1.0", "supply_current_ua: 0.15"]]
  message: "targets.supply_current_ua 0.15 is not above the 0.162 uA that the charge mirror outputs and the comparator tail draw alone$"
- case: threshold_above_the_inputs
  edits: [[designs/osc.yaml, "threshold_v:      0.6", "threshold_v:      0.9"]]
  message: "choices.threshold_v 0.9 lies outside choices.input_range_v 0.45 to 0.85 V"
- case: inputs_into_the_tail
  edits: [[designs/osc.yaml, "input_range_v:    [0.45, 0.85]", "input_range_v:    [0.45, 2.6]"]]
  message: "choices.input_range_v high 2.6 V leaves the comparator tail at most 0.1 V below choices.supply_min_v 2.7 V"
- case: odd_threshold_units
  edits: [[designs/osc.yaml, "{ith: 8, ich: 2}", "{ith: 7, ich: 2}"]]
  message: "charge_mirror.outputs.ith 7 cannot be split over 2 rows$"
- case: two_odd_halves
  edits: [[designs/osc.yaml, "{ith: 8, ich: 2}", "{ith: 6, ich: 2}"]]
  message: "charge_mirror.outputs \\{ith: 6, ich: 2\\} allow no common centroid in a row"
- case: resistor_shorter_than_its_heads
  edits: [[designs/osc.yaml, "supply_current_ua: 1.0", "supply_current_ua: 1000"],
          [designs/osc.yaml, "unit_current_na:  10\n", "unit_current_na:  10000\n"]]
  message: "threshold_resistor.segments 50 is too many for R_t of 7.5 kohm"

# Instances named by the design file
- case: pair_instance_not_drawn
  edits: [[designs/osc.yaml, "[[M1a, M1b], [M2a, M2b]]", "[[M1a, M1b], [M2a, M9b]]"]]
  message: "comparator.pair.sides M9b: xschem/comparator.sch: no instance M9b$"
- case: load_instance_not_drawn
  edits: [[designs/osc.yaml, "[[M3a, M3b], [M4a, M4b]]", "[[M3a, M3b], [M4a, M8b]]"]]
  message: "comparator.load.sides M8b: xschem/comparator.sch: no instance M8b$"
- case: stack_not_drawn
  edits: [[designs/osc.yaml, "Mpd3, Mpd4,", "Mpd3, Mpd9,"]]
  message: "charge_mirror.reference.stacks Mpd9 of charge_mirror.series 3: xschem/bias_reference.sch: no instance Mpd9_1$"
- case: series_past_the_stacks
  edits: [[designs/osc.yaml, "series:        3", "series:        4"]]
  message: "charge_mirror.reference.stacks Mpm1 of charge_mirror.series 4: xschem/bias_reference.sch: no instance Mpm1_4$"
- case: series_short_of_the_stacks
  edits: [[designs/osc.yaml, "series:        3", "series:        2"]]
  message: "charge_mirror.series 2: xschem/bias_reference.sch also draws Mpm1_3, which size would leave unsized$"
- case: segments_past_the_drawing
  edits: [[designs/osc.yaml, "segments:  50", "segments:  51"]]
  message: "threshold_resistor.segments 51: xschem/threshold_resistor.sch: no instance Rt51$"
- case: segments_short_of_the_drawing
  edits: [[designs/osc.yaml, "segments:  50", "segments:  49"]]
  message: "threshold_resistor.segments 49: xschem/threshold_resistor.sch also draws Rt50, which size would leave unsized$"
- case: capacitor_not_drawn
  edits: [[designs/osc.yaml, "instance:  Ct", "instance:  Cx"]]
  message: "timing_cap.instance Cx: xschem/timing_cap.sch: no instance Cx$"
- case: schematic_not_found
  edits: [[designs/osc.yaml, "schematic:       comparator", "schematic:       comparators"]]
  message: "comparator.schematic comparators: xschem/comparators.sch not found$"
- case: pair_drawn_as_another_device
  edits: [[designs/osc.yaml, "device: pfet_g5v0d10v5\n    sides:  [[M1a", "device: nfet_g5v0d10v5\n    sides:  [[M1a"]]
  message: "comparator.pair.device nfet_g5v0d10v5: M1a in xschem/comparator.sch is drawn as pfet_g5v0d10v5$"

# Schematics that size could not write
- case: pair_instance_without_width
  edits: [[xschem/comparator.sch, "{name=M1a\nL=1.43\nW=6.12\n", "{name=M1a\nL=1.43\n"]]
  message: "comparator.pair.sides M1a: xschem/comparator.sch: instance M1a has no single W$"
- case: pair_instance_drawn_twice
  edits: [[xschem/comparator.sch, "{name=M2a\n", "{name=M1a\n"]]
  message: "comparator.pair.sides M1a: xschem/comparator.sch: instance M1a is drawn 2 times$"
- case: capacitor_width_garbled
  edits: [[xschem/timing_cap.sch, "W=15.53", "W=wide"]]
  message: "timing_cap.instance Ct: xschem/timing_cap.sch: W of Ct is not a number: 'wide'$"
- case: segments_of_two_lengths
  edits: [[xschem/threshold_resistor.sch, "{name=Rt50\nL=149.8\n", "{name=Rt50\nL=150\n"]]
  message: "threshold_resistor.segments 50: the segments in xschem/threshold_resistor.sch differ in length \\(149.8, 150 um\\)$"

# Targets that no size within the fits and the kit reaches
- case: ratio_row_out_of_reach
  edits: [[designs/osc.yaml, "sigma_row_pct: 1.26", "sigma_row_pct: 0.5"]]
  message: "charge_mirror.sigma_row_pct 0.5 sets a ratio target of 0.408 %, which needs .* um2 a unit"
- case: ratio_share_out_of_reach
  edits: [[designs/osc.yaml, "    charge_mirror: 1.2\n", "    charge_mirror: 0.3\n"]]
  message: "choices.shares_pct.charge_mirror 0.3 sets a ratio target of 0.342 %"
- case: offset_row_out_of_reach
  edits: [[designs/osc.yaml, "offset_row_mv:   6", "offset_row_mv:   0.2"]]
  message: "comparator.offset_row_mv 0.2 sets an offset target of 0.163 mV, which no pair and load"
- case: offset_share_out_of_reach
  edits: [[designs/osc.yaml, "    comparator:    1.0\n", "    comparator:    0.03\n"]]
  message: "choices.shares_pct.comparator 0.03 sets an offset target of 0.205 mV, which no pair and load"
