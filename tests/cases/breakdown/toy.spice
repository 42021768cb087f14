* toy macro: two supplies, one level opened below it, and blocks with and without supply pins

.subckt toy vdd vpp vss in
xload in vdd vss load
xpump vpp vdd vss pump
xrow0 in vdd vss row
xrow1 in
+ vdd vss row
cwire in vss 10f
.ends toy
