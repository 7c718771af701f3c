# OpenROAD-flow-scripts configuration of the conversion controller on sky130hd
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pintherm_ctrl
export PLATFORM    = sky130hd

# sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pintherm_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# At 1 MHz there is no path worth speeding up, so abc maps for area
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# Timing repair at both ends of the spec: ss at 1.60 V and -40 C has the slowest flops and buffers
# of the kit's slow views, and ff at 1.95 V and -40 C the fastest clock-to-Q and so the least hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Asleep, whatever hangs on clk in front of the clock gate keeps toggling. Only the gated net gets a tree, of small
# buffers and without delay buffers to balance it against the clock gate and the pd synchroniser, which clk
# drives directly. The hold repair pads the few data paths from the early pd synchroniser into the gated flops.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4" -root_buf sky130_fd_sc_hd__clkbuf_4 \
    -no_insertion_delay -dont_use_dummy_load -clk_nets gated_clk

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# The port delays count from the clock tree's mean arrival, so the SDC is read again once the tree is built
# and the timing is repaired after that, in post_cts.tcl. ORFS unsets SDC_FILE before CTS, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export PINTHERM_SDC          := $(SDC_FILE)
