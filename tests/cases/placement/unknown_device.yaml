# ------------------------------------------------------------------
# unknown_device.yaml  device name not in the kit
# ------------------------------------------------------------------

charge_mirror:
  device: nokit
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
