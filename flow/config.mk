# ==============================================================
# config.mk  ORFS set-up of the decimation counter
# ==============================================================
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = decim_counter
export PLATFORM      = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decim_counter.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------
# Slow and fast corners
# ------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2

# ------------------------------------------------------------
# Hooks
# ------------------------------------------------------------
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_ROOT)/flow/padding.tcl
export POST_FINAL_REPORT_TCL            = $(PROJECT_ROOT)/flow/final_report.tcl
