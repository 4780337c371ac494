# ------------------------------------------------------------------
# garbled.yaml  unclosed flow mapping, not YAML
# ------------------------------------------------------------------

charge_mirror:
  device: pfet_g5v0d10v5
  unit: {w: 2.2, l: 20
  rows: [[ith, ith]
