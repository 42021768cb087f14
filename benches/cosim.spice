* CLOCK AND RESET
.include build/cosim/clock.spice
vrst rst_n 0 pwl(0 0 10.3n 0 10.4n {vdd})
aclock [clk rst_n] [clk_d rst_n_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* SEQUENCER
* d_cosim's own output delay is held at 1 ps, since its default is 1 ns; each output then waits its
* own clock-to-output delay and ramps with its own transition of the flow's slow corner, through the
* buffer and bridge of benches/sequencer_delays.spice.
asequencer [clk_d rst_n_d] [pd_d eq_d ra3_d ra2_d ra1_d ra0_d ca_d wl_en_d san_en_d sap_en_d wlb_en_d csl_en_d
+ we_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d data_valid_d row_ready_d awake_d sleep_d] sequencer
.include benches/sequencer_delays.spice

* HOST'S SLEEP
asleep [sleep_d] [sleep] sleep_bridge
.model sleep_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.15n t_fall=0.15n)

.include benches/host_pins.spice
