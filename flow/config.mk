# The control logic through the stock OpenROAD flow on sky130hd (make -C $FLOW_HOME DESIGN_CONFIG=...).
# AUTSAC_ROOT is the project's root, given by flow/run.sh.
export DESIGN_NAME     = autsac_ctrl
export DESIGN_NICKNAME = autsac_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(AUTSAC_ROOT)/rtl/autsac_ctrl.sv
export SDC_FILE           = $(AUTSAC_ROOT)/flow/autsac_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Both ends of the channel's range: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C, the kit's Liberty
# corners nearest to 1.62 V, 105 C and 1.98 V, -40 C. The flow repairs setup at the slow one and hold at
# the fast one. flow/run.sh reads these two files from here for its own timing report.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 150 cells: a low utilisation leaves the router room, and the die stays small
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
