# ==============================================================================
# review.mk    Review runs outside CI
# ==============================================================================

CROSSINGS        := ss_hot_low ff_hot_low ff_cold_high sf_typ fs_typ
CROSSING_BENCHES := trim bias startup latch strongarm

# Seeds of the 30-seed mismatch-offsets run at tt, the three largest offsets of
# each sign, in the order of benches/mismatch.py spread_order.
SEARCH_SEEDS     ?= 26,27,1,23,14,20

.PHONY: mismatch-groups mismatch-offsets search-mismatch crossings power-split trim-settle

mismatch-groups:
	$(PYTHON) benches/mismatch.py groups --seeds 30

mismatch-offsets:
	$(PYTHON) benches/mismatch.py offsets --seeds 30 --count 6

search-mismatch: rtl
	$(PYTHON) benches/mismatch.py search --seeds $(SEARCH_SEEDS)

# One target a crossing, so that make -j runs them side by side.
crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: rtl layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 --out build/crossings/$*

# Core supply power by block at tt on the toggling stream of the power bench,
# one supply pin a block (benches/power_split.sp). Its table is in the design
# notes.
power-split: layout
	$(SIGNOFF) sim benches/power_split.toml power_split --corner tt --out build/power_split

# D at every rise after three trim code steps at tt, outside CI
# (benches/trim_settle.sp); the design notes quote it for the trim bench.
trim-settle: layout
	$(SIGNOFF) sim benches/trim_settle.toml trim_settle --corner tt --out build/trim_settle
