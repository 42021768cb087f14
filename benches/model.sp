* The circuit of the split bench with no data in its cells. The model bench adds each run's cell
* levels, its probes and its analysis.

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
xdrv_wl0 stim_sel0 wl0 vpp 0 bench_hv_driver
xdrv_wl1 stim_sel1 wl1 vpp 0 bench_hv_driver
xdrv_wl2 stim_sel2 wl2 vpp 0 bench_hv_driver
xdrv_wl3 stim_sel3 wl3 vpp 0 bench_hv_driver
xdrv_wl4 stim_sel4 wl4 vpp 0 bench_hv_driver
xdrv_wl5 stim_sel5 wl5 vpp 0 bench_hv_driver
xdrv_wl6 stim_sel6 wl6 vpp 0 bench_hv_driver
xdrv_wl7 stim_sel7 wl7 vpp 0 bench_hv_driver
xdrv_wl8 stim_sel8 wl8 vpp 0 bench_hv_driver
xdrv_wl9 stim_sel9 wl9 vpp 0 bench_hv_driver
xdrv_wl10 stim_sel10 wl10 vpp 0 bench_hv_driver
xdrv_wl11 stim_sel11 wl11 vpp 0 bench_hv_driver
xdrv_wl12 stim_sel12 wl12 vpp 0 bench_hv_driver
xdrv_wl13 stim_sel13 wl13 vpp 0 bench_hv_driver
xdrv_wl14 stim_sel14 wl14 vpp 0 bench_hv_driver
xdrv_wl15 stim_sel15 wl15 vpp 0 bench_hv_driver

* WORDLINES
* 25 fF stands for the other fifteen slices on each line, as in the split bench.
cwl0 wl0 0 25f
cwl1 wl1 0 25f
cwl2 wl2 0 25f
cwl3 wl3 0 25f
cwl4 wl4 0 25f
cwl5 wl5 0 25f
cwl6 wl6 0 25f
cwl7 wl7 0 25f
cwl8 wl8 0 25f
cwl9 wl9 0 25f
cwl10 wl10 0 25f
cwl11 wl11 0 25f
cwl12 wl12 0 25f
cwl13 wl13 0 25f
cwl14 wl14 0 25f
cwl15 wl15 0 25f

* DATA LINES
rdl stim_dl dl 500
rdlb stim_dlb dlb 500
cdl dl 0 40f
cdlb dlb 0 40f

* SLICE AND ITS REFERENCE
xvhalf pd vblp vdd 0 vhalf_gen
cvblp vblp 0 100f
* the other fifteen pairs of the macro on VBLP through their equalize switches, as in the split bench
rvblp_pairs vblp vblp_pairs 200
cvblp_pairs vblp_pairs 0 1.5p
xctl pd eq san_en sap_en 0 wlb_en 0 0 0 0 pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd 0 ctrl_buffer
xs wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb eqi eqb san sapb csl dl dlb vblp vdd 0 column_slice
