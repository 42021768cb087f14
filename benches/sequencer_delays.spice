* Typed out by mobdram/flow.py from the flow run of 2026-12-26 04:54 UTC: each output of mobdram_seq
* reaches its bench driver with its own latest clock-to-output delay and output transition at
* the flow's slow corner. The bridge's ramp starts at the buffer's delay, so the buffer waits
* half a ramp less than the flow's delay.
adelay_pd pd_d pd_q delay_pd
.model delay_pd d_buffer(rise_delay=1.9042n fall_delay=1.9042n input_load=0)
abridge_pd [pd_q] [stim_pd] bridge_pd
.model bridge_pd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1637n t_fall=0.1637n)
adelay_eq eq_d eq_q delay_eq
.model delay_eq d_buffer(rise_delay=1.8239n fall_delay=1.8239n input_load=0)
abridge_eq [eq_q] [stim_eq] bridge_eq
.model bridge_eq dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1982n t_fall=0.1982n)
adelay_ra3 ra3_d ra3_q delay_ra3
.model delay_ra3 d_buffer(rise_delay=1.5804n fall_delay=1.5804n input_load=0)
abridge_ra3 [ra3_q] [stim_ra3] bridge_ra3
.model bridge_ra3 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1353n t_fall=0.1353n)
adelay_ra2 ra2_d ra2_q delay_ra2
.model delay_ra2 d_buffer(rise_delay=1.6512n fall_delay=1.6512n input_load=0)
abridge_ra2 [ra2_q] [stim_ra2] bridge_ra2
.model bridge_ra2 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1255n t_fall=0.1255n)
adelay_ra1 ra1_d ra1_q delay_ra1
.model delay_ra1 d_buffer(rise_delay=1.5847n fall_delay=1.5847n input_load=0)
abridge_ra1 [ra1_q] [stim_ra1] bridge_ra1
.model bridge_ra1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1265n t_fall=0.1265n)
adelay_ra0 ra0_d ra0_q delay_ra0
.model delay_ra0 d_buffer(rise_delay=1.5915n fall_delay=1.5915n input_load=0)
abridge_ra0 [ra0_q] [stim_ra0] bridge_ra0
.model bridge_ra0 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1231n t_fall=0.1231n)
adelay_ca ca_d ca_q delay_ca
.model delay_ca d_buffer(rise_delay=1.5867n fall_delay=1.5867n input_load=0)
abridge_ca [ca_q] [stim_ca] bridge_ca
.model bridge_ca dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1265n t_fall=0.1265n)
adelay_wl_en wl_en_d wl_en_q delay_wl_en
.model delay_wl_en d_buffer(rise_delay=1.5472n fall_delay=1.5472n input_load=0)
abridge_wl_en [wl_en_q] [stim_wl_en] bridge_wl_en
.model bridge_wl_en dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1236n t_fall=0.1236n)
adelay_san_en san_en_d san_en_q delay_san_en
.model delay_san_en d_buffer(rise_delay=1.5827n fall_delay=1.5827n input_load=0)
abridge_san_en [san_en_q] [stim_san_en] bridge_san_en
.model bridge_san_en dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1687n t_fall=0.1687n)
adelay_sap_en sap_en_d sap_en_q delay_sap_en
.model delay_sap_en d_buffer(rise_delay=2.0505n fall_delay=2.0505n input_load=0)
abridge_sap_en [sap_en_q] [stim_sap_en] bridge_sap_en
.model bridge_sap_en dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.0750n t_fall=0.0750n)
adelay_wlb_en wlb_en_d wlb_en_q delay_wlb_en
.model delay_wlb_en d_buffer(rise_delay=1.5396n fall_delay=1.5396n input_load=0)
abridge_wlb_en [wlb_en_q] [stim_wlb_en] bridge_wlb_en
.model bridge_wlb_en dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1688n t_fall=0.1688n)
adelay_csl_en csl_en_d csl_en_q delay_csl_en
.model delay_csl_en d_buffer(rise_delay=1.5406n fall_delay=1.5406n input_load=0)
abridge_csl_en [csl_en_q] [stim_csl_en] bridge_csl_en
.model bridge_csl_en dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1649n t_fall=0.1649n)
adelay_we we_d we_q delay_we
.model delay_we d_buffer(rise_delay=1.5927n fall_delay=1.5927n input_load=0)
abridge_we [we_q] [stim_we] bridge_we
.model bridge_we dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1306n t_fall=0.1306n)
adelay_din7 din7_d din7_q delay_din7
.model delay_din7 d_buffer(rise_delay=1.6081n fall_delay=1.6081n input_load=0)
abridge_din7 [din7_q] [stim_din7] bridge_din7
.model bridge_din7 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1377n t_fall=0.1377n)
adelay_din6 din6_d din6_q delay_din6
.model delay_din6 d_buffer(rise_delay=1.5897n fall_delay=1.5897n input_load=0)
abridge_din6 [din6_q] [stim_din6] bridge_din6
.model bridge_din6 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1346n t_fall=0.1346n)
adelay_din5 din5_d din5_q delay_din5
.model delay_din5 d_buffer(rise_delay=1.6265n fall_delay=1.6265n input_load=0)
abridge_din5 [din5_q] [stim_din5] bridge_din5
.model bridge_din5 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1251n t_fall=0.1251n)
adelay_din4 din4_d din4_q delay_din4
.model delay_din4 d_buffer(rise_delay=1.5967n fall_delay=1.5967n input_load=0)
abridge_din4 [din4_q] [stim_din4] bridge_din4
.model bridge_din4 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1265n t_fall=0.1265n)
adelay_din3 din3_d din3_q delay_din3
.model delay_din3 d_buffer(rise_delay=1.6025n fall_delay=1.6025n input_load=0)
abridge_din3 [din3_q] [stim_din3] bridge_din3
.model bridge_din3 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1309n t_fall=0.1309n)
adelay_din2 din2_d din2_q delay_din2
.model delay_din2 d_buffer(rise_delay=1.6041n fall_delay=1.6041n input_load=0)
abridge_din2 [din2_q] [stim_din2] bridge_din2
.model bridge_din2 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1279n t_fall=0.1279n)
adelay_din1 din1_d din1_q delay_din1
.model delay_din1 d_buffer(rise_delay=1.5944n fall_delay=1.5944n input_load=0)
abridge_din1 [din1_q] [stim_din1] bridge_din1
.model bridge_din1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1293n t_fall=0.1293n)
adelay_din0 din0_d din0_q delay_din0
.model delay_din0 d_buffer(rise_delay=1.6125n fall_delay=1.6125n input_load=0)
abridge_din0 [din0_q] [stim_din0] bridge_din0
.model bridge_din0 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1329n t_fall=0.1329n)
adelay_data_valid data_valid_d data_valid_q delay_data_valid
.model delay_data_valid d_buffer(rise_delay=1.5459n fall_delay=1.5459n input_load=0)
abridge_data_valid [data_valid_q] [stim_data_valid] bridge_data_valid
.model bridge_data_valid dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1262n t_fall=0.1262n)
adelay_row_ready row_ready_d row_ready_q delay_row_ready
.model delay_row_ready d_buffer(rise_delay=1.5672n fall_delay=1.5672n input_load=0)
abridge_row_ready [row_ready_q] [stim_row_ready] bridge_row_ready
.model bridge_row_ready dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1356n t_fall=0.1356n)
adelay_awake awake_d awake_q delay_awake
.model delay_awake d_buffer(rise_delay=1.6861n fall_delay=1.6861n input_load=0)
abridge_awake [awake_q] [stim_awake] bridge_awake
.model bridge_awake dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1258n t_fall=0.1258n)
