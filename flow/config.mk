export DESIGN_NAME = mdll_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(GEMLINE_ROOT)/rtl/*.sv))
export SDC_FILE      = $(GEMLINE_ROOT)/flow/mdll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ADDER_MAP_FILE =
export VERILOG_DEFINES = -D SKY130_CELLS

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.3
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN, PLACEMENT AND ROUTING
# The padding keeps the pins of neighbouring cells apart, which roughly halves
# pin access and takes a fifth off each pass of the detailed router.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL    = $(GEMLINE_ROOT)/flow/fastroute.tcl

# REPAIR EFFORT
# Timing is repaired once, after the tree, where the port budgets that count
# from the clock's arrival first exist. The repairs at the floorplan and after
# global routing are skipped for their CPU, so the hold margin covers the step
# from placement to route parasitics: at 0.15 ns the reset's removal check
# still missed by 0.15 ns at the slow corner after routing.
export REMOVE_ABC_BUFFERS     = 1
export SKIP_LAST_GASP         = 1
export SKIP_INCREMENTAL_REPAIR = 1
export TNS_END_PERCENT        = 100

# PORT BUFFERS AND CLOCK TREE
# The ports get plain buffers, because the flow's own choice was a delay cell
# (clkdlybuf4s15), which put 0.4 ns into the DAC word's path. The tree is not
# balanced against the clock gates' branches, so no delay buffers go ahead of
# the capture registers and the sums. Hold between branches is repaired.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# TIMING REPAIR AFTER THE TREE
export GEMLINE_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GEMLINE_ROOT)/flow/post_cts.tcl
