# ==============================================================================
# config.mk    ORFS design settings of bandsel on sky130hd
# ==============================================================================

export DESIGN_NAME     = bandsel
export DESIGN_NICKNAME = bandsel
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(BANDSEL_ROOT)/rtl/bandsel.sv
export SDC_FILE           = $(BANDSEL_ROOT)/flow/bandsel/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 10 10 90 90
export PLACE_DENSITY = 0.55

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# Slow and fast Liberty bound 1.5 to 1.7 V and 0 to 85 C. The flow repairs
# both corners, and the tree is repaired after CTS by the script below with
# the clocks propagated.
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v76.lib

export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export BANDSEL_SDC            = $(SDC_FILE)
export POST_CTS_TCL           = $(BANDSEL_ROOT)/flow/bandsel/post_cts.tcl
