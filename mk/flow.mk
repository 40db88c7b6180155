# SEQUENCER FLOW
FLOW_OUTER_GOAL := $(.DEFAULT_GOAL)

.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# Included ahead of the top Makefile's own rules, this fragment must not take
# over its default goal.
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(FLOW_OUTER_GOAL)
endif
