# ORFS design configuration of cal_ctrl (rtl/cal_ctrl.sv, default parameters) on sky130hd.
# Run by flow/run.py: make -C $FLOW_HOME DESIGN_CONFIG=<this file> FLOW_HOME=... WORK_HOME=...
CAL_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = sky130hd

# SystemVerilog (typedef enum, always_ff, int unsigned parameters) through yosys's read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CAL_FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE      = $(CAL_FLOW_DIR)/constraint.sdc

# Timing corners: the platform ships the typical Liberty only (synthesis keeps it). The LNA's
# corners span 1.62-1.98 V and -40..85 C; the kit's nearest views are ss at 1.60 V and ff at
# 1.95 V, both at -40 C, where sky130hd is slowest (temperature inversion at low supply: the
# routed block's setup slack is 0.5 ns less than at ss_100C_1v60) and fastest. flow/run.py also
# times ss_100C_1v60 after routing, to cover the hot slow end.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 100 ps over zero, against the post-route shift of the clock tree
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# about 140 cells: a small square core at low density routes cleanly in five passes
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
