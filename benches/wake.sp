mobdram wake: release of sleep to the first data_valid with correct dout
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include benches/cosim.spice
.model sequencer d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/wake.vvp"]

.control
save v(vdd) v(clk) v(eq_pin) v(data_valid) v(sleep) v(pd) v(xdut.vblp) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 0.5n 1.19u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdd) v(clk) v(eq_pin) v(data_valid) v(sleep) v(pd) v(xdut.vblp) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
