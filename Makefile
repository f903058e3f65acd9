PYTHON_SYSTEM ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := rodivo_inv_1 rodivo_inv_4 rodivo_inv_8 rodivo_buf_4 rodivo_nandor_1 rodivo_nand2_1 rodivo_nor2_1 rodivo_xnor2_1 rodivo_tiehi rodivo_tielo rodivo_tap_1 rodivo_fill_1 rodivo_fill_2 rodivo_tspc_dff_1 rodivo_tspc_dff_2 rodivo_tspc_div23_1 rodivo_tspc_div23_4 rodivo_tspc_div34_4 rodivo_inv_16

# a recipe line that prints its own wall time
timed = @begin=$$(date +%s); $(2) && echo "step $(1): $$(($$(date +%s) - begin)) s"

.PHONY: all cells extracted lib verilog access views block icarus signoff test unit pending doc div23-fmax div23_4-fmax div34-fmax div23_4-buffer-fmax core-sim count-sim clean

all: signoff

$(VENV)/stamp: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

cells: $(VENV)/stamp
	$(call timed,cells,$(PYTHON) -m rodivo.build $(CELLS))

extracted: cells
	$(call timed,extracted,signoff extract signoff/rodivo.toml $(CELLS))

# Liberty views at every corner, from ngspice on the extracted netlists
lib: extracted
	$(call timed,lib,$(PYTHON) -m rodivo.characterize)

# specify blocks of the Verilog models, from the typical Liberty just written
verilog: lib
	$(PYTHON) -m rodivo.characterize.specify $(CELLS)

# the pin access report of the LEF views just built
access: cells
	$(PYTHON) -m rodivo.access --lef build/lef --site build/lef/rodivo_site.lef --out build/access/pin_access.rst $(CELLS)

# the committed views, which signoff compares with the ones just built
views: cells lib verilog access
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/access/pin_access.rst doc/

# the core block: the kit's flow platform with the library's cells (build/platform), the counters
# mapped by Yosys into the structural netlist, then
# OpenROAD-flow-scripts from that netlist to a routed database, a merged GDS and an
# abstract LEF, and the block's schematic converted from the post-route Verilog netlist
PLATFORM_DIR := $(CURDIR)/build/platform/ihp-sg13g2-rodivo
FLOW_WORK := $(CURDIR)/build/block/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/rodivo_core/base
MAPPED := $(CURDIR)/build/block/rodivo_core_mapped.v
FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/core/config.mk \
	PLATFORM_DIR=$(PLATFORM_DIR) WORK_HOME=$(FLOW_WORK) NUM_CORES=$$(nproc) RODIVO_NETLIST=$(MAPPED)
block: cells
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder"; exit 1; }
	$(PYTHON) -m rodivo.overlay --lef build/lef --site build/lef/rodivo_site.lef --out $(PLATFORM_DIR) $(CELLS)
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	RODIVO_LIB=lib/rodivo_typ_1p20V_25C.lib RODIVO_NETLIST=$(MAPPED) yosys -q -c block/core/map.tcl
	$(call timed,block flow,$(FLOW) generate_abstract > $(FLOW_WORK)/flow.txt 2>&1 \
		|| { tail -40 $(FLOW_WORK)/flow.txt; exit 1; })
	for f in odb gds v def; do cp $(FLOW_RESULTS)/6_final.$$f build/block/rodivo_core.$$f; done
	cp $(FLOW_RESULTS)/rodivo_core.lef build/block/rodivo_core.lef
	$(PYTHON) -m rodivo.netlist build/block/rodivo_core.v --cells $(CELLS) --out build/block/rodivo_core.spice
	for corner in "tt rodivo_typ_1p20V_25C" "ss rodivo_slow_1p08V_125C" "ff rodivo_fast_1p32V_m40C"; do set -- $$corner; \
		FLOW_RESULTS=$(FLOW_RESULTS) CORNER=$$1 CORNER_LIB=lib/$$2.lib \
		openroad -exit -no_splash block/core/corner_slack.tcl | grep "^block timing" || exit 1; done

# the prescaler's ratio for every code in Icarus, on the post-route netlist, from deposited states
icarus: block
	$(call timed,icarus,$(PYTHON) -m rodivo.icarus build/block/rodivo_core.v --models verilog --work build/icarus)

# the count benches run inside signoff, so their share is summed from the run folders it leaves
signoff: cells lib verilog block access
	$(call timed,signoff,signoff run signoff/rodivo.toml)
	@find build/signoff/rodivo/spec -path '*/count*' -name command.log | while read log; do \
		echo $$(($$(stat -c %Y $$log) - $$(stat -c %Y $$log.cmd))); done \
		| awk '{sum += $$1; runs++} END {print "step count benches: " runs " runs, " sum " s of ngspice"; exit runs == 0}'

unit: extracted block
	$(call timed,unit,$(PYTHON) -m pytest -q tests)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: cells lib verilog block icarus unit signoff

doc: cells block
	klayout -zz -r rodivo/picture.py -rd gds=build/gds/rodivo_inv_1.gds -rd cell=rodivo_inv_1 -rd out=doc/template_inv.png
	klayout -zz -r rodivo/picture.py -rd gds=build/block/rodivo_core.gds -rd cell=rodivo_core -rd out=doc/core_block.png \
		-rd width=1000 -rd height=1000

# highest frequency of the extracted divider, outside CI
DIV23_SS := 3.850e9 3.855e9 3.860e9 3.865e9 3.870e9 3.875e9 3.880e9 3.885e9 3.890e9 3.895e9 3.900e9
DIV23_TT := 6.000e9 6.025e9 6.050e9 6.075e9 6.100e9 6.125e9 6.150e9 6.175e9 6.200e9
div23-fmax: cells
	for f in $(DIV23_SS); do signoff sim signoff/rodivo.toml div23 --corner ss --at fin=$$f --out build/signoff/div23-fmax -j 1 | grep '^div23' || exit 1; done
	for f in $(DIV23_TT); do signoff sim signoff/rodivo.toml div23 --corner tt --at fin=$$f --out build/signoff/div23-fmax -j 1 | grep '^div23' || exit 1; done

# the same for the divider with CKO, whose taper loads its QD flip-flop
DIV23_4_SS := 3.550e9 3.575e9 3.600e9 3.625e9 3.650e9 3.675e9 3.700e9
div23_4-fmax: cells
	for f in $(DIV23_4_SS); do signoff sim signoff/rodivo.toml div23_4 --corner ss --at fin=$$f --out build/signoff/div23_4-fmax -j 1 | grep '^div23_4' || exit 1; done

# stage 1 clocked through the core's input buffer with CKO driving stage 2, and rodivo_tspc_div23_4 on the
# same buffer and load, at ss in 25 MHz steps; the highest clean step is the last one below which every
# step counts right, on Q and on CKO
FMAX_SS := $(shell seq -f '%.3fe9' -s, 3 0.025 3.7)
highest_clean = grep '^$(1) ' | sort -t= -k2 -g | awk '{print} / miscount=0,/ && !/cko_miscount=[1-9]/ && !missed \
	{split($$3, at, "[=:]"); clean = at[2] / 1e9 " GHz"; next} {missed = 1} \
	END {print "$(1): highest clean step at ss " (clean ? clean : "none"); exit NR == 0}'
div34-fmax: cells
	signoff sim signoff/rodivo.toml div34 --corner ss --at fin=$(FMAX_SS) --out build/signoff/div34-fmax -j 2 | $(call highest_clean,div34)
div23_4-buffer-fmax: cells
	signoff sim signoff/rodivo.toml div23_4_buffer --corner ss --at fin=$(FMAX_SS) --out build/signoff/div23_4-buffer-fmax -j 2 \
		| $(call highest_clean,div23_4_buffer)

# the core bench on the routed block, outside CI
core-sim: block
	for corner in tt ss ff; do signoff sim signoff/rodivo.toml core --corner $$corner --at fin=2.95e9,3.2e9,3.52e9 \
		--out build/signoff/core-sim-$$corner -j $$(nproc) | grep '^core' || exit 1; done

# the count bench at every row's code and frequency, outside CI
count-sim: block
	for corner in tt ss ff; do signoff sim signoff/rodivo.toml count --corner $$corner \
		--out build/signoff/count-sim-$$corner -j $$(nproc) | grep '^count' || exit 1; done

clean:
	rm -rf build
