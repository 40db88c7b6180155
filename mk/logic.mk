# SEQUENCER AS KIT CELLS
LOGIC_OUTER_GOAL := $(.DEFAULT_GOAL)
PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

LOGIC_BUILD := build/logic
LOGIC_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_KIT_SPICE := $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice
LOGIC_KIT_BLACKBOXES := $(LOGIC_KIT)/verilog/sky130_fd_sc_hd__blackbox_pp.v
LOGIC_LIBERTY := $(LOGIC_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: sequencer-cells
sequencer-cells: $(LOGIC_BUILD)/sequencer.spice

$(LOGIC_BUILD)/kit_blackboxes.v: rtl/kit_blackboxes.py $(LOGIC_KIT_SPICE) $(LOGIC_KIT_BLACKBOXES)
	@mkdir -p $(@D)
	$(PYTHON) $< $(LOGIC_KIT_SPICE) $(LOGIC_KIT_BLACKBOXES) $@

# The netlist is written last, so a failed run leaves no new file behind.
$(LOGIC_BUILD)/sequencer.spice: rtl/sequencer_cells.tcl rtl/sequencer.sv $(LOGIC_BUILD)/kit_blackboxes.v $(LOGIC_LIBERTY) mk/logic.mk
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -c $< \
	  || { tail -n 20 $(LOGIC_BUILD)/yosys.log; exit 1; }
	@grep -E '^ +[0-9]+ +(cells|  sky130_fd_sc_hd__)' $(LOGIC_BUILD)/cells.txt

# Included ahead of the top Makefile's own rules, this fragment must not take
# over its default goal.
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(LOGIC_OUTER_GOAL)
endif
