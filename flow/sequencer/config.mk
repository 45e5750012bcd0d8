# Sequencer flow configuration

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

SEQUENCER_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(SEQUENCER_HOME)/../../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_HOME)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time the slow and fast corners
# The kit has no views at 105 C or 1.98 V, so the nearest slow and fast ones stand in.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# pad the tie cell at every legalisation
# conb_1 beside some cells breaks the kit's npc.2 rule.
export PRE_GLOBAL_PLACE_TCL = $(SEQUENCER_HOME)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQUENCER_HOME)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_HOME)/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_HOME)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_HOME)/padding.tcl

# write the worst slack of each corner after the final report
export POST_FINAL_REPORT_TCL = $(SEQUENCER_HOME)/corners.tcl
