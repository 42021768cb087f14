* toy macro between its supplies and a bench source

vdd vdd 0 1.8
vpp vpp 0 3.3
vbench vbench 0 1.8
vstim in 0 pwl(0 0 10n 0 11n 1.8)
xdut vdd vpp 0 in toy
* 1 mA from the bench source
rbench vbench 0 1.8k
