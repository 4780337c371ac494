# ------------------------------------------------------------------
# second_cell_side_by_side.yaml  good cell then two rows of A B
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
    ith: 2
    ich: 2
  rows:
    - [ith, ich]
    - [ith, ich]
