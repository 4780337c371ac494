# ------------------------------------------------------------------
# stack_past_limit.yaml  one grid step longer, a 200.05 um stack
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      2.2
    l:      19.535
    series: 10
  outputs: {ith: 8, ich: 2}
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
