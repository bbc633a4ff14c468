# ------------------------------------------------------------------
# config.mk  ORFS settings for the controller on sky130hd
# ------------------------------------------------------------------
# PROJECT_ROOT is set by scripts/flow.sh.
export DESIGN_NAME        = controller
export DESIGN_NICKNAME    = controller
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/controller.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------- corners
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------- floorplan
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.45

# ---------------------------------------------------------- repair
# The SDC is read again after the tree is built, so ports are timed
# against the propagated clock before repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
