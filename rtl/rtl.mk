# ============================================================================
# rtl.mk
# Icarus build of trim_search for d_cosim
# ============================================================================

RTL_DIR      := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_ROOT     := $(patsubst %/,%,$(dir $(RTL_DIR)))
RTL_BUILD    := $(RTL_ROOT)/build/rtl
RTL_SOURCES  := $(RTL_DIR)/trim_search.sv
RTL_VVP      := $(RTL_BUILD)/trim_search.vvp
IVERILOG     ?= iverilog
VERILATOR    ?= verilator

.PHONY: rtl rtl-lint rtl-clean

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_search -o $@ $(RTL_SOURCES)

$(RTL_BUILD):
	mkdir -p $@

rtl-lint:
	$(VERILATOR) --lint-only -Wall $(RTL_SOURCES)

rtl-clean:
	rm -f $(RTL_VVP)
