# ------------------------------------------------------------------
# missing_key.yaml  cell without its well net
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  unit:
    w:      2.2
    l:      20
    series: 3
  outputs:
    ith: 8
    ich: 2
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
