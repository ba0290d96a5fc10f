SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function drift line psrr ratio noise startup_supply startup_enable \
           startup_zero_state loops iq powerdown

.PHONY: all characterise plots test drift-mismatch

all: characterise plots

# TYPICAL CHARACTERISATION
characterise:
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/kedbiasref.toml $$bench --corner typ || exit 1; \
	done

plots:
	$(PYTHON) -m kedbiasref.plots build/signoff doc/plots

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# RECORDED RUNS
# Drift over 50 fixed-seed mismatch samples at typical, both ranges.
drift-mismatch:
	mkdir -p doc/records
	$(SIGNOFF) sim signoff/kedbiasref.toml drift --corner typ --samples 50 \
	  --out build/drift_mismatch | tee build/drift_mismatch.log
	{ echo "# make drift-mismatch: schematic, typical corner, 3.3 V, seeds 1 to 50"; \
	  echo "# each range is its own instance of the IP, so the two columns are separate draws"; \
	  grep -h "mismatch:" build/drift_mismatch.log; \
	  for run in build/drift_mismatch/spec/drift/typ_sample_*; do \
	    echo "$${run##*_} $$(grep -h "_pct = " $$run/post.log | tr '\n' ' ')"; \
	  done | sort -n; } > doc/records/drift_mismatch_typ.txt
