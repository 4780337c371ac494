* bias reference stand-in with known supply current and start-up node
* ------------------------------------------------------------------
* bias_reference.spice  resistor load and a held start-up node
* ------------------------------------------------------------------

.subckt bias_reference vdd vss bp bn load=330meg su_fast=1.0 su_slow=1.0

.param su_level = {tramp > 100u ? su_slow : su_fast}

* supply current
Rload vdd vss {load}

* bias lines
Vbp   bp  vss 2.2
Vbn   bn  vss 0.68

* start-up node, which the bench's copies of Ms1 and Ms2 follow
Vsu   su  vss {su_level}
.ends bias_reference
