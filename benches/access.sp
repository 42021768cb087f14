mobdram access: start edge to the last dout bit settled and correct, after a read of the complement
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include build/stimulus/access.spice

.control
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.dl0) v(xdut.dlb0) v(xdut.sense_b)
tran 0.5n 370n
set wr_singlescale
set wr_vecnames
wrdata access.txt v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.dl0) v(xdut.dlb0) v(xdut.sense_b)
.endc
.end
