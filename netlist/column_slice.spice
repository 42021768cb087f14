* column_slice: one folded pair with its cells, equalize, latch and column switch

.subckt column_slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb eqi eqb san sapb csl dl dlb vblp vdd vss

* EVEN ROWS ON BL
xc0 wl0 bl vss cell_1t1c
xc2 wl2 bl vss cell_1t1c
xc4 wl4 bl vss cell_1t1c
xc6 wl6 bl vss cell_1t1c
xc8 wl8 bl vss cell_1t1c
xc10 wl10 bl vss cell_1t1c
xc12 wl12 bl vss cell_1t1c
xc14 wl14 bl vss cell_1t1c

* ODD ROWS ON BLB
xc1 wl1 blb vss cell_1t1c
xc3 wl3 blb vss cell_1t1c
xc5 wl5 blb vss cell_1t1c
xc7 wl7 blb vss cell_1t1c
xc9 wl9 blb vss cell_1t1c
xc11 wl11 blb vss cell_1t1c
xc13 wl13 blb vss cell_1t1c
xc15 wl15 blb vss cell_1t1c

* PAIR PERIPHERY
xeq bl blb ntail ptail vblp eqi eqb vdd vss bl_equalize
xsa bl blb ntail ptail san sapb vdd vss sense_amp
xcs bl blb dl dlb csl vss column_switch
.ends column_slice
