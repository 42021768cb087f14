mobdram restore: cell level when row-ready rises after a read of a stored 1
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include build/stimulus/restore.spice

.control
save v(vdd) v(xdut.wl0) v(xdut.wl1) v(xdut.xcol0.xc0_sn) v(xdut.xcol0.xc1_sn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 0.5n 110n
set wr_singlescale
set wr_vecnames
wrdata restore.txt v(vdd) v(xdut.wl0) v(xdut.wl1) v(xdut.xcol0.xc0_sn) v(xdut.xcol0.xc1_sn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
