# LONG RECORDS
RECORDS_OUTER_GOAL := $(.DEFAULT_GOAL)

RECORDS := build/records
RECORDS_CORNERS := tt_1v80_27c ss_1v71_0c ff_1v89_70c

# The offset row's mean - 3 sigma, mean and mean + 3 sigma (signoff run, 30 samples,
# extracted biquad) set the slicer's offsets for the bit error records.
RECORD_OFFSETS ?= -0.170e-6,0.0265e-6,0.223e-6

# Bit error rate against peak input, 10^5 seeded bits a point at each corner, through
# the model built at that corner, with the slicer's hysteresis from its own bench
.PHONY: records ber offset-spread
records: ber offset-spread

ber: rtl layout
	@for corner in $(RECORDS_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(RECORDS)/model_$$corner > /dev/null || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) slicer_dc --corner $$corner --out $(RECORDS)/slicer_$$corner > /dev/null || exit 1; \
	  echo "$$corner:"; \
	  $(PYTHON) -m model.records ber --corner-run $(RECORDS)/model_$$corner/spec/model/$$corner \
	    --slicer-run $(RECORDS)/slicer_$$corner/spec/slicer_dc/$$corner \
	    --offsets=$(RECORD_OFFSETS) --output $(RECORDS)/ber_$$corner.csv || exit 1; \
	done

# The channel's offset from 200 conveyor and slicer samples through the model, beside
# the whole chain's 30, all at tt
offset-spread: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt_1v80_27c --out $(RECORDS)/model_tt_1v80_27c > /dev/null
	$(SIGNOFF) sim $(CONFIG) iccii_dc --schematic --samples 200 --corner tt_1v80_27c --out $(RECORDS)/iccii_dc > /dev/null
	$(SIGNOFF) sim $(CONFIG) slicer_dc --samples 200 --corner tt_1v80_27c --out $(RECORDS)/slicer_dc > /dev/null
	$(SIGNOFF) sim $(CONFIG) offset --samples 30 --corner tt_1v80_27c --out $(RECORDS)/offset > /dev/null
	$(PYTHON) -m model.records offset --corner-run $(RECORDS)/model_tt_1v80_27c/spec/model/tt_1v80_27c \
	  --conveyor $(RECORDS)/iccii_dc/spec/iccii_dc --slicer $(RECORDS)/slicer_dc/spec/slicer_dc \
	  --transistors $(RECORDS)/offset/spec/offset --output $(RECORDS)/offset_spread.json

ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(RECORDS_OUTER_GOAL)
endif
