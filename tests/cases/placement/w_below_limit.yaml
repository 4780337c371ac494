# ------------------------------------------------------------------
# w_below_limit.yaml  width below the kit limit
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      0.41
    l:      20
    series: 3
  outputs:
    ith: 8
    ich: 2
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
