# CROSSINGS
CROSSINGS_OUTER_GOAL := $(.DEFAULT_GOAL)

# The configuration lives outside signoff/, where CI runs every configuration.
CROSSINGS_CONFIG := crossings/hurdl_crossings.toml
CROSSINGS_CORNERS := ss_rclow_1v71_0c ff_rchigh_1v89_70c ff_rclow_1v71_70c ss_rchigh_1v71_70c
CROSSINGS_BENCHES := startup iccii_dc biquad_ac slicer_dc sequencer_tran pattern trim_dac

# Every run goes ahead so that one report covers all the crossings, and the
# target then fails if any bench could not run or missed a row. Every analog block
# is extracted, but for the benches that schematic_flag names.
.PHONY: crossings
crossings: rtl layout
	@failed=""; \
	for corner in $(CROSSINGS_CORNERS); do \
	  for bench in $(CROSSINGS_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $(schematic_flag) || failed="$$failed $$bench@$$corner"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings FAILED:$$failed" >&2; exit 1; fi; \
	echo "crossings: every bench ran and met its rows at every crossing"

# TIAN'S DOUBLE INJECTION
TIAN_CONFIG := crossings/hurdl_tian.toml
TIAN_PROBE := build/tian/probe.spice

.PHONY: tian
tian: $(TIAN_PROBE)
	$(SIGNOFF) sim $(TIAN_CONFIG) tian --corner ff_1v89_70c --schematic

$(TIAN_PROBE): benches/probe_conveyor.py cells/iccii.spice cells/biquad.spice
	$(PYTHON) benches/probe_conveyor.py cells/iccii.spice cells/biquad.spice $@

# Included ahead of the top Makefile's own rules, this fragment must not take
# over its default goal.
.DEFAULT_GOAL := $(CROSSINGS_OUTER_GOAL)
