# BIQUAD LAYOUT
LAYOUT_OUTER_GOAL := $(.DEFAULT_GOAL)
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
PYTHON_EXE ?= python3

LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture
layout: $(LAYOUT_BUILD)/biquad.gds $(LAYOUT_BUILD)/iccii.gds

$(LAYOUT_BUILD)/biquad.gds: layout/biquad.tcl mk/layout.mk
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/biquad.tcl </dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
	  || { tail -n 20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep '^biquad ' $(LAYOUT_BUILD)/magic.log

$(LAYOUT_BUILD)/iccii.gds: $(LAYOUT_BUILD)/biquad.gds layout/cell_gds.py
	$(PYTHON_EXE) layout/cell_gds.py $< iccii $@

# The picture is committed: remake it whenever the drawing changes
layout-picture: $(LAYOUT_BUILD)/biquad.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/biquad_layout.png

# Included ahead of the top Makefile's own rules, this fragment must not take
# over its default goal.
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(LAYOUT_OUTER_GOAL)
endif
