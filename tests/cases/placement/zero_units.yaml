# ------------------------------------------------------------------
# zero_units.yaml  output with no units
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
  outputs:
    ith: 8
    ich: 0
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
