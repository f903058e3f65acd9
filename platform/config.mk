# rodivo overlay of the kit's ihp-sg13g2 platform for OpenROAD-flow-scripts.
#
# rodivo.overlay copies $(FLOW_HOME)/platforms/ihp-sg13g2 to a folder under build/,
# writes rodivo.mk there (the library's files) and puts this file in place of the kit's
# config.mk. Everything that names the kit's standard cells is replaced here; the kit's
# technology LEF, layer map, KLayout technology and RC files are used as they are.

export PROCESS = ihp-sg13g2

include $(PLATFORM_DIR)/rodivo.mk

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/rodivo_stdcell.lef
export LIB_FILES = $(RODIVO_TYP_LIB)
export GDS_FILES = $(PLATFORM_DIR)/gds/rodivo_stdcell.gds

# the block is its structural netlist as written: no synthesis, and keep_netlist.tcl turns the
# resizer, port buffering and the clock tree into notes before each stage that would run them
export DONT_USE_CELLS =
export MIN_BUF_CELL_AND_PORTS = rodivo_inv_1 A Y
export ABC_DRIVER_CELL = rodivo_inv_1
export ABC_LOAD_IN_FF = 2.0
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export GPL_TIMING_DRIVEN = 0
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_GLOBAL_PLACE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl

export MATCH_CELL_FOOTPRINT = 1

# floorplan on the library's own site and tracks
export PLACE_SITE = rodivo_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# fill cells alone: the kit's decap cells are not the library's and break M1.b
export FILL_CELLS = $(RODIVO_FILL_CELLS)

export PLACE_DENSITY ?= 0.65

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
