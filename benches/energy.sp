mobdram energy: VDD and VPP energy per read over a run of reads
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include build/stimulus/energy.spice

.control
save v(vdd) v(vpp) i(vdd) i(vpp)
tran 0.5n 290n
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(vdd) v(vpp) i(vdd) i(vpp)
.endc
.end
