# bilt line-driver slices for IHP SG13G2
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF ?= signoff

.PHONY: all cells views extract study test check clean

all: cells views extract study

cells:
	$(PYTHON) -m bilt.build --out build

# the committed views of the product cells, copied from the build
views: cells
	$(PYTHON) -m bilt.template_doc > doc/template.rst
	mkdir -p views/cdl views/lef views/verilog
	for cell in bilt_taper3 bilt_taper4 bilt_taper4_stack; do \
	  cp build/views/cdl/$$cell.cdl views/cdl/; \
	  cp build/views/lef/$$cell.lef views/lef/; \
	  cp build/views/verilog/$$cell.v views/verilog/; \
	done

extract: cells
	$(SIGNOFF) extract signoff/sweep.toml
	$(SIGNOFF) extract signoff/slices.toml

study:
	$(PYTHON) -m bilt.study.unit --check

test:
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run signoff/slices.toml

clean:
	rm -rf build
