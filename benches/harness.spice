* mobdram under test, its supplies, the bench drivers on every input and a receiver on every output

* KLU runs the 2400-device macro about a third faster than the default sparse solver.
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
vbench vbench 0 {vdd}

* INPUT DRIVERS
xdrv_pd stim_pd pd vbench 0 bench_driver
xdrv_eq stim_eq eq_pin vbench 0 bench_driver
xdrv_ra0 stim_ra0 ra0 vbench 0 bench_driver
xdrv_ra1 stim_ra1 ra1 vbench 0 bench_driver
xdrv_ra2 stim_ra2 ra2 vbench 0 bench_driver
xdrv_ra3 stim_ra3 ra3 vbench 0 bench_driver
xdrv_wl_en stim_wl_en wl_en vbench 0 bench_driver
xdrv_san_en stim_san_en san_en vbench 0 bench_driver
xdrv_sap_en stim_sap_en sap_en vbench 0 bench_driver
xdrv_wlb_en stim_wlb_en wlb_en vbench 0 bench_driver
xdrv_csl_en stim_csl_en csl_en vbench 0 bench_driver
xdrv_ca stim_ca ca vbench 0 bench_driver
xdrv_we stim_we we vbench 0 bench_driver
xdrv_din0 stim_din0 din0 vbench 0 bench_driver
xdrv_din1 stim_din1 din1 vbench 0 bench_driver
xdrv_din2 stim_din2 din2 vbench 0 bench_driver
xdrv_din3 stim_din3 din3 vbench 0 bench_driver
xdrv_din4 stim_din4 din4 vbench 0 bench_driver
xdrv_din5 stim_din5 din5 vbench 0 bench_driver
xdrv_din6 stim_din6 din6 vbench 0 bench_driver
xdrv_din7 stim_din7 din7 vbench 0 bench_driver

* MACRO
xdut vdd vpp 0 pd eq_pin ra0 ra1 ra2 ra3 wl_en san_en sap_en wlb_en csl_en ca we
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 mobdram

* OUTPUT RECEIVERS
xrx0 dout0 rx0 vbench 0 bench_receiver
xrx1 dout1 rx1 vbench 0 bench_receiver
xrx2 dout2 rx2 vbench 0 bench_receiver
xrx3 dout3 rx3 vbench 0 bench_receiver
xrx4 dout4 rx4 vbench 0 bench_receiver
xrx5 dout5 rx5 vbench 0 bench_receiver
xrx6 dout6 rx6 vbench 0 bench_receiver
xrx7 dout7 rx7 vbench 0 bench_receiver
