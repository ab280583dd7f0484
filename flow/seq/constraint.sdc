current_design sacram_seq

# CLOCK
set clock_period 40.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS AND OUTPUTS
# pd and settle come from the system clock domain, and ready, arr_on and pre_en go to the macro.
set io_delay [expr {0.2 * $clock_period}]
set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
