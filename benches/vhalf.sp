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
xctl pd eq 0 0 0 0 0 0 0 0 pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd 0 ctrl_buffer

* GENERATOR AND ITS LOAD
xvhalf pd vblp vdd 0 vhalf_gen
cvblp vblp 0 100f
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 blb0 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl1 blb1 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl2 blb2 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl3 blb3 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl4 blb4 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl5 blb5 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl6 blb6 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl7 blb7 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl8 blb8 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl9 blb9 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl10 blb10 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl11 blb11 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl12 blb12 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl13 blb13 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl14 blb14 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl15 blb15 eqi eqb 0 vdd 0 dl dlb vblp vdd 0 column_slice
rdl dl vdd 10k
rdlb dlb vdd 10k

* POWER-ON: THE REFERENCE AND EVERY LINE AT 0 V
.ic v(vblp)=0
.ic v(bl0)=0 v(blb0)=0
.ic v(bl1)=0 v(blb1)=0
.ic v(bl2)=0 v(blb2)=0
.ic v(bl3)=0 v(blb3)=0
.ic v(bl4)=0 v(blb4)=0
.ic v(bl5)=0 v(blb5)=0
.ic v(bl6)=0 v(blb6)=0
.ic v(bl7)=0 v(blb7)=0
.ic v(bl8)=0 v(blb8)=0
.ic v(bl9)=0 v(blb9)=0
.ic v(bl10)=0 v(blb10)=0
.ic v(bl11)=0 v(blb11)=0
.ic v(bl12)=0 v(blb12)=0
.ic v(bl13)=0 v(blb13)=0
.ic v(bl14)=0 v(blb14)=0
.ic v(bl15)=0 v(blb15)=0

.control
save v(vdd) v(pd) v(vblp)
tran 0.1n 300n
set wr_singlescale
set wr_vecnames
wrdata vhalf.txt v(vdd) v(pd) v(vblp)
.endc
.end
