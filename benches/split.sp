* The hold deck and the trim deck of the split bench both include this file unchanged, so they draw
* one mismatch sample. Keep stimulus, options of one deck alone and analyses out of it.

* A stored 0 creeps up by leakage alone, and gmin at its default of 1e-12 S would drain every cell
* by tens of mV in 1 ms.
.option gmin=1e-15

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vbench vbench 0 {vdd}

* CONTROLS
xdrv_eq stim_eq eq vbench 0 bench_driver
xdrv_pd stim_pd pd vbench 0 bench_driver
xdrv_san_en stim_san_en san_en vbench 0 bench_driver
xdrv_sap_en stim_sap_en sap_en vbench 0 bench_driver
xdrv_csl stim_csl csl vbench 0 bench_driver
xdrv_wlb_en stim_wlb_en wlb_en vbench 0 bench_driver
xdrv_sel0 stim_sel0 sel0 vbench 0 bench_driver
xdrv_sel1 stim_sel1 sel1 vbench 0 bench_driver
xdrv_sel2 stim_sel2 sel2 vbench 0 bench_driver
xdrv_sel3 stim_sel3 sel3 vbench 0 bench_driver
xdrv_sel4 stim_sel4 sel4 vbench 0 bench_driver
xdrv_sel5 stim_sel5 sel5 vbench 0 bench_driver
xdrv_sel6 stim_sel6 sel6 vbench 0 bench_driver
xdrv_sel7 stim_sel7 sel7 vbench 0 bench_driver
xdrv_sel8 stim_sel8 sel8 vbench 0 bench_driver
xdrv_sel9 stim_sel9 sel9 vbench 0 bench_driver
xdrv_sel10 stim_sel10 sel10 vbench 0 bench_driver
xdrv_sel11 stim_sel11 sel11 vbench 0 bench_driver
xdrv_sel12 stim_sel12 sel12 vbench 0 bench_driver
xdrv_sel13 stim_sel13 sel13 vbench 0 bench_driver
xdrv_sel14 stim_sel14 sel14 vbench 0 bench_driver
xdrv_sel15 stim_sel15 sel15 vbench 0 bench_driver

* ROW PATH
xwld0 sel0 pdi idle0 wl0 vrow0 vpp vdd 0 wl_driver
xwlb0 sel0 wlbi wl0 idle0 vrow0 vpp vdd 0 wl_boost
cwl0 wl0 0 25f
xwld1 sel1 pdi idle1 wl1 vrow1 vpp vdd 0 wl_driver
xwlb1 sel1 wlbi wl1 idle1 vrow1 vpp vdd 0 wl_boost
cwl1 wl1 0 25f
xwld2 sel2 pdi idle2 wl2 vrow2 vpp vdd 0 wl_driver
xwlb2 sel2 wlbi wl2 idle2 vrow2 vpp vdd 0 wl_boost
cwl2 wl2 0 25f
xwld3 sel3 pdi idle3 wl3 vrow3 vpp vdd 0 wl_driver
xwlb3 sel3 wlbi wl3 idle3 vrow3 vpp vdd 0 wl_boost
cwl3 wl3 0 25f
xwld4 sel4 pdi idle4 wl4 vrow4 vpp vdd 0 wl_driver
xwlb4 sel4 wlbi wl4 idle4 vrow4 vpp vdd 0 wl_boost
cwl4 wl4 0 25f
xwld5 sel5 pdi idle5 wl5 vrow5 vpp vdd 0 wl_driver
xwlb5 sel5 wlbi wl5 idle5 vrow5 vpp vdd 0 wl_boost
cwl5 wl5 0 25f
xwld6 sel6 pdi idle6 wl6 vrow6 vpp vdd 0 wl_driver
xwlb6 sel6 wlbi wl6 idle6 vrow6 vpp vdd 0 wl_boost
cwl6 wl6 0 25f
xwld7 sel7 pdi idle7 wl7 vrow7 vpp vdd 0 wl_driver
xwlb7 sel7 wlbi wl7 idle7 vrow7 vpp vdd 0 wl_boost
cwl7 wl7 0 25f
xwld8 sel8 pdi idle8 wl8 vrow8 vpp vdd 0 wl_driver
xwlb8 sel8 wlbi wl8 idle8 vrow8 vpp vdd 0 wl_boost
cwl8 wl8 0 25f
xwld9 sel9 pdi idle9 wl9 vrow9 vpp vdd 0 wl_driver
xwlb9 sel9 wlbi wl9 idle9 vrow9 vpp vdd 0 wl_boost
cwl9 wl9 0 25f
xwld10 sel10 pdi idle10 wl10 vrow10 vpp vdd 0 wl_driver
xwlb10 sel10 wlbi wl10 idle10 vrow10 vpp vdd 0 wl_boost
cwl10 wl10 0 25f
xwld11 sel11 pdi idle11 wl11 vrow11 vpp vdd 0 wl_driver
xwlb11 sel11 wlbi wl11 idle11 vrow11 vpp vdd 0 wl_boost
cwl11 wl11 0 25f
xwld12 sel12 pdi idle12 wl12 vrow12 vpp vdd 0 wl_driver
xwlb12 sel12 wlbi wl12 idle12 vrow12 vpp vdd 0 wl_boost
cwl12 wl12 0 25f
xwld13 sel13 pdi idle13 wl13 vrow13 vpp vdd 0 wl_driver
xwlb13 sel13 wlbi wl13 idle13 vrow13 vpp vdd 0 wl_boost
cwl13 wl13 0 25f
xwld14 sel14 pdi idle14 wl14 vrow14 vpp vdd 0 wl_driver
xwlb14 sel14 wlbi wl14 idle14 vrow14 vpp vdd 0 wl_boost
cwl14 wl14 0 25f
xwld15 sel15 pdi idle15 wl15 vrow15 vpp vdd 0 wl_driver
xwlb15 sel15 wlbi wl15 idle15 vrow15 vpp vdd 0 wl_boost
cwl15 wl15 0 25f

* TRIM SOURCE ON THE DATA LINES
rdl stim_dl dl 500
rdlb stim_dlb dlb 500
cdl dl 0 40f
cdlb dlb 0 40f

* SLICE AND ITS REFERENCE
xvhalf pd vblp vdd 0 vhalf_gen
cvblp vblp 0 100f
xctl pd eq san_en sap_en 0 wlb_en 0 0 0 0 pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd 0 ctrl_buffer
xs wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb eqi eqb san sapb csl dl dlb vblp vdd 0 column_slice

* DATA: BOTH VALUES ON BOTH LINES
.ic v(xs.xc0_sn)={vdd}
.ic v(xs.xc1_sn)={vdd}
.ic v(xs.xc2_sn)=0
.ic v(xs.xc3_sn)=0
.ic v(xs.xc4_sn)={vdd}
.ic v(xs.xc5_sn)={vdd}
.ic v(xs.xc6_sn)=0
.ic v(xs.xc7_sn)=0
.ic v(xs.xc8_sn)={vdd}
.ic v(xs.xc9_sn)={vdd}
.ic v(xs.xc10_sn)=0
.ic v(xs.xc11_sn)=0
.ic v(xs.xc12_sn)={vdd}
.ic v(xs.xc13_sn)={vdd}
.ic v(xs.xc14_sn)=0
.ic v(xs.xc15_sn)=0

