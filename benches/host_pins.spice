xdrv_data_valid stim_data_valid data_valid vbench 0 bench_driver
xdrv_row_ready stim_row_ready row_ready vbench 0 bench_driver
xdrv_awake stim_awake awake vbench 0 bench_driver
xrx_data_valid data_valid rx_data_valid vbench 0 bench_receiver
xrx_row_ready row_ready rx_row_ready vbench 0 bench_receiver
xrx_awake awake rx_awake vbench 0 bench_receiver
