# gusset-bits: `make lib` builds every cell and its views, `make test` runs the tests and sign-off.
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# Run the package from this tree, not from the installed entry point, so that a fault patch
# applied to a copy of the project takes effect there.
GUSSET := $(PYTHON) -m gusset_bits
CELLS := pufcell pufsa refgen tap2h trng
BUILT := gsb_pufcell_1 gsb_pufsa_1 gsb_refgen_1 gsb_tap2h gsb_trng_1

# What the layouts and the extracted netlists are made from
SOURCES := $(wildcard gusset_bits/*.py cells/*/layout.py cells/*/*.cdl) rules/sg13g2.csv \
	signoff/gusset.toml

.PHONY: cells lib rules test symmetry views block clean

$(VENV)/installed: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Layouts, LEF and the extracted netlists
cells: build/cells.done
build/cells.done: $(VENV)/installed $(SOURCES)
	for cell in $(CELLS); do $(GUSSET) build --cell $$cell; done
	signoff extract signoff/gusset.toml $(BUILT)
	touch $@

# Liberty at every corner and the specify includes, from the extracted netlists
lib: build/lib.done
build/lib.done: build/cells.done signoff/gusset.limits.toml
	$(GUSSET) characterise
	$(GUSSET) views
	touch $@

# The readout block: OpenROAD-flow-scripts from the RTL to the routed odb, GDS and netlist in
# build/block/, then its timing with the sense latches' real delays and the Verilog bench on the
# routed netlist
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RUN := build/block/flow
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/gsb_pufblock/base
BLOCK_SOURCES := $(wildcard block/*.mk block/*.tcl block/*.sdc block/rtl/*.v block/powerup.vh \
	block/bench/* cells/*/*.v)
block: build/block.done
build/block.done: build/lib.done $(BLOCK_SOURCES) lef/gsb_site.lef
	rm -rf $(BLOCK_RUN) build/block/bench
	mkdir -p $(BLOCK_RUN)
	TMPDIR=/tmp PROJECT_ROOT=$(CURDIR) $(MAKE) --no-print-directory -C $(BLOCK_RUN) \
	  -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(CURDIR)/$(BLOCK_RUN) NUM_CORES=$$(nproc) > build/block/flow.log 2>&1 \
	  || { tail -n 40 build/block/flow.log; exit 1; }
	for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do \
	  cp $(BLOCK_RESULTS)/$$file build/block/; done
	FLOW_HOME=$(FLOW_HOME) openroad -exit -no_init block/timing.tcl | tee build/block/timing.txt
	FLOW_HOME=$(FLOW_HOME) openroad -exit -no_init block/cdl.tcl > build/block/cdl.log 2>&1 \
	  || { cat build/block/cdl.log; exit 1; }
	$(MAKE) --no-print-directory -f block/bench/Makefile netlist NETLIST=$(CURDIR)/build/block/6_final.v \
	  PYTHON=$(CURDIR)/$(PYTHON)
	touch $@

symmetry: cells
	$(GUSSET) symmetry

# Every row of the rule table against the kit's DRC deck
rules: $(VENV)/installed
	mkdir -p build
	$(GUSSET) rules check | tee build/rules.txt

test: lib rules block
	$(PYTHON) -m pytest -q
	signoff run signoff/gusset.toml | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Copy the rebuilt LEF, Liberty and specify includes over the committed ones, after a change.
views: lib
	for cell in $(BUILT); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for include in build/verilog/*_specify.vh; do \
	  cell=$$(basename $$include _specify.vh); cp $$include cells/$$cell/; done
	mkdir -p lib
	cp build/lib/*.lib lib/

clean:
	rm -rf build
