* offset trim search on the drawn slice alone: bench drivers on its control lines, a resistive half-VDD
* reference, the trim source and the cell loads; mobdram/trim.py adds the models, the extracted slice and
* one trial on each line

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vbench vbench 0 {vdd}

* inverting bench driver for the active-low enables
.subckt bench_inverting_driver in out vbench vss
xbuf in mid vbench vss bench_driver
xp out mid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6
xn out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
.ends bench_inverting_driver

* CONTROLS
xdrv_eqi stim_eq eqi vbench 0 bench_driver
xdrv_eqb stim_eq eqb vbench 0 bench_inverting_driver
xdrv_san stim_san_en san_en vbench 0 bench_driver
xdrv_sapb stim_sap_en sapb vbench 0 bench_inverting_driver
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
* The macro's generator is replaced by a 2.5 kOhm divider, which holds VBLP within a millivolt over the
* equalize window of a trial.
rvblp_high vdd vblp 5k
rvblp_low vblp 0 5k
cvblp vblp 0 100f
* the NMOS enable keeps the name san_en, which the trim search measures
xs wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb eqi eqb san_en sapb csl dl dlb vblp vdd 0 column_slice
