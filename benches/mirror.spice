* charge mirror ratio bench
* ------------------------------------------------------------------
* mirror.spice  charge mirror ratio at the oscillator's output voltages
* ------------------------------------------------------------------

* supply and reference diode, one unit of the bank at 10 nA
Vdd  vdd 0 {vdd}
Xd1  bp  bp d1  vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 mult=1 m=1
Xd2  d1  bp d2  vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 mult=1 m=1
Xd3  d2  bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=20 nf=1 mult=1 m=1
Iref bp  0  10n

* outputs held at the threshold and mid-ramp voltages
Vith ith 0 0.6
Vich ich 0 0.3

Xdut vdd bp ith ich charge_mirror

.control
set num_threads=1
op
let ith_na = i(Vith)*1e9
let ich_na = i(Vich)*1e9
let ratio = i(Vich)/i(Vith)
let ratio_error_pct = (ratio/0.25 - 1)*100
print ratio ratio_error_pct ith_na ich_na
.endc

.end
