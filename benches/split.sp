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
* Thick-oxide bench drivers from VPP stand in for the row path: with sixteen drivers and boosts each
* split sample took 4 to 11 minutes on a loaded machine, which CI cannot hold for 100 samples. The
* drivers charge every line to VPP, which restores a stored 1 to VDD at every corner of this row
* without the boost, and hold the lines at 0 V through the hold. The wordline bench judges the real
* driver and its boost. 25 fF stands for the other fifteen slices on each line.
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

* TRIM SOURCE ON THE DATA LINES
rdl stim_dl dl 500
rdlb stim_dlb dlb 500
cdl dl 0 40f
cdlb dlb 0 40f

* SLICE AND ITS REFERENCE
xvhalf pd vblp vdd 0 vhalf_gen
cvblp vblp 0 100f
* The other fifteen pairs of the macro hang on VBLP through their equalize switches, which pd holds
* on through the hold: two lines of about 45 fF and the latch tails a pair, through about 3 kOhm of
* switch a pair. The generator starts from its retention level against this load at the wake.
rvblp_pairs vblp vblp_pairs 200
cvblp_pairs vblp_pairs 0 1.5p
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

