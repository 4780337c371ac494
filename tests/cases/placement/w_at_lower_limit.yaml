# ------------------------------------------------------------------
# w_at_lower_limit.yaml  narrowest kit width, loads
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      0.42
    l:      20
    series: 3
  outputs:
    ith: 8
    ich: 2
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
