export DESIGN_NAME = calibration
export PLATFORM    = sky130hd

# Sources sit beside this file in the run-time copy
export VERILOG_FILES      = $(DESIGN_DIR)/calibration.sv
export SDC_FILE           = $(DESIGN_DIR)/calibration.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at both corners that the slack is read at
kit_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/conb_padding.tcl
export PRE_CTS_TCL          = $(DESIGN_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/conb_padding.tcl
