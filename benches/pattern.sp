mobdram pattern: checkerboard and its inverse written, read, and read again
.include netlist/column_slice.spice
.include netlist/mobdram.spice
.include benches/drivers.spice
.include benches/harness.spice
.include build/stimulus/pattern.spice

* Every PWL corner of the stimulus is already a breakpoint, so a print step of 2 ns only lets the
* idle part of each access take longer steps. A truncation tolerance of 10 in place of 7 saved 13%
* of the Newton iterations; on the access bench it moved read_ns by -0.55% at ss_cold, 0 C and
* by +0.63% at 70 C, and the bit errors of the pattern stayed at zero.
.option trtol=10

.control
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 2n 3.87u
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
