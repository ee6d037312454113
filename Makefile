# ==============================================================================
# Makefile    Build, main run and tests of the entropy source
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/entropy.sim

.PHONY: all rtl search test pytest signoff hold crossings clean

# ------------------------------------------------------------------------------
# Main job: the whole circuit at tt
# ------------------------------------------------------------------------------

all: search

include rtl/rtl.mk

search: rtl
	$(SIGNOFF) sim signoff/entropy.toml search --corner tt
	@grep -h -E "^(converged_code|swept_peak_code|residual_codes|stream_faults|raw_rate_mbps) =|^raw bits" \
	    $(SIM_DIR).search/spec/search/tt/command.log

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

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
