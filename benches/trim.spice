* offset trim search: the column slice with its drivers, trim source and cell loads; mobdram/trim.py
* adds the models, the cells and one trial on each line

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vbench vbench 0 {vdd}

* CONTROLS
xdrv_eq stim_eq eq vbench 0 bench_driver
xdrv_pd stim_pd pd vbench 0 bench_driver
xdrv_san stim_san_en san_en vbench 0 bench_driver
xdrv_sap stim_sap_en sap_en vbench 0 bench_driver
xdrv_csl stim_csl csl vbench 0 bench_driver
xdrv_wl0 stim_wl0 wl0 vpp 0 bench_hv_driver
xdrv_wl1 stim_wl1 wl1 vpp 0 bench_hv_driver
cwl0 wl0 0 25f
cwl1 wl1 0 25f

* TRIM SOURCE ON THE DATA LINES
rdl stim_dl dl 500
rdlb stim_dlb dlb 500
cdl dl 0 40f
cdlb dlb 0 40f

* SLICE AND ITS REFERENCE
xvhalf pd vblp vdd 0 vhalf_gen
cvblp vblp 0 100f
xctl pd eq san_en sap_en 0 0 0 0 0 0 pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd 0 ctrl_buffer
xs wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb eqi eqb san sapb csl dl dlb vblp vdd 0 column_slice
