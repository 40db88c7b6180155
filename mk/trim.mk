# TRIM SEED CHECK
TRIM_OUTER_GOAL := $(.DEFAULT_GOAL)

TRIM_SEED_RUN := build/trim_seed_check

# Two samples, since signoff sim takes no fewer with mismatch. Each prints code 64,
# code 48 at 70 C, then code 64 again, and fails if the two code-64 offsets differ by
# more than 1 nA.
.PHONY: trim-seed-check
trim-seed-check: rtl layout
	$(SIGNOFF) sim $(CONFIG) trim_seed --corner tt_1v80_27c --samples 2 -j 2 --out $(TRIM_SEED_RUN)
	@for log in $(TRIM_SEED_RUN)/spec/trim_seed/*/command.log; do \
	  echo "$$(basename $$(dirname $$log)):"; sed 's/^/  /' $$log; \
	done

.DEFAULT_GOAL := $(TRIM_OUTER_GOAL)
