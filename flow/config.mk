# ------------------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of lrx_logic on ASAP7
# ------------------------------------------------------------------------------------------
LRX_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ---- design ----
export PLATFORM           = asap7
export DESIGN_NAME        = lrx_logic
export DESIGN_NICKNAME    = lrx_logic
export VERILOG_FILES      = $(sort $(wildcard $(LRX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LRX_ROOT)/flow/lrx_logic.sdc
export LRX_SDC            = $(SDC_FILE)

# ---- corners ----
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 666

# Half and full adders are left to ABC. Hold repair stopped on a half adder's output pin
# (ODB-1200), whose slow and fast Liberty views split its arcs differently.
export ADDER_MAP_FILE     =

# ---- floorplan and placement ----
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ---- timing repair ----
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 10
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(LRX_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL           = $(LRX_ROOT)/flow/post_cts.tcl
export SKIP_LAST_GASP         = 1
export PRE_SYNTH_TCL          = $(LRX_ROOT)/flow/word_clock.tcl
