SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/hurdl.toml
# Every configuration in signoff/; the locked limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
CORNERS := tt_1v80_27c ss_1v71_0c ff_1v89_70c

# The flag for a bench named in a recipe's shell variable bench: the conveyor's DC
# bench probes its transistors by instance name, so it runs on the schematic.
schematic_flag = $$([ $$bench = iccii_dc ] && echo --schematic)

include mk/rtl.mk
include mk/layout.mk
include mk/logic.mk
include mk/crossings.mk
include mk/flow.mk
include mk/records.mk
include mk/trim.mk
include mk/offset.mk

.PHONY: all setup chain test unit blocks logic sequencer-cells signoff plots trim-plots pending clean crossings tian layout

all: rtl

# MAIN JOB
chain: rtl sequencer-cells
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt_1v80_27c
	$(SIGNOFF) sim $(CONFIG) biquad_ac --corner tt_1v80_27c
	$(SIGNOFF) sim $(CONFIG) supply --corner tt_1v80_27c

# TESTS
test: rtl layout sequencer-cells unit blocks signoff pending

setup:
	@$(PYTHON) -c "import pytest, numpy, scipy" 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy scipy

unit: setup
	$(PYTHON) -m pytest -q tests

# Block benches that no row reads, run at every corner
blocks: rtl layout
	@for bench in iccii_dc slicer_dc sequencer_tran; do \
	  for corner in $(CORNERS); do \
	    out=$$($(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner $(schematic_flag) 2>&1) || { echo "$$out"; exit 1; }; \
	    echo "$$out" | head -n 1; \
	  done; \
	done

# Sequencer bench in Icarus, outside signoff
logic:
	$(PYTHON) benches/logic.py

# Every configuration in signoff/, each run whole
signoff: rtl layout sequencer-cells
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# The datasheet's plots, from the runs of make test and make records
plots:
	$(PYTHON) doc/plots.py

# The trim section's plots alone, from the runs of make test
trim-plots:
	$(PYTHON) doc/plots.py trim_offset trim_dnl trim_drift

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

cells/biquad.spice: cells/gen_biquad.py
	$(PYTHON) $<

clean:
	rm -rf build
