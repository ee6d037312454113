# ==============================================================================
# review.mk    Review runs outside CI
# ==============================================================================

CROSSINGS        := ss_hot_low ff_hot_low ff_cold_high sf_typ fs_typ
CROSSING_BENCHES := trim bias startup latch strongarm

# Seeds of the 30-seed mismatch-groups run at tt, the three largest offsets of
# each sign, in the order of benches/mismatch.py spread_order.
SEARCH_SEEDS     ?= 17,19,3,2,4,24

.PHONY: mismatch-groups search-mismatch crossings

mismatch-groups:
	$(PYTHON) benches/mismatch.py groups --seeds 30

search-mismatch: rtl
	$(PYTHON) benches/mismatch.py search --seeds $(SEARCH_SEEDS)

crossings: rtl layout
	@for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	        --out build/crossings/$$corner || status=1; \
	done; exit $${status:-0}
