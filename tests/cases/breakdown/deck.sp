toy energy: static loads over two reads
.include tests/cases/breakdown/row.spice
.include tests/cases/breakdown/toy.spice
.include tests/cases/breakdown/harness.spice

.control
save v(vdd) i(vdd)
tran 0.1n 40n
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(vdd) i(vdd)
.endc
.end
