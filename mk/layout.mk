# LAYOUT
LAYOUT_OUTER_GOAL := $(.DEFAULT_GOAL)
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
PYTHON_EXE ?= python3

LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Each block is drawn by layout/BLOCK.tcl, on layout/draw.tcl's procedures, in
# a Magic run of its own (one gds write each; see run_layout). Adding a block
# is adding its name here.
LAYOUT_BLOCKS := biquad bias slicer trim_dac

.PHONY: layout layout-picture
layout: $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds) $(LAYOUT_BUILD)/iccii.gds

$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/draw.tcl mk/layout.mk
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null > $(LAYOUT_BUILD)/$*.log 2>&1 \
	  || { tail -n 20 $(LAYOUT_BUILD)/$*.log; exit 1; }
	@grep '^$* ' $(LAYOUT_BUILD)/$*.log

# The conveyor, drawn inside the biquad, gets its GDS cut from the biquad's
$(LAYOUT_BUILD)/iccii.gds: $(LAYOUT_BUILD)/biquad.gds layout/cell_gds.py
	$(PYTHON_EXE) layout/cell_gds.py $< iccii $@

# The pictures are committed: remake them whenever the drawing changes
layout-picture: $(LAYOUT_BLOCKS:%=doc/%_layout.png)

doc/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@ --cell $*

# Included ahead of the top Makefile's own rules, this fragment must not take
# over its default goal.
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(LAYOUT_OUTER_GOAL)
endif
