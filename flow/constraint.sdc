current_design mobdram_seq

set period 2.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5% on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every path keeps its default check. Each falling-edge flip-flop copies a rising-edge one, and the
# rising-edge flip-flops' async reset is released half a cycle before a falling edge: those are
# half-cycle paths (1.25 ns), closed as they are, with no multicycle or false path on any of them. The
# XOR pins' outputs change after both edges and are held to the output budget below at both.

set data_inputs [list [get_ports sleep] [get_ports req] [get_ports write] [get_ports {addr[*]}] [get_ports {wdata[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports rst_n]

# Requests and sleep come from the chip's side on the same rising edge: 20% of the period on either side.
set_input_delay -clock clk -max [expr 0.2 * $period] $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs

# Outputs change at both edges. Each must settle within 2.25 ns of the clock edge at the clk port
# that launched it, an output delay of -1.0 ns against the next edge, 1.25 ns later. At the slow
# corner no output moves sooner than 1.3 ns after its edge (0.55 ns of clock tree, a flip-flop and a
# port buffer; mobdram/flow.py prints the figure), so a pin of one half cycle is settled before any
# pin of the next one moves (1.25 + 1.3 = 2.55 ns), with 0.3 ns to spare. The macro loads each pin
# with one buffered gate and a wire.
set outputs [all_outputs]
set_load 0.010 $outputs
set_output_delay -clock clk -max -1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -max -1.0 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs

# rst_n is asynchronous: it clears the two-flop reset synchroniser at once and its release is
# resynchronised there, so it gets a bound of one period and no hold check.
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
