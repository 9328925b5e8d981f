# ------------------------------------------------------------------------------
# config.mk -- wr_ctrl in the stock OpenROAD flow on ihp-sg13g2
# ------------------------------------------------------------------------------

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export DESIGN_DIR   := $(PROJECT_ROOT)/flow/wr_ctrl

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = wr_ctrl
export DESIGN_NICKNAME = wr_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/wr_ctrl.sv
export SDC_FILE        = $(DESIGN_DIR)/constraint.sdc

# The decode keeps its own module, as in the regulator's own synthesis, so
# that each true output is an inverter of its complement and never a bare
# feedthrough of en.
export SYNTH_KEEP_MODULES = wr_ctrl_decode

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and place
# ------------------------------------------------------------------------------

# The decoder needs about 160 um2 of cells, but the platform's power grid
# needs a core at least 54 um wide for its TopMetal1 straps.
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Plain fillers only, with no decap cells.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(DESIGN_DIR)/fill.tcl
