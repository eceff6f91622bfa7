# ----------------------------------------------------------------------------
# config.mk   ORFS design configuration of tdc_logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---- design ----------------------------------------------------------------
export DESIGN_NAME        = tdc_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/, tdc_splitter.sv tdc_control.sv \
                                tdc_combine.sv tdc_logic.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan and placement -----------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ---- clock tree and repair -------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.05

# ---- routing and fill ------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64

# Filler without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- run and reports -------------------------------------------------------
export NUM_CORES          = 2
export OR_SEED            = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
