set period 62.5

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The phases block registers dhi and dlo 5.5 ns after the edge.
set_input_delay -clock clk -min 5.5 [get_ports {dhi dlo}]
set_input_delay -clock clk -max 7.0 [get_ports {dhi dlo}]

# Reset is released at least a quarter period away from a rising edge.
set_input_delay -clock clk -min [expr {$period / 4}] [get_ports rst_n]
set_input_delay -clock clk -max [expr {3 * $period / 4}] [get_ports rst_n]

# The phases block registers the sequencer state 5.5 ns after the edge, so
# every output must settle 5 ns after it.
set_output_delay -clock clk -max [expr {$period - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
