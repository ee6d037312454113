# ==============================================================================
# Makefile    Build, main run and tests of the entropy source
# ==============================================================================

PYTHON     ?= python3
SIGNOFF    ?= signoff
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR    := build/signoff/entropy.sim
SEARCH_LOG := $(SIM_DIR).search/spec/search/tt/command.log
SEARCH_FIGURES := converged_code search_cycles residual_codes swept_peak_code stream_faults \
                  raw_rate_mbps bit_setup_ns model_code_delta model_peak_delta_codes \
                  model_law_error_steps model_worst_residual_codes model_min_entropy

.PHONY: all rtl search flow test pytest signoff logic hold clean

# ------------------------------------------------------------------------------
# Main job: the whole circuit at tt
# ------------------------------------------------------------------------------

all: search

include rtl/rtl.mk
include layout/layout.mk
include benches/review.mk

# The verdict is the exit status of signoff sim. The bench's own "search:"
# lines in its log tell a failed bench, one whose circuit did not converge or
# stream, from a row that missed its limit.
search: rtl layout
	@rm -f $(SEARCH_LOG); status=0; \
	$(SIGNOFF) sim signoff/entropy.toml search --corner tt || status=$$?; \
	echo "== search bench at tt"; \
	grep -e '^raw bits after the search:' $(foreach figure,$(SEARCH_FIGURES),-e '^$(figure) = ') \
	    $(SEARCH_LOG) || true; \
	if [ $$status -ne 0 ] && grep -q '^search: ' $(SEARCH_LOG) 2>/dev/null; then \
	    grep '^search: ' $(SEARCH_LOG); \
	    echo "== search bench failed"; \
	elif [ $$status -ne 0 ]; then \
	    echo "== search bench ran, and signoff sim failed a row or a run"; \
	else \
	    echo "== search bench ran, and signoff sim passed every row"; \
	fi; \
	exit $$status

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
