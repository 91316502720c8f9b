# ------------------------------------------------------------------------
# config.mk  ORFS design configuration of the conversion controller
# ------------------------------------------------------------------------

JABSAR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------

export DESIGN_NAME        = jabsar_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(JABSAR_ROOT)/rtl/jabsar_sar.sv \
                            $(JABSAR_ROOT)/rtl/jabsar_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(JABSAR_ROOT)/flow/constraint.sdc

# The flow takes ABC's target from the SDC's -period as if it were in ps.
export ABC_CLOCK_PERIOD_IN_PS = 416667

# ------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------

# Timing is repaired at both corners at once, so hold is fixed at the fast
# one and setup at the slow one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------
# Stream-out
# ------------------------------------------------------------------------

# The flow's own copy of the cell GDS has the old clkdlybuf4s15_1, whose
# poly encloses two contacts by 0.05 to 0.07 um where licon.8a asks for
# 0.08, so the kit's corrected cells are merged in its place. The platform
# sets GDS_FILES after this file is read, hence override.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(ADDITIONAL_GDS)

# The kit's layer map writes each pin on its drawn metal as well as on the
# pin layer, so that the metal reaches the die edge under every pin.
export GDS_LAYER_MAP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map

