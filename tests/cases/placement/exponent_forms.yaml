# ------------------------------------------------------------------
# exponent_forms.yaml  committed unit in exponent forms, loads
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  gate:   bp
  source: vdd
  well:   vdd
  unit:
    w:      217e-2
    l:      1964E-2
    series: 3
  outputs: {ith: 8, ich: 2}
  rows:
    - [ith, ith, ich, ith, ith]
    - [ith, ith, ich, ith, ith]
