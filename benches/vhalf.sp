mobdram vhalf: half-VDD generator started from 0 V into the array's equalize network
.include netlist/column_slice.spice
.include benches/drivers.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CONTROLS
vstim_pd stim_pd 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xdrv_pd stim_pd pd vbench 0 bench_driver
vstim_eq stim_eq 0 {vdd}
xdrv_eq stim_eq eq vbench 0 bench_driver

* GENERATOR AND ITS LOAD
xvhalf pd vblp vdd 0 vhalf_gen
cvblp vblp 0 100f
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq pd 0 0 0 dl dlb vblp vdd 0 column_slice
rdl dl vdd 10k
rdlb dlb vdd 10k

* POWER-ON: THE REFERENCE AND EVERY LINE AT 0 V
.ic v(vblp)=0
.ic v(xcol0.bl)=0 v(xcol0.blb)=0
.ic v(xcol1.bl)=0 v(xcol1.blb)=0
.ic v(xcol2.bl)=0 v(xcol2.blb)=0
.ic v(xcol3.bl)=0 v(xcol3.blb)=0
.ic v(xcol4.bl)=0 v(xcol4.blb)=0
.ic v(xcol5.bl)=0 v(xcol5.blb)=0
.ic v(xcol6.bl)=0 v(xcol6.blb)=0
.ic v(xcol7.bl)=0 v(xcol7.blb)=0
.ic v(xcol8.bl)=0 v(xcol8.blb)=0
.ic v(xcol9.bl)=0 v(xcol9.blb)=0
.ic v(xcol10.bl)=0 v(xcol10.blb)=0
.ic v(xcol11.bl)=0 v(xcol11.blb)=0
.ic v(xcol12.bl)=0 v(xcol12.blb)=0
.ic v(xcol13.bl)=0 v(xcol13.blb)=0
.ic v(xcol14.bl)=0 v(xcol14.blb)=0
.ic v(xcol15.bl)=0 v(xcol15.blb)=0

.control
save v(vdd) v(pd) v(vblp)
tran 20p 300n
set wr_singlescale
set wr_vecnames
wrdata vhalf.txt v(vdd) v(pd) v(vblp)
.endc
.end
