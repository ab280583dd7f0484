# NO CLOCK TREE
# The nine flip-flops load the clock pin with some 20 fF, which the system's clock tree drives. At
# 1.0 V sf_cold a kit clock buffer delays the falling edge about 3 ns more than the rising one, and
# the two levels that CTS built left the flip-flops a low phase too short for a dfrtp_1 master to
# take a 0. The buffers and the balancing load are therefore taken out again.
set block [ord::get_db_block]
set tree [get_cells {clkbuf_*_clk clkbuf_*__f_clk}]
if {[llength $tree] == 0} {
    error "post_cts.tcl: no clock tree buffer found"
}
remove_buffers $tree
foreach inst [$block getInsts] {
    if {[string match clkload* [$inst getName]]} {
        odb::dbInst_destroy $inst
    }
}

# REPAIR ON THE BUILT TREE
# Timing is repaired here rather than in the stock CTS step, on propagated clocks at both corners.
set ::clock_tree_built 1
source $::env(SACRAM_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
