# ------------------------------------------------------------------
# one_row.yaml  all units in one row
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      2.2
    l:      20
    series: 3
  outputs: {ith: 4, ich: 1}
  rows:
    - [ith, ith, ich, ith, ith]
