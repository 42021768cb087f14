mobdram wordline: one row's driver and boost through a read, with sixteen cells and the wire on the line
.include benches/drivers.spice
* The cells are not a block of their own in the configuration any more, since the drawn slice
* replaced them, so their schematic is included here as the line load.
.include build/xschem/cell_1t1c.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vbench vbench 0 {vdd}

* CONTROLS, TIMED AS ONE READ AND ONE IDLE ROW
vstim_sel stim_sel 0 pwl(0 0 1.25n 0 1.35n {vdd} 3n {vdd} 3.1n 0 6.25n 0 6.35n {vdd} 15n {vdd} 15.1n 0)
vstim_wlbi stim_wlbi 0 pwl(0 0 7.5n 0 7.6n {vdd} 13.75n {vdd} 13.85n 0)
vstim_pdi stim_pdi 0 0
xdrv_sel stim_sel sel vbench 0 bench_driver
xdrv_wlbi stim_wlbi wlbi vbench 0 bench_driver
xdrv_pdi stim_pdi pdi vbench 0 bench_driver

* SELECTED ROW AND ONE IDLE NEIGHBOUR
xdriver sel pdi idle wl vrow vpp vdd 0 wl_driver
xboost sel wlbi wl idle vrow vpp vdd 0 wl_boost
xdriver_idle 0 pdi idle_idle wl_idle vrow_idle vpp vdd 0 wl_driver
xboost_idle 0 wlbi wl_idle idle_idle vrow_idle vpp vdd 0 wl_boost
cwl wl 0 25f
cwl_idle wl_idle 0 25f

* SIXTEEN CELLS ON THE SELECTED LINE, EACH ON ITS OWN PRECHARGED BITLINE
vblp vblp 0 {vdd/2}
xc0 wl bl0 0 cell_1t1c
xc1 wl bl1 0 cell_1t1c
xc2 wl bl2 0 cell_1t1c
xc3 wl bl3 0 cell_1t1c
xc4 wl bl4 0 cell_1t1c
xc5 wl bl5 0 cell_1t1c
xc6 wl bl6 0 cell_1t1c
xc7 wl bl7 0 cell_1t1c
xc8 wl bl8 0 cell_1t1c
xc9 wl bl9 0 cell_1t1c
xc10 wl bl10 0 cell_1t1c
xc11 wl bl11 0 cell_1t1c
xc12 wl bl12 0 cell_1t1c
xc13 wl bl13 0 cell_1t1c
xc14 wl bl14 0 cell_1t1c
xc15 wl bl15 0 cell_1t1c
rbl0 bl0 vblp 2k
rbl1 bl1 vblp 2k
rbl2 bl2 vblp 2k
rbl3 bl3 vblp 2k
rbl4 bl4 vblp 2k
rbl5 bl5 vblp 2k
rbl6 bl6 vblp 2k
rbl7 bl7 vblp 2k
rbl8 bl8 vblp 2k
rbl9 bl9 vblp 2k
rbl10 bl10 vblp 2k
rbl11 bl11 vblp 2k
rbl12 bl12 vblp 2k
rbl13 bl13 vblp 2k
rbl14 bl14 vblp 2k
rbl15 bl15 vblp 2k

.control
save v(vdd) v(vpp) v(sel) v(wlbi) v(wl) v(vrow) v(xboost.plate) v(wl_idle)
tran 10p 20n

* FIGURES
let supply = v(vdd)[0]
let high = v(vpp)[0]
let half_supply = supply / 2
let line_target = 0.9 * high
let plate_half = high / 2
meas tran rise_time trig v(sel) val=half_supply rise=1 targ v(wl) val=line_target rise=1
let wl_rise_ns = rise_time * 1e9
let line_off = 0.1 * high
meas tran fall_time trig v(sel) val=half_supply fall=1 targ v(wl) val=line_off fall=1
let wl_fall_ns = fall_time * 1e9
meas tran kick_time when v(xboost.plate)=plate_half rise=1
let kick_delay_ns = kick_time * 1e9 - 7.5
meas tran boosted max v(wl) from=9.5n to=13.5n
let boost_mv = (boosted - high) * 1000
meas tran row_max_v max v(vrow)
let well_over_line = v(vrow) - v(wl)
let well_over_vpp = v(vrow) - v(vpp)
meas tran line_margin min well_over_line
meas tran supply_margin min well_over_vpp
let well_margin_mv = 1000 * min(vecmin(well_over_line), vecmin(well_over_vpp))
meas tran idle_line max v(wl_idle)
let idle_mv = idle_line * 1000
print wl_rise_ns wl_fall_ns kick_delay_ns boost_mv well_margin_mv idle_mv

set wr_singlescale
set wr_vecnames
wrdata wordline.txt v(sel) v(wlbi) v(wl) v(vrow) v(xboost.plate) v(wl_idle)
.endc
.end
