* CLOCK AND RESET
.include build/cosim/clock.spice
vrst rst_n 0 pwl(0 0 10.3n 0 10.4n {vdd})
aclock [clk rst_n] [clk_d rst_n_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* SEQUENCER
* d_cosim's own output delay is held at 1 ps, since its default is 1 ns; each output then waits its
* own clock-to-output delay of the flow's slow corner in benches/sequencer_delays.spice.
asequencer [clk_d rst_n_d] [pd_d eq_d ra3_d ra2_d ra1_d ra0_d ca_d wl_en_d san_en_d sap_en_d wlb_en_d csl_en_d
+ we_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d data_valid_d row_ready_d awake_d sleep_d] sequencer
.include benches/sequencer_delays.spice
asleep sleep_d sleep_q sleep_delay
.model sleep_delay d_buffer(rise_delay=1p fall_delay=1p input_load=0)
apins [pd_q eq_q ra3_q ra2_q ra1_q ra0_q ca_q wl_en_q san_en_q sap_en_q wlb_en_q csl_en_q
+ we_q din7_q din6_q din5_q din4_q din3_q din2_q din1_q din0_q data_valid_q row_ready_q awake_q sleep_q]
+ [stim_pd stim_eq stim_ra3 stim_ra2 stim_ra1 stim_ra0 stim_ca stim_wl_en stim_san_en stim_sap_en stim_wlb_en
+ stim_csl_en stim_we stim_din7 stim_din6 stim_din5 stim_din4 stim_din3 stim_din2 stim_din1 stim_din0
+ stim_data_valid stim_row_ready stim_awake sleep] pin_bridge
.model pin_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.15n t_fall=0.15n)

.include benches/host_pins.spice
