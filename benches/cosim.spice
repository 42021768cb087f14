* bench clock and reset, mobdram_seq in Icarus through d_cosim, and its outputs as the stimulus pins of
* the harness; each deck names its own compiled sequencer in the model "sequencer"

* CLOCK AND RESET
.include build/cosim/clock.spice
vrst rst_n 0 pwl(0 0 10.3n 0 10.4n {vdd})
aclock [clk rst_n] [clk_d rst_n_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* SEQUENCER
* The clock-to-output delay and the output transition are the flow's, at its slow corner. Each deck's
* d_cosim model takes the delay, since XSPICE's own default is 1 ns.
.param clock_to_output=0.6n
asequencer [clk_d rst_n_d] [pd_d eq_d ra3_d ra2_d ra1_d ra0_d ca_d wl_en_d san_en_d sap_en_d wlb_en_d csl_en_d
+ we_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d data_valid_d row_ready_d awake_d sleep_d] sequencer
apins [pd_d eq_d ra3_d ra2_d ra1_d ra0_d ca_d wl_en_d san_en_d sap_en_d wlb_en_d csl_en_d
+ we_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d data_valid_d row_ready_d awake_d sleep_d]
+ [stim_pd stim_eq stim_ra3 stim_ra2 stim_ra1 stim_ra0 stim_ca stim_wl_en stim_san_en stim_sap_en stim_wlb_en
+ stim_csl_en stim_we stim_din7 stim_din6 stim_din5 stim_din4 stim_din3 stim_din2 stim_din1 stim_din0
+ stim_data_valid stim_row_ready stim_awake sleep] pin_bridge
.model pin_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.15n t_fall=0.15n)

* SEQUENCER OUTPUTS TO THE HOST
xdrv_data_valid stim_data_valid data_valid vbench 0 bench_driver
xdrv_row_ready stim_row_ready row_ready vbench 0 bench_driver
xdrv_awake stim_awake awake vbench 0 bench_driver
xrx_data_valid data_valid rx_data_valid vbench 0 bench_receiver
xrx_row_ready row_ready rx_row_ready vbench 0 bench_receiver
xrx_awake awake rx_awake vbench 0 bench_receiver
