* mobdram: 16 x 16 1T1C array with its periphery
* Typed out by netlist/gen_mobdram.py; edit the script, not this file.

.subckt mobdram vdd vpp vss pd eq ra0 ra1 ra2 ra3 wl_en san_en sap_en wlb_en csl_en ca we
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7

* ROW PATH
xdec ra0 ra1 ra2 ra3 wl_en pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss row_decoder
xwld0 sel0 pd wl0 vwl vdd vss wl_driver
xwld1 sel1 pd wl1 vwl vdd vss wl_driver
xwld2 sel2 pd wl2 vwl vdd vss wl_driver
xwld3 sel3 pd wl3 vwl vdd vss wl_driver
xwld4 sel4 pd wl4 vwl vdd vss wl_driver
xwld5 sel5 pd wl5 vwl vdd vss wl_driver
xwld6 sel6 pd wl6 vwl vdd vss wl_driver
xwld7 sel7 pd wl7 vwl vdd vss wl_driver
xwld8 sel8 pd wl8 vwl vdd vss wl_driver
xwld9 sel9 pd wl9 vwl vdd vss wl_driver
xwld10 sel10 pd wl10 vwl vdd vss wl_driver
xwld11 sel11 pd wl11 vwl vdd vss wl_driver
xwld12 sel12 pd wl12 vwl vdd vss wl_driver
xwld13 sel13 pd wl13 vwl vdd vss wl_driver
xwld14 sel14 pd wl14 vwl vdd vss wl_driver
xwld15 sel15 pd wl15 vwl vdd vss wl_driver
xboost wlb_en pd vwl vpp vdd vss wl_boost

* BITLINE REFERENCE
xvhalf pd vblp vdd vss vhalf_gen

* COLUMNS
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl0 dl0 dlb0 vblp vdd vss column_slice
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl1 dl0 dlb0 vblp vdd vss column_slice
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl2 dl1 dlb1 vblp vdd vss column_slice
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl3 dl1 dlb1 vblp vdd vss column_slice
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl4 dl2 dlb2 vblp vdd vss column_slice
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl5 dl2 dlb2 vblp vdd vss column_slice
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl6 dl3 dlb3 vblp vdd vss column_slice
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl7 dl3 dlb3 vblp vdd vss column_slice
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl8 dl4 dlb4 vblp vdd vss column_slice
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl9 dl4 dlb4 vblp vdd vss column_slice
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl10 dl5 dlb5 vblp vdd vss column_slice
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl11 dl5 dlb5 vblp vdd vss column_slice
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl12 dl6 dlb6 vblp vdd vss column_slice
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl13 dl6 dlb6 vblp vdd vss column_slice
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl14 dl7 dlb7 vblp vdd vss column_slice
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq pd san_en sap_en csl15 dl7 dlb7 vblp vdd vss column_slice

* DATA PATH
xwd0 din0 dout0 dl0 dlb0 we csl_en ca ra0 pd csl0 csl1 vdd vss write_driver
xwd1 din1 dout1 dl1 dlb1 we csl_en ca ra0 pd csl2 csl3 vdd vss write_driver
xwd2 din2 dout2 dl2 dlb2 we csl_en ca ra0 pd csl4 csl5 vdd vss write_driver
xwd3 din3 dout3 dl3 dlb3 we csl_en ca ra0 pd csl6 csl7 vdd vss write_driver
xwd4 din4 dout4 dl4 dlb4 we csl_en ca ra0 pd csl8 csl9 vdd vss write_driver
xwd5 din5 dout5 dl5 dlb5 we csl_en ca ra0 pd csl10 csl11 vdd vss write_driver
xwd6 din6 dout6 dl6 dlb6 we csl_en ca ra0 pd csl12 csl13 vdd vss write_driver
xwd7 din7 dout7 dl7 dlb7 we csl_en ca ra0 pd csl14 csl15 vdd vss write_driver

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
ccsl1 csl1 vss 10f
ccsl2 csl2 vss 10f
ccsl3 csl3 vss 10f
ccsl4 csl4 vss 10f
ccsl5 csl5 vss 10f
ccsl6 csl6 vss 10f
ccsl7 csl7 vss 10f
ccsl8 csl8 vss 10f
ccsl9 csl9 vss 10f
ccsl10 csl10 vss 10f
ccsl11 csl11 vss 10f
ccsl12 csl12 vss 10f
ccsl13 csl13 vss 10f
ccsl14 csl14 vss 10f
ccsl15 csl15 vss 10f
ceq eq vss 30f
cpd pd vss 30f
csan_en san_en vss 30f
csap_en sap_en vss 30f
.ends mobdram
