mobdram pattern: checkerboard and its inverse written, read, and read again
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include build/stimulus/pattern.spice

.control
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 0.5n 3.87u
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
