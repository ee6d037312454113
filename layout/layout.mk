# ==============================================================================
# layout.mk    Drawn blocks, their own rule checks and the plot
# ==============================================================================

PYTHON_EXE  ?= python3
LAYOUT_GDS  := build/gds/nand_latch.gds build/gds/delay_pair.gds

.PHONY: layout layout-rules layout-plot

layout: $(LAYOUT_GDS)

# Each drawing gets its own TMPDIR, because the PCell import writes a fixed
# file name there.
build/gds/%.gds: layout/%.py layout/cells.py
	@mkdir -p $(@D)
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) $< $@; status=$$?; rm -rf $$scratch; exit $$status

layout-rules: layout
	$(PYTHON) layout/rules.py build/gds/*.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/nand_latch.gds doc/layout_nand_latch.png
	$(PYTHON_EXE) layout/plot.py build/gds/delay_pair.gds doc/layout_delay_pair.png

.PHONY: layout-caps

layout-caps: layout
	$(SIGNOFF) extract signoff/delay_pair.toml delay_pair
	$(PYTHON) layout/net_caps.py build/extracted/delay_pair.spice
