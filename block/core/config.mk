# rodivo_core: OpenROAD-flow-scripts configuration, on the rodivo overlay of ihp-sg13g2
# (PLATFORM_DIR is given by the Makefile: build/platform/ihp-sg13g2-rodivo)

export DESIGN_NAME = rodivo_core
export DESIGN_NICKNAME = rodivo_core
export PLATFORM = ihp-sg13g2

export BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# a structural netlist of the library's cells: synthesis only reads it
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)rodivo_core.v
export VERILOG_FILES = $(BLOCK_DIR)rodivo_core.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# die and core on the template's grid: x in 0.48 um sites, y in 5.04 um rows
export DIE_AREA = 0 0 43.20 45.36
export CORE_AREA = 4.80 5.04 38.40 40.32

export PLACE_DENSITY = 0.40
export OR_SEED = 1

# the 7/8 core as one fixed, abutted group before global placement
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(BLOCK_DIR)place_core.tcl
