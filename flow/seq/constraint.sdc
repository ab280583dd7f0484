current_design sacram_seq

# CLOCK
# The uncertainty applies to setup only, so hold repair has no margin to fill with delay gates.
set clock_period 40.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# INPUTS
# pd and settle are launched by the system's own registers on the rising edge of the same clock,
# whose tree is balanced to this block's. The delays are therefore taken from the clock at the pd
# register, at every corner. The late figure covers clock-to-q and wiring at the slow corner, the
# early one is the fastest clock-to-q of a kit flip-flop at the fast corner (dfxtp_1, 0.17 ns).
set pd_clock_pin [get_pins {pd_n_q$_DFF_PN0_/CLK}]
if {[llength $pd_clock_pin] != 1} {
    error "constraint.sdc: the pd register pd_n_q$_DFF_PN0_ is not in the netlist"
}
set io_delay [expr {0.2 * $clock_period}]
set_input_delay -max $io_delay -clock clk -reference_pin $pd_clock_pin [get_ports {pd settle[*]}]
set_input_delay -min 0.17 -clock clk -reference_pin $pd_clock_pin [get_ports {pd settle[*]}]

# rst_n is asynchronous. Its release is resynchronized by two flip-flops.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# ready, arr_on, pre_en and run go to the macro.
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
