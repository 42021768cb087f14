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
xwld0 sel0 pd wl0 vwl vdd 0 wl_driver
cwl0 wl0 0 25f
xwld1 sel1 pd wl1 vwl vdd 0 wl_driver
cwl1 wl1 0 25f
xwld2 sel2 pd wl2 vwl vdd 0 wl_driver
cwl2 wl2 0 25f
xwld3 sel3 pd wl3 vwl vdd 0 wl_driver
cwl3 wl3 0 25f
xwld4 sel4 pd wl4 vwl vdd 0 wl_driver
cwl4 wl4 0 25f
xwld5 sel5 pd wl5 vwl vdd 0 wl_driver
cwl5 wl5 0 25f
xwld6 sel6 pd wl6 vwl vdd 0 wl_driver
cwl6 wl6 0 25f
xwld7 sel7 pd wl7 vwl vdd 0 wl_driver
cwl7 wl7 0 25f
xwld8 sel8 pd wl8 vwl vdd 0 wl_driver
cwl8 wl8 0 25f
xwld9 sel9 pd wl9 vwl vdd 0 wl_driver
cwl9 wl9 0 25f
xwld10 sel10 pd wl10 vwl vdd 0 wl_driver
cwl10 wl10 0 25f
xwld11 sel11 pd wl11 vwl vdd 0 wl_driver
cwl11 wl11 0 25f
xwld12 sel12 pd wl12 vwl vdd 0 wl_driver
cwl12 wl12 0 25f
xwld13 sel13 pd wl13 vwl vdd 0 wl_driver
cwl13 wl13 0 25f
xwld14 sel14 pd wl14 vwl vdd 0 wl_driver
cwl14 wl14 0 25f
xwld15 sel15 pd wl15 vwl vdd 0 wl_driver
cwl15 wl15 0 25f
xboost wlb_en pd vwl vpp vdd 0 wl_boost
cvwl vwl 0 30f

* TRIM SOURCE ON THE DATA LINES
rdl stim_dl dl 500
rdlb stim_dlb dlb 500
cdl dl 0 40f
cdlb dlb 0 40f

* SLICE AND ITS REFERENCE
xvhalf pd vblp vdd 0 vhalf_gen
cvblp vblp 0 100f
xctl pd eq san_en sap_en 0 0 0 0 0 0 pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd 0 ctrl_buffer
xs wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb eqi eqb san sapb csl dl dlb vblp vdd 0 column_slice
cbl bl 0 9f
cblb blb 0 9f

* DATA: BOTH VALUES ON BOTH LINES
.ic v(xs.xc0.sn)={vdd}
.ic v(xs.xc1.sn)={vdd}
.ic v(xs.xc2.sn)=0
.ic v(xs.xc3.sn)=0
.ic v(xs.xc4.sn)={vdd}
.ic v(xs.xc5.sn)={vdd}
.ic v(xs.xc6.sn)=0
.ic v(xs.xc7.sn)=0
.ic v(xs.xc8.sn)={vdd}
.ic v(xs.xc9.sn)={vdd}
.ic v(xs.xc10.sn)=0
.ic v(xs.xc11.sn)=0
.ic v(xs.xc12.sn)={vdd}
.ic v(xs.xc13.sn)={vdd}
.ic v(xs.xc14.sn)=0
.ic v(xs.xc15.sn)=0
