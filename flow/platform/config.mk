# ----------------------------------------------------------------------------
# config.mk  huft12t platform for OpenROAD flow scripts
# ----------------------------------------------------------------------------
# PLATFORM_DIR is build/platform/huft12t, where huft.flow.platform copies this
# file beside the technology LEF, merged cell LEF, Liberty and GDS. Files that
# the platform shares with sky130hd are read where $FLOW_HOME holds them.
SKY130HD_DIR = $(FLOW_HOME)/platforms/sky130hd

export PROCESS = 130

# ----------------------------------------------------------------------------
# Technology and cells
# ----------------------------------------------------------------------------
export TECH_LEF  = $(PLATFORM_DIR)/huft12t.tlef
export SC_LEF    = $(PLATFORM_DIR)/huft12t_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/huft__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)

export FILL_CELLS = huft__fill_8 huft__fill_4 huft__fill_2 huft__fill_1

# no cell is kept from the resizer, but global placement reads the variable
export DONT_USE_CELLS ?=

export TIEHI_CELL_AND_PORT    = huft__tie_1 HI
export TIELO_CELL_AND_PORT    = huft__tie_1 LO
export MIN_BUF_CELL_AND_PORTS = huft__buf_4 A X
export ABC_DRIVER_CELL        = huft__buf_4
export ABC_LOAD_IN_FF         = 5

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export PLACE_SITE      = huft12t
export IO_PLACER_H    ?= met3
export IO_PLACER_V    ?= met2
export MAKE_TRACKS     = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL        ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME   = huft__tap_1
export TAPCELL_TCL    ?= $(PLATFORM_DIR)/tapcell.tcl

# ----------------------------------------------------------------------------
# Place, clock tree and route
# ----------------------------------------------------------------------------
export PLACE_DENSITY         ?= 0.60
export CTS_BUF_LIST           = huft__buf_4
export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL         ?= $(SKY130HD_DIR)/fastroute.tcl

# antenna repair by huft__diode_2 alone after global routing, in place of the
# flow's own repair; detailed routing repairs and checks again
export ANTENNA_DIODE_CELL     = huft__diode_2
export SKIP_ANTENNA_REPAIR    = 1
export POST_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/repair_antennas.tcl

# ----------------------------------------------------------------------------
# Parasitics, layout views and power
# ----------------------------------------------------------------------------
export LAYER_PARASITICS_FILE = $(SKY130HD_DIR)/setRC.tcl
export RCX_RULES         = $(SKY130HD_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(SKY130HD_DIR)/sky130hd.lyt
export FILL_CONFIG       = $(SKY130HD_DIR)/fill.json
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= met1
