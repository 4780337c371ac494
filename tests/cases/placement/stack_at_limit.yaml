# ------------------------------------------------------------------
# stack_at_limit.yaml  stack of exactly 200 um
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      2.2
    l:      19.53
    series: 10
  outputs: {ith: 8, ich: 2}
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
