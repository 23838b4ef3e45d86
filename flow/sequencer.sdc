source /opt/signoff/sdc.tcl

set clk_period 5000.0
set io_budget [expr {0.2 * $clk_period}]
set async_bound [expr {0.01 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# vlogic ports
# each input is driven by a standard buffer, and each output drives a switch driver's input inverter and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# outputs, from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en and hold change at any time. en is synchronized inside and releases the other registers through its
# synchronizer, and hold is a static mode pin. Their delay is bounded to a small share of the period, with
# no hold or removal check.
set async_inputs [get_ports {en hold}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $async_bound
set_false_path -hold -from $async_inputs
