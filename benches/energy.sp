mobdram energy: VDD and VPP energy per read over a run of reads
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include benches/cosim.spice
.model sequencer d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/energy.vvp"]

.control
save v(vdd) v(vpp) v(clk) v(eq_pin) v(data_valid) i(vdd) i(vpp)
tran 0.5n 320n
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(vdd) v(vpp) v(clk) v(eq_pin) v(data_valid) i(vdd) i(vpp)
.endc
.end
