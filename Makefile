PYTHON_SYSTEM ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := rodivo_inv_1 rodivo_tap_1 rodivo_fill_1 rodivo_tspc_dff_1 rodivo_tspc_div23_1

# a recipe line that prints its own wall time
timed = @begin=$$(date +%s); $(2) && echo "step $(1): $$(($$(date +%s) - begin)) s"

.PHONY: all cells views extracted signoff test unit pending doc div23-fmax clean

all: signoff

$(VENV)/stamp: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

cells: $(VENV)/stamp
	$(call timed,cells,$(PYTHON) -m rodivo.build $(CELLS))

# the committed LEF views, which signoff compares with the ones just built
views: cells
	cp build/lef/*.lef lef/

signoff: cells
	$(call timed,signoff,signoff run signoff/rodivo.toml)

extracted: cells
	$(call timed,extracted,signoff extract signoff/rodivo.toml rodivo_tspc_div23_1)

unit: extracted
	$(call timed,unit,$(PYTHON) -m pytest -q tests)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: cells unit signoff

doc: cells
	klayout -zz -r rodivo/picture.py -rd gds=build/gds/rodivo_inv_1.gds -rd cell=rodivo_inv_1 -rd out=doc/template_inv.png

# highest frequency of the extracted divider, outside CI
DIV23_SS := 3.84e9 3.86e9 3.88e9 3.89e9 3.90e9
DIV23_TT := 6.0e9 6.1e9 6.2e9
div23-fmax: cells
	for f in $(DIV23_SS); do signoff sim signoff/rodivo.toml div23 --corner ss --at fin=$$f | grep '^div23'; done
	for f in $(DIV23_TT); do signoff sim signoff/rodivo.toml div23 --corner tt --at fin=$$f | grep '^div23'; done

clean:
	rm -rf build
