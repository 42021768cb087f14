mobdram restore: cell level when row_ready rises after a read of a stored 1
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include benches/cosim.spice
.model sequencer d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/restore.vvp"]

.control
save v(vdd) v(clk) v(eq_pin) v(data_valid) v(row_ready) v(xdut.wl0) v(xdut.wl1) v(xdut.xcol0.xc0_sn) v(xdut.xcol0.xc1_sn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 0.5n 140n
set wr_singlescale
set wr_vecnames
wrdata restore.txt v(vdd) v(clk) v(eq_pin) v(data_valid) v(row_ready) v(xdut.wl0) v(xdut.wl1) v(xdut.xcol0.xc0_sn) v(xdut.xcol0.xc1_sn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
