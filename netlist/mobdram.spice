* mobdram: 16 x 16 1T1C array with its periphery
* Typed out by netlist/gen_mobdram.py; edit the script, not this file.

.subckt mobdram vdd vpp vss pd eq ra0 ra1 ra2 ra3 wl_en san_en sap_en wlb_en csl_en ca we
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7

* PIN BUFFERS
xctl pd eq san_en sap_en wl_en wlb_en csl_en we ca ra0 pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd vss ctrl_buffer

* ROW PATH
xdec ra0i ra1 ra2 ra3 wli pdi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss row_decoder
xwld0 sel0 pdi wl0 vwl vdd vss wl_driver
xwld1 sel1 pdi wl1 vwl vdd vss wl_driver
xwld2 sel2 pdi wl2 vwl vdd vss wl_driver
xwld3 sel3 pdi wl3 vwl vdd vss wl_driver
xwld4 sel4 pdi wl4 vwl vdd vss wl_driver
xwld5 sel5 pdi wl5 vwl vdd vss wl_driver
xwld6 sel6 pdi wl6 vwl vdd vss wl_driver
xwld7 sel7 pdi wl7 vwl vdd vss wl_driver
xwld8 sel8 pdi wl8 vwl vdd vss wl_driver
xwld9 sel9 pdi wl9 vwl vdd vss wl_driver
xwld10 sel10 pdi wl10 vwl vdd vss wl_driver
xwld11 sel11 pdi wl11 vwl vdd vss wl_driver
xwld12 sel12 pdi wl12 vwl vdd vss wl_driver
xwld13 sel13 pdi wl13 vwl vdd vss wl_driver
xwld14 sel14 pdi wl14 vwl vdd vss wl_driver
xwld15 sel15 pdi wl15 vwl vdd vss wl_driver
xboost wlbi pdi vwl vpp vdd vss wl_boost

* BITLINE REFERENCE
xvhalf pdi vblp vdd vss vhalf_gen

* COLUMNS
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 eqi eqb san sapb csl0 dl0 dlb0 vblp vdd vss column_slice
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl1 blb1 eqi eqb san sapb csl1 dl0 dlb0 vblp vdd vss column_slice
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl2 blb2 eqi eqb san sapb csl2 dl1 dlb1 vblp vdd vss column_slice
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl3 blb3 eqi eqb san sapb csl3 dl1 dlb1 vblp vdd vss column_slice
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl4 blb4 eqi eqb san sapb csl4 dl2 dlb2 vblp vdd vss column_slice
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl5 blb5 eqi eqb san sapb csl5 dl2 dlb2 vblp vdd vss column_slice
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl6 blb6 eqi eqb san sapb csl6 dl3 dlb3 vblp vdd vss column_slice
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl7 blb7 eqi eqb san sapb csl7 dl3 dlb3 vblp vdd vss column_slice
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl8 blb8 eqi eqb san sapb csl8 dl4 dlb4 vblp vdd vss column_slice
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl9 blb9 eqi eqb san sapb csl9 dl4 dlb4 vblp vdd vss column_slice
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl10 blb10 eqi eqb san sapb csl10 dl5 dlb5 vblp vdd vss column_slice
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl11 blb11 eqi eqb san sapb csl11 dl5 dlb5 vblp vdd vss column_slice
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl12 blb12 eqi eqb san sapb csl12 dl6 dlb6 vblp vdd vss column_slice
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl13 blb13 eqi eqb san sapb csl13 dl6 dlb6 vblp vdd vss column_slice
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl14 blb14 eqi eqb san sapb csl14 dl7 dlb7 vblp vdd vss column_slice
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl15 blb15 eqi eqb san sapb csl15 dl7 dlb7 vblp vdd vss column_slice

* DATA PATH
xwd0 din0 dout0 dl0 dlb0 wei csli cai ra0i pdi csl0 csl1 vdd vss write_driver
xwd1 din1 dout1 dl1 dlb1 wei csli cai ra0i pdi csl2 csl3 vdd vss write_driver
xwd2 din2 dout2 dl2 dlb2 wei csli cai ra0i pdi csl4 csl5 vdd vss write_driver
xwd3 din3 dout3 dl3 dlb3 wei csli cai ra0i pdi csl6 csl7 vdd vss write_driver
xwd4 din4 dout4 dl4 dlb4 wei csli cai ra0i pdi csl8 csl9 vdd vss write_driver
xwd5 din5 dout5 dl5 dlb5 wei csli cai ra0i pdi csl10 csl11 vdd vss write_driver
xwd6 din6 dout6 dl6 dlb6 wei csli cai ra0i pdi csl12 csl13 vdd vss write_driver
xwd7 din7 dout7 dl7 dlb7 wei csli cai ra0i pdi csl14 csl15 vdd vss write_driver

* ESTIMATED WIRE LOADS
cwl0 wl0 vss 25f
csel0 sel0 vss 5f
cwl1 wl1 vss 25f
csel1 sel1 vss 5f
cwl2 wl2 vss 25f
csel2 sel2 vss 5f
cwl3 wl3 vss 25f
csel3 sel3 vss 5f
cwl4 wl4 vss 25f
csel4 sel4 vss 5f
cwl5 wl5 vss 25f
csel5 sel5 vss 5f
cwl6 wl6 vss 25f
csel6 sel6 vss 5f
cwl7 wl7 vss 25f
csel7 sel7 vss 5f
cwl8 wl8 vss 25f
csel8 sel8 vss 5f
cwl9 wl9 vss 25f
csel9 sel9 vss 5f
cwl10 wl10 vss 25f
csel10 sel10 vss 5f
cwl11 wl11 vss 25f
csel11 sel11 vss 5f
cwl12 wl12 vss 25f
csel12 sel12 vss 5f
cwl13 wl13 vss 25f
csel13 sel13 vss 5f
cwl14 wl14 vss 25f
csel14 sel14 vss 5f
cwl15 wl15 vss 25f
csel15 sel15 vss 5f
cvwl vwl vss 30f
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
ccsl0 csl0 vss 10f
cbl0 bl0 vss 9f
cblb0 blb0 vss 9f
ccsl1 csl1 vss 10f
cbl1 bl1 vss 9f
cblb1 blb1 vss 9f
ccsl2 csl2 vss 10f
cbl2 bl2 vss 9f
cblb2 blb2 vss 9f
ccsl3 csl3 vss 10f
cbl3 bl3 vss 9f
cblb3 blb3 vss 9f
ccsl4 csl4 vss 10f
cbl4 bl4 vss 9f
cblb4 blb4 vss 9f
ccsl5 csl5 vss 10f
cbl5 bl5 vss 9f
cblb5 blb5 vss 9f
ccsl6 csl6 vss 10f
cbl6 bl6 vss 9f
cblb6 blb6 vss 9f
ccsl7 csl7 vss 10f
cbl7 bl7 vss 9f
cblb7 blb7 vss 9f
ccsl8 csl8 vss 10f
cbl8 bl8 vss 9f
cblb8 blb8 vss 9f
ccsl9 csl9 vss 10f
cbl9 bl9 vss 9f
cblb9 blb9 vss 9f
ccsl10 csl10 vss 10f
cbl10 bl10 vss 9f
cblb10 blb10 vss 9f
ccsl11 csl11 vss 10f
cbl11 bl11 vss 9f
cblb11 blb11 vss 9f
ccsl12 csl12 vss 10f
cbl12 bl12 vss 9f
cblb12 blb12 vss 9f
ccsl13 csl13 vss 10f
cbl13 bl13 vss 9f
cblb13 blb13 vss 9f
ccsl14 csl14 vss 10f
cbl14 bl14 vss 9f
cblb14 blb14 vss 9f
ccsl15 csl15 vss 10f
cbl15 bl15 vss 9f
cblb15 blb15 vss 9f
ceqi eqi vss 30f
ceqb eqb vss 30f
csan san vss 30f
csapb sapb vss 30f
cwli wli vss 15f
cwlbi wlbi vss 15f
ccsli csli vss 15f
cwei wei vss 15f
ccai cai vss 15f
cra0i ra0i vss 15f
cpdi pdi vss 60f
.ends mobdram
