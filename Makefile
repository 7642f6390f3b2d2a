# bilt line-driver slices for IHP SG13G2
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
SIGNOFF ?= signoff

.PHONY: all venv cells views extract study compare-pulldowns test check clean

all: cells views extract study

# the project's own environment, made again when pyproject.toml changes
$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable ".[test]"
	touch $@

venv: $(INSTALLED)

cells: $(INSTALLED)
	$(PYTHON) -m bilt.build --out build

# the committed views of the product cells, copied from the build
views: cells
	$(PYTHON) -m bilt.template_doc build --before doc/template_widths_1c2553b.txt > doc/template.rst
	mkdir -p views/cdl views/lef views/verilog
	for cell in $$($(PYTHON) -m bilt.cells product); do \
	  cp build/views/cdl/$$cell.cdl views/cdl/; \
	  cp build/views/lef/$$cell.lef views/lef/; \
	  cp build/views/verilog/$$cell.v views/verilog/; \
	done

extract: cells
	$(SIGNOFF) extract signoff/sweep.toml
	$(SIGNOFF) extract signoff/slices.toml

# one run name for every datasheet, taken before the first one is written
study: extract
	$(PYTHON) -m bilt.study.unit --check
	run=$$($(PYTHON) -m bilt.study.runs) && \
	$(PYTHON) -m bilt.study.bias_reference --run $$run && \
	$(PYTHON) -m bilt.study.taper --run $$run && \
	$(PYTHON) -m bilt.study.cml_buffer --run $$run

# the schematic comparison of the buffer's pull-down variants, which neither all nor study runs
compare-pulldowns: $(INSTALLED)
	run=$$($(PYTHON) -m bilt.study.runs) && \
	$(PYTHON) -m bilt.study.cml_pulldowns --run $$run

test: cells
	$(PYTHON) -m pytest -q tests

check: test cells
	$(SIGNOFF) run signoff/slices.toml

clean:
	rm -rf build
