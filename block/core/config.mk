# rodivo_core: OpenROAD-flow-scripts configuration, on the rodivo overlay of ihp-sg13g2
# (PLATFORM_DIR is given by the Makefile: build/platform/ihp-sg13g2-rodivo)

export DESIGN_NAME = rodivo_core
export DESIGN_NICKNAME = rodivo_core
export PLATFORM = ihp-sg13g2

export BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# a netlist of the library's cells, the structural core with the counters mapped by map.tcl
# (RODIVO_NETLIST, given by the Makefile): synthesis only reads it
export SYNTH_NETLIST_FILES = $(RODIVO_NETLIST)
export VERILOG_FILES = $(RODIVO_NETLIST)
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# die and core on the template's grid: x in 0.48 um sites, y in 5.04 um rows
export DIE_AREA = 0 0 62.40 60.48
export CORE_AREA = 4.80 5.04 57.60 55.44

export PLACE_DENSITY = 0.40
export OR_SEED = 1

# the 7/8 core as one fixed, abutted group before global placement
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(BLOCK_DIR)place_core.tcl
