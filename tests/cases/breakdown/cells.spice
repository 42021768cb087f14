* cell library of the toy macro

.subckt load in vdd vss
* 1 mA from 1.8 V
r1 vdd vss 1.8k
c1 in vss 1p
.ends load

.subckt pump vpp vdd vss
* 1 mA from 3.3 V and 0.5 mA from 1.8 V
r1 vpp vss 3.3k
r2 vdd vss 3.6k
.ends pump

.subckt bit in vss
c1 in vss 1p
.ends bit
