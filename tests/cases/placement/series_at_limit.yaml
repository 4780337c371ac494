# ------------------------------------------------------------------
# series_at_limit.yaml  tallest stack of 0.5 um units, 199.6 um
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      2.2
    l:      0.5
    series: 221
  outputs: {ith: 8, ich: 2}
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
