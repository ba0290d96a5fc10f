PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function drift line psrr ratio noise startup_supply startup_enable \
           startup_zero_state loops iq powerdown

.PHONY: all characterise plots test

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
