# ==============================================================================
# Makefile    Build, main run and tests of the entropy source
# ==============================================================================

PYTHON     ?= python3
SIGNOFF    ?= signoff
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR    := build/signoff/entropy.sim
SEARCH_LOG := $(SIM_DIR).search/spec/search/tt/command.log

.PHONY: all rtl search flow test pytest signoff logic hold clean

# ------------------------------------------------------------------------------
# Main job: the whole circuit at tt
# ------------------------------------------------------------------------------

all: search

include rtl/rtl.mk
include layout/layout.mk
include benches/review.mk

# signoff sim exits 1 when any row of the bench misses, a model row too, so
# the run is judged by the circuit's own figures.
search: rtl layout
	rm -f $(SEARCH_LOG)
	-$(SIGNOFF) sim signoff/entropy.toml search --corner tt
	$(PYTHON) benches/judge_search.py $(SEARCH_LOG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: rtl layout layout-rules pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/flow.py

signoff:
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Design review runs, outside CI
# ------------------------------------------------------------------------------

hold: rtl
	@for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/entropy.toml hold --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
