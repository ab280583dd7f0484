export DESIGN_NAME     = sacram_seq
export DESIGN_NICKNAME = sacram_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SACRAM_ROOT)/rtl/sacram_seq.sv
export SDC_FILE           = $(SACRAM_ROOT)/flow/seq/constraint.sdc

# The state decode is synthesized whole, so that the registers that switch on a wake-up meet it
# only in the final gates.
export SYNTH_KEEP_MODULES = sacram_seq_decode
export SACRAM_SDC         = $(SACRAM_ROOT)/flow/seq/constraint.sdc

# The machine is shared with simulation runs.
export NUM_CORES = 2

# CORNERS
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 7.36 8.16 52.44 51.68
export PLACE_DENSITY = 0.5

# CELLS NOT USED
# The list and its reasons are in dont_use.txt, which the project's own synthesis reads too.
export DONT_USE_CELLS = $(shell grep -v -e '^\#' -e '^$$' $(SACRAM_ROOT)/flow/seq/dont_use.txt)

# Synthesis maps for depth: the Liberty goes no lower than 1.28 V, where the 40 ns cycle is easy.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# TIMING REPAIR
# No hold margin beyond the derate. A hold delay gate sized at the fast corner is many times
# slower at 1.0 V ss_cold, where it would eat the state loop's cycle.
export HOLD_SLACK_MARGIN      = 0
export SETUP_SLACK_MARGIN     = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SACRAM_ROOT)/flow/seq/post_cts.tcl
