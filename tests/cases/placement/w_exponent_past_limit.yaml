# ------------------------------------------------------------------
# w_exponent_past_limit.yaml  width 1e300 without a dot
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      1e300
    l:      20
    series: 3
  outputs: {ith: 8, ich: 2}
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
