# ==============================================================
# config.mk  ORFS set-up of the decimation counter
# ==============================================================
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = decim_counter
export PLATFORM      = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decim_counter.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# The platform's clock-gate wrapper maps to the kit's dlclkp_1 only with
# this define; without it the wrapper is a wire and the counter runs ungated.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# ------------------------------------------------------------
# Slow and fast corners
# ------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Power only, in the final report
export TYPICAL_LIB_FILE = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# ------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2

# ------------------------------------------------------------
# Clock distribution
# ------------------------------------------------------------
# Each clock gate drives its own registers, at most 17 clock pins within
# about 60 um, so CTS is given clk alone, whose one sink is the first gate.
# Its default tree of clkbuf_16 cells switched through every reading at
# about twice the power of the registers it drove.
export CTS_ARGS = -clk_nets clk

# ------------------------------------------------------------
# Hooks
# ------------------------------------------------------------
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_ROOT)/flow/padding.tcl
export POST_FINAL_REPORT_TCL            = $(PROJECT_ROOT)/flow/final_report.tcl
