export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAPWIN_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(RAPWIN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree is done in POST_CTS_TCL, with the SDC read again so that the port
# delays count from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_WORK)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
