* mobdram: 16 x 16 1T1C array with its periphery
* Typed out by netlist/gen_mobdram.py; edit the script, not this file.

.subckt mobdram vdd vpp vss pd eq ra0 ra1 ra2 ra3 wl_en san_en sap_en wlb_en csl_en ca we
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7

* PIN BUFFERS
xctl pd eq san_en sap_en wl_en wlb_en csl_en we ca ra0 pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd vss ctrl_buffer

* ROW PATH
xdec ra0i ra1 ra2 ra3 wli pdi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss row_decoder
xwld0 sel0 pdi idle0 wl0 vrow0 vpp vdd vss wl_driver
xwlb0 sel0 wlbi wl0 idle0 vrow0 vpp vdd vss wl_boost
xwld1 sel1 pdi idle1 wl1 vrow1 vpp vdd vss wl_driver
xwlb1 sel1 wlbi wl1 idle1 vrow1 vpp vdd vss wl_boost
xwld2 sel2 pdi idle2 wl2 vrow2 vpp vdd vss wl_driver
xwlb2 sel2 wlbi wl2 idle2 vrow2 vpp vdd vss wl_boost
xwld3 sel3 pdi idle3 wl3 vrow3 vpp vdd vss wl_driver
xwlb3 sel3 wlbi wl3 idle3 vrow3 vpp vdd vss wl_boost
xwld4 sel4 pdi idle4 wl4 vrow4 vpp vdd vss wl_driver
xwlb4 sel4 wlbi wl4 idle4 vrow4 vpp vdd vss wl_boost
xwld5 sel5 pdi idle5 wl5 vrow5 vpp vdd vss wl_driver
xwlb5 sel5 wlbi wl5 idle5 vrow5 vpp vdd vss wl_boost
xwld6 sel6 pdi idle6 wl6 vrow6 vpp vdd vss wl_driver
xwlb6 sel6 wlbi wl6 idle6 vrow6 vpp vdd vss wl_boost
xwld7 sel7 pdi idle7 wl7 vrow7 vpp vdd vss wl_driver
xwlb7 sel7 wlbi wl7 idle7 vrow7 vpp vdd vss wl_boost
xwld8 sel8 pdi idle8 wl8 vrow8 vpp vdd vss wl_driver
xwlb8 sel8 wlbi wl8 idle8 vrow8 vpp vdd vss wl_boost
xwld9 sel9 pdi idle9 wl9 vrow9 vpp vdd vss wl_driver
xwlb9 sel9 wlbi wl9 idle9 vrow9 vpp vdd vss wl_boost
xwld10 sel10 pdi idle10 wl10 vrow10 vpp vdd vss wl_driver
xwlb10 sel10 wlbi wl10 idle10 vrow10 vpp vdd vss wl_boost
xwld11 sel11 pdi idle11 wl11 vrow11 vpp vdd vss wl_driver
xwlb11 sel11 wlbi wl11 idle11 vrow11 vpp vdd vss wl_boost
xwld12 sel12 pdi idle12 wl12 vrow12 vpp vdd vss wl_driver
xwlb12 sel12 wlbi wl12 idle12 vrow12 vpp vdd vss wl_boost
xwld13 sel13 pdi idle13 wl13 vrow13 vpp vdd vss wl_driver
xwlb13 sel13 wlbi wl13 idle13 vrow13 vpp vdd vss wl_boost
xwld14 sel14 pdi idle14 wl14 vrow14 vpp vdd vss wl_driver
xwlb14 sel14 wlbi wl14 idle14 vrow14 vpp vdd vss wl_boost
xwld15 sel15 pdi idle15 wl15 vrow15 vpp vdd vss wl_driver
xwlb15 sel15 wlbi wl15 idle15 vrow15 vpp vdd vss wl_boost

* BITLINE REFERENCE
xvhalf pdi vblp vdd vss vhalf_gen

* COLUMNS
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 eqi eqb san sapb csl_even dl0 dlb0 vblp vdd vss column_slice
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl1 blb1 eqi eqb san sapb csl_odd dl0 dlb0 vblp vdd vss column_slice
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl2 blb2 eqi eqb san sapb csl_even dl1 dlb1 vblp vdd vss column_slice
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl3 blb3 eqi eqb san sapb csl_odd dl1 dlb1 vblp vdd vss column_slice
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl4 blb4 eqi eqb san sapb csl_even dl2 dlb2 vblp vdd vss column_slice
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl5 blb5 eqi eqb san sapb csl_odd dl2 dlb2 vblp vdd vss column_slice
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl6 blb6 eqi eqb san sapb csl_even dl3 dlb3 vblp vdd vss column_slice
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl7 blb7 eqi eqb san sapb csl_odd dl3 dlb3 vblp vdd vss column_slice
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl8 blb8 eqi eqb san sapb csl_even dl4 dlb4 vblp vdd vss column_slice
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl9 blb9 eqi eqb san sapb csl_odd dl4 dlb4 vblp vdd vss column_slice
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl10 blb10 eqi eqb san sapb csl_even dl5 dlb5 vblp vdd vss column_slice
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl11 blb11 eqi eqb san sapb csl_odd dl5 dlb5 vblp vdd vss column_slice
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl12 blb12 eqi eqb san sapb csl_even dl6 dlb6 vblp vdd vss column_slice
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl13 blb13 eqi eqb san sapb csl_odd dl6 dlb6 vblp vdd vss column_slice
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl14 blb14 eqi eqb san sapb csl_even dl7 dlb7 vblp vdd vss column_slice
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl15 blb15 eqi eqb san sapb csl_odd dl7 dlb7 vblp vdd vss column_slice

* DATA PATH
xcd csli wei cai pdi csl_even csl_odd dl_idle dl_busy sense_b vdd vss column_decoder
xwd0 din0 dout0 dl0 dlb0 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver
xwd1 din1 dout1 dl1 dlb1 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver
xwd2 din2 dout2 dl2 dlb2 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver
xwd3 din3 dout3 dl3 dlb3 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver
xwd4 din4 dout4 dl4 dlb4 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver
xwd5 din5 dout5 dl5 dlb5 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver
xwd6 din6 dout6 dl6 dlb6 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver
xwd7 din7 dout7 dl7 dlb7 wei ra0i dl_idle dl_busy sense_b vblp vdd vss write_driver

* ESTIMATED WIRE LOADS
csel0 sel0 vss 5f
csel1 sel1 vss 5f
csel2 sel2 vss 5f
csel3 sel3 vss 5f
csel4 sel4 vss 5f
csel5 sel5 vss 5f
csel6 sel6 vss 5f
csel7 sel7 vss 5f
csel8 sel8 vss 5f
csel9 sel9 vss 5f
csel10 sel10 vss 5f
csel11 sel11 vss 5f
csel12 sel12 vss 5f
csel13 sel13 vss 5f
csel14 sel14 vss 5f
csel15 sel15 vss 5f
cvblp vblp vss 100f
cdl0 dl0 vss 40f
cdlb0 dlb0 vss 40f
cdl1 dl1 vss 40f
cdlb1 dlb1 vss 40f
cdl2 dl2 vss 40f
cdlb2 dlb2 vss 40f
cdl3 dl3 vss 40f
cdlb3 dlb3 vss 40f
cdl4 dl4 vss 40f
cdlb4 dlb4 vss 40f
cdl5 dl5 vss 40f
cdlb5 dlb5 vss 40f
cdl6 dl6 vss 40f
cdlb6 dlb6 vss 40f
cdl7 dl7 vss 40f
cdlb7 dlb7 vss 40f
ccsl_even csl_even vss 20f
ccsl_odd csl_odd vss 20f
cdl_idle dl_idle vss 20f
cdl_busy dl_busy vss 20f
csense_b sense_b vss 20f
cwli wli vss 15f
cwlbi wlbi vss 15f
ccsli csli vss 15f
cwei wei vss 15f
ccai cai vss 15f
cra0i ra0i vss 15f
cpdi pdi vss 60f
.ends mobdram
