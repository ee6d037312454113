# ============================================================================
# rtl.mk
# Icarus build of trim_search for d_cosim
# ============================================================================

RTL_DIR      := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_ROOT     := $(patsubst %/,%,$(dir $(RTL_DIR)))
RTL_BUILD    := $(RTL_ROOT)/build/rtl
KIT_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS  := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v
RTL_SOURCES  := $(RTL_DIR)/trim_search.sv
RTL_VVP      := $(RTL_BUILD)/trim_search.vvp
IVERILOG     ?= iverilog
VERILATOR    ?= verilator

.PHONY: rtl rtl-lint rtl-clean

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) $(CELL_MODELS) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_search -o $@ $(RTL_SOURCES) $(CELL_MODELS)

$(RTL_BUILD):
	mkdir -p $@

# The kit's models carry specify blocks that Verilator cannot read.
rtl-lint:
	$(VERILATOR) --lint-only -Wall -Wno-SPECIFYIGN $(RTL_DIR)/lint.vlt $(RTL_SOURCES) \
		$(addprefix -v ,$(CELL_MODELS))

rtl-clean:
	rm -f $(RTL_VVP)
