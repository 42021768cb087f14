mobdram powerdown: VDD and VPP current in power-down
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include benches/cosim.spice
.model sequencer d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/powerdown.vvp"]

.control
save v(vdd) v(clk) v(eq_pin) v(data_valid) v(pd) v(sleep) i(vdd) i(vpp)
tran 0.5n 2.23u
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(vdd) v(clk) v(eq_pin) v(data_valid) v(pd) v(sleep) i(vdd) i(vpp)
.endc
.end
