* Typed out by mobdram/flow.py from the flow run of 2026-12-26 01:13 UTC, on the sources of the commit that adds this file: each output of mobdram_seq
* reaches its bridge after its own latest clock-to-output delay at the flow's slow corner.
adelay_pd pd_d pd_q delay_pd
.model delay_pd d_buffer(rise_delay=1.986n fall_delay=1.986n input_load=0)
adelay_eq eq_d eq_q delay_eq
.model delay_eq d_buffer(rise_delay=1.923n fall_delay=1.923n input_load=0)
adelay_ra3 ra3_d ra3_q delay_ra3
.model delay_ra3 d_buffer(rise_delay=1.648n fall_delay=1.648n input_load=0)
adelay_ra2 ra2_d ra2_q delay_ra2
.model delay_ra2 d_buffer(rise_delay=1.714n fall_delay=1.714n input_load=0)
adelay_ra1 ra1_d ra1_q delay_ra1
.model delay_ra1 d_buffer(rise_delay=1.648n fall_delay=1.648n input_load=0)
adelay_ra0 ra0_d ra0_q delay_ra0
.model delay_ra0 d_buffer(rise_delay=1.653n fall_delay=1.653n input_load=0)
adelay_ca ca_d ca_q delay_ca
.model delay_ca d_buffer(rise_delay=1.650n fall_delay=1.650n input_load=0)
adelay_wl_en wl_en_d wl_en_q delay_wl_en
.model delay_wl_en d_buffer(rise_delay=1.609n fall_delay=1.609n input_load=0)
adelay_san_en san_en_d san_en_q delay_san_en
.model delay_san_en d_buffer(rise_delay=1.667n fall_delay=1.667n input_load=0)
adelay_sap_en sap_en_d sap_en_q delay_sap_en
.model delay_sap_en d_buffer(rise_delay=2.088n fall_delay=2.088n input_load=0)
adelay_wlb_en wlb_en_d wlb_en_q delay_wlb_en
.model delay_wlb_en d_buffer(rise_delay=1.624n fall_delay=1.624n input_load=0)
adelay_csl_en csl_en_d csl_en_q delay_csl_en
.model delay_csl_en d_buffer(rise_delay=1.623n fall_delay=1.623n input_load=0)
adelay_we we_d we_q delay_we
.model delay_we d_buffer(rise_delay=1.658n fall_delay=1.658n input_load=0)
adelay_din7 din7_d din7_q delay_din7
.model delay_din7 d_buffer(rise_delay=1.677n fall_delay=1.677n input_load=0)
adelay_din6 din6_d din6_q delay_din6
.model delay_din6 d_buffer(rise_delay=1.657n fall_delay=1.657n input_load=0)
adelay_din5 din5_d din5_q delay_din5
.model delay_din5 d_buffer(rise_delay=1.689n fall_delay=1.689n input_load=0)
adelay_din4 din4_d din4_q delay_din4
.model delay_din4 d_buffer(rise_delay=1.660n fall_delay=1.660n input_load=0)
adelay_din3 din3_d din3_q delay_din3
.model delay_din3 d_buffer(rise_delay=1.668n fall_delay=1.668n input_load=0)
adelay_din2 din2_d din2_q delay_din2
.model delay_din2 d_buffer(rise_delay=1.668n fall_delay=1.668n input_load=0)
adelay_din1 din1_d din1_q delay_din1
.model delay_din1 d_buffer(rise_delay=1.659n fall_delay=1.659n input_load=0)
adelay_din0 din0_d din0_q delay_din0
.model delay_din0 d_buffer(rise_delay=1.679n fall_delay=1.679n input_load=0)
adelay_data_valid data_valid_d data_valid_q delay_data_valid
.model delay_data_valid d_buffer(rise_delay=1.609n fall_delay=1.609n input_load=0)
adelay_row_ready row_ready_d row_ready_q delay_row_ready
.model delay_row_ready d_buffer(rise_delay=1.635n fall_delay=1.635n input_load=0)
adelay_awake awake_d awake_q delay_awake
.model delay_awake d_buffer(rise_delay=1.749n fall_delay=1.749n input_load=0)
