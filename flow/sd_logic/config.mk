# OpenROAD flow (OpenROAD-flow-scripts, $FLOW_HOME) for sd_logic on sky130hd.
# Run through tools/flow_bench.sh (make logic-netlist; signoff bench logic_flow), which sets WORK_HOME:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/sd_logic/config.mk WORK_HOME=build/flow/sd_logic
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME     = sd_logic
export DESIGN_NICKNAME = sd_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sd_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners for repair and for the bench's slack (flow/sd_logic/sta.tcl). The locked corners run
# 1.7 to 1.9 V and -40 to 85 C; these libraries lie beyond them, at 1.6 V on the slow side and at 1.95 V, -40 C
# on the fast side. The hold margin made the flow put one hold buffer on rst (the register's removal check).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 26 cells (23 after synthesis, three added by the flow): a fixed 40 x 40 um core, which one met4 and one met5
# strap of the stock grid cross.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# The phase paths are instantiated kit cells whose gate delays set review R6's edge order: no port buffers
# (they would sit between the inv_4 and inv_6 drivers and the switch gates), and dont_touch on the
# instances and their nets from the floorplan on (keep.tcl), before remove_buffers can take the delay cells.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# One seed for the placer.
export OR_SEED = 1

# No clock tree: the register's clock is p2d itself, the latch's phi1 (cts_pre.tcl, cts_post.tcl).
export PRE_CTS_TCL  = $(FLOW_DIR)/cts_pre.tcl
export POST_CTS_TCL = $(FLOW_DIR)/cts_post.tcl
