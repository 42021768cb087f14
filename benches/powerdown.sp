mobdram powerdown: VDD and VPP current in power-down
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include build/stimulus/powerdown.spice

.control
save v(vdd) i(vdd) i(vpp)
tran 0.5n 2.18u
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(vdd) i(vdd) i(vpp)
.endc
.end
