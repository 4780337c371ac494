# ------------------------------------------------------------------
# area_at_limit.yaml  115 units a row, 39,919 um^2 drawn
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      2.17
    l:      19.64
    series: 3
  outputs: {ith: 228, ich: 2}
  rows:
    - [ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ich, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith]
    - [ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ich, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith]
