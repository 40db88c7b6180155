# OFFSET SPLIT
OFFSET_OUTER_GOAL := $(.DEFAULT_GOAL)

SPLIT_CONFIG := crossings/hurdl_split.toml
# The decks include their derived netlists from this folder by name.
SPLIT := build/offset_split
SPLIT_RUN = $(SPLIT)/$(1)/spec/$(2)/tt_1v80_27c

# Conveyor 2's X offset divided between the input pairs, their tails and the load
# mirror on the schematic at tt: each device's slope from a derived copy, times its
# own spread from lone copies at two seeds, beside iccii_dc's 30 samples.
.PHONY: offset-split
offset-split:
	$(PYTHON) benches/offset_split.py derive cells/iccii.spice $(SPLIT)
	$(SIGNOFF) sim $(SPLIT_CONFIG) offset_sensitivity --corner tt_1v80_27c --out $(SPLIT)/sensitivity > /dev/null
	$(PYTHON) benches/offset_split.py lone cells/iccii.spice $(call SPLIT_RUN,sensitivity,offset_sensitivity)/sensitivity.raw $(SPLIT)
	$(SIGNOFF) sim $(SPLIT_CONFIG) offset_lone --corner tt_1v80_27c --samples 2 -j 2 --out $(SPLIT)/lone > /dev/null
	$(SIGNOFF) sim $(CONFIG) iccii_dc --schematic --samples 30 --corner tt_1v80_27c -j 2 --out $(SPLIT)/iccii_dc > /dev/null
	$(PYTHON) benches/offset_split.py report cells/iccii.spice $(call SPLIT_RUN,sensitivity,offset_sensitivity)/sensitivity.raw \
	  $(SPLIT)/iccii_dc/spec/iccii_dc $(call SPLIT_RUN,lone,offset_lone)_sample_1/lone.raw \
	  $(call SPLIT_RUN,lone,offset_lone)_sample_2/lone.raw | tee $(SPLIT)/report.txt

ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(OFFSET_OUTER_GOAL)
endif
