# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for issrim_ctl
# ---------------------------------------------------------------------------

ISSRIM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ISSRIM_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = issrim_ctl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(abspath $(ISSRIM_FLOW)/../rtl/issrim_ctl.sv)
export SDC_FILE        = $(ISSRIM_FLOW)/issrim_ctl.sdc

# corners
# The platform names only the typical library, so the slow and fast ones come
# from the PDK, and the flow repairs setup and hold at both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(ISSRIM_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(ISSRIM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA        = 0 0 70 70
export CORE_AREA       = 5.52 5.44 64.4 64.6
export PLACE_DENSITY   = 0.55

# run
export OR_SEED         = 7
export NUM_CORES       = 2
