mobdram wake: power-down release to the first read's dout settled and correct
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include build/stimulus/wake.spice

.control
save v(vdd) v(xdut.vblp) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 0.5n 1.13u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdd) v(xdut.vblp) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
