# ------------------------------------------------------------------
# area_past_limit.yaml  one unit more in the first row, 40,254 um^2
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
  outputs: {ith: 229, ich: 2}
  rows:
    - [ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ich, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith]
    - [ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ich, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith, ith]
