* gm/ID of the prediction test's mirror devices at their bias
* ------------------------------------------------------------------
* prediction_gmid.spice  kit gm/ID at each prediction point
* ------------------------------------------------------------------

* Sizes and currents are those that thimo predict prints for
* the committed tt fits. The kit is read from PDK_ROOT=/opt/pdk.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 3.3
Vp  gp  0 3.3
Vn  gn  0 0

* pMOS, i_f 0.05 1 3 10 100
Vp1 gp dp1 0
Vp2 gp dp2 0
Vp3 gp dp3 0
Vp4 gp dp4 0
Vp5 gp dp5 0
Xp1 dp1 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=17.59 L=17.59 nf=1 mult=1 m=1
Xp2 dp2 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=14.84 L=14.84 nf=1 mult=1 m=1
Xp3 dp3 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=12.13 L=12.13 nf=1 mult=1 m=1
Xp4 dp4 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.77  L=8.77  nf=1 mult=1 m=1
Xp5 dp5 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.97  L=3.97  nf=1 mult=1 m=1

* nMOS, i_f 0.05 1 3 10 100
Vn1 gn dn1 0
Vn2 gn dn2 0
Vn3 gn dn3 0
Vn4 gn dn4 0
Vn5 gn dn5 0
Xn1 dn1 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=11.02 L=11.02 nf=1 mult=1 m=1
Xn2 dn2 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.29  L=9.29  nf=1 mult=1 m=1
Xn3 dn3 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=7.59  L=7.59  nf=1 mult=1 m=1
Xn4 dn4 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5.48  L=5.48  nf=1 mult=1 m=1
Xn5 dn5 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.43  L=2.43  nf=1 mult=1 m=1

* every drain is tied to its gate through an ammeter, as in the diode
.dc Vp 3.3 0 -0.002

.control
run
let ip1 = abs(i(vp1))
let ip2 = abs(i(vp2))
let ip3 = abs(i(vp3))
let ip4 = abs(i(vp4))
let ip5 = abs(i(vp5))
let gp1 = abs(deriv(ln(ip1)))
let gp2 = abs(deriv(ln(ip2)))
let gp3 = abs(deriv(ln(ip3)))
let gp4 = abs(deriv(ln(ip4)))
let gp5 = abs(deriv(ln(ip5)))
meas dc gmid_p_if0p05 find gp1 when ip1=2.42n
meas dc gmid_p_if1    find gp2 when ip2=48.48n
meas dc gmid_p_if3    find gp3 when ip3=145.45n
meas dc gmid_p_if10   find gp4 when ip4=484.83n
meas dc gmid_p_if100  find gp5 when ip5=4848.27n

dc Vn 0 3.3 0.002
let in1 = abs(i(vn1))
let in2 = abs(i(vn2))
let in3 = abs(i(vn3))
let in4 = abs(i(vn4))
let in5 = abs(i(vn5))
let gn1 = abs(deriv(ln(in1)))
let gn2 = abs(deriv(ln(in2)))
let gn3 = abs(deriv(ln(in3)))
let gn4 = abs(deriv(ln(in4)))
let gn5 = abs(deriv(ln(in5)))
meas dc gmid_n_if0p05 find gn1 when in1=7.81n
meas dc gmid_n_if1    find gn2 when in2=156.28n
meas dc gmid_n_if3    find gn3 when in3=468.83n
meas dc gmid_n_if10   find gn4 when in4=1562.78n
meas dc gmid_n_if100  find gn5 when in5=15627.76n
.endc
.end
