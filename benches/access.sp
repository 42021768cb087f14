mobdram access: start edge to data_valid, with dout settled and correct, after a read of the complement
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include benches/cosim.spice
.model sequencer d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/access.vvp"]

.control
save v(vdd) v(vpp) v(stim_wl_en) v(clk) v(eq_pin) v(data_valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.dl0) v(xdut.dlb0) v(xdut.sense_b) v(xdut.san) v(xdut.wl0) v(xdut.wl1) v(xdut.wl14) v(xdut.wl15) v(xdut.bl0) v(xdut.blb0)
tran 0.5n 400n
set wr_singlescale
set wr_vecnames
wrdata access.txt v(vdd) v(vpp) v(stim_wl_en) v(clk) v(eq_pin) v(data_valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.dl0) v(xdut.dlb0) v(xdut.sense_b) v(xdut.san) v(xdut.wl0) v(xdut.wl1) v(xdut.wl14) v(xdut.wl15) v(xdut.bl0) v(xdut.blb0)
.endc
.end
