# ------------------------------------------------------------------
# second_cell_off_centre.yaml  good cell then an A B pair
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
    ich: 2
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]

pair_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      2.2
    l:      20
    series: 3
  outputs:
    ith: 1
    ich: 1
  rows:
    - [ith, ich]
