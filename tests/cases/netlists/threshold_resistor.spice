** four-segment threshold resistor in xschem's form, for the reader tests
.subckt threshold_resistor top vss
*.PININFO top:B vss:B
XRt1 top r1 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRt2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRt3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRt4 r3 vss vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends
