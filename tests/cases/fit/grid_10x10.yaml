# ------------------------------------------------------------------
# grid_10x10.yaml  one size for the hand-read gm/ID curve
# ------------------------------------------------------------------
w: [10]
l: [10]
