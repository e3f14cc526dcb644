# ----------------------------------------------------------------------------
# config.mk  rowmix block on the huft12t platform
# ----------------------------------------------------------------------------
export HUFT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME     = rowmix
export DESIGN_NICKNAME = rowmix
export PLATFORM        = huft12t
export PLATFORM_DIR    = $(HUFT_ROOT)/build/platform/huft12t

# the netlist is mapped already, so Yosys is skipped
export SYNTH_NETLIST_FILES = $(HUFT_ROOT)/build/blocks/rowmix/rowmix.v
export SDC_FILE            = $(HUFT_ROOT)/flow/rowmix/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# 22 rows hold the row-end cells of up to 19 row cells. The rows are 317.4 um
# long, 11.5 tap pitches of 27.6 um, so that tapcell leaves 13.3 um or more
# free at both ends of every row, and the input far_in on the left edge
# reaches its gate at the right end of the first row over 300 um or more.
export DIE_AREA  = 0 0 337.64 114.24
export CORE_AREA = 10.12 12.24 327.52 102.0

export PRE_FLOORPLAN_TCL  = $(HUFT_ROOT)/flow/rowmix/keep.tcl
export POST_FLOORPLAN_TCL = $(HUFT_ROOT)/flow/rowmix/ends.tcl

# ----------------------------------------------------------------------------
# Netlist kept as written
# ----------------------------------------------------------------------------
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS      = 1
export GPL_TIMING_DRIVEN      = 0

export OR_SEED = 5

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# the flops are released for clock-tree synthesis and kept again after it
export PRE_CTS_TCL  = $(HUFT_ROOT)/flow/rowmix/clock.tcl
export POST_CTS_TCL = $(HUFT_ROOT)/flow/rowmix/keep.tcl
