# ============================================================================
# Makefile   Build, benches and tests of the Tumvane clock generator
# ============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/tumvane.toml
CORNER   ?= tt
PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

RTL      := $(sort $(wildcard rtl/*.sv))
COSIM    := $(sort $(wildcard benches/cosim/*.sv))
BLOCKS   := ref_rx header_bias dco divider tdc outbuf

.PHONY: all build loop loop-behavioural blocks test signoff tables \
        $(addprefix bench-,$(BLOCKS)) clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: $(BUILD)/logic/tumvane.vvp

$(BUILD)/logic/tumvane.vvp: $(RTL) $(COSIM)
	@mkdir -p $(dir $@)
	@: > $(dir $@)preset.vh
	$(IVERILOG) -g2012 -I $(dir $@) -o $@ $(COSIM) $(RTL)

# ----------------------------------------------------------------------------
# Main job: the closed loop on transistors at one corner
# ----------------------------------------------------------------------------

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: build
	$(PYTHON) scripts/tumvane_bench.py loop --behavioural

blocks:
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER)

$(addprefix bench-,$(BLOCKS)): bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

tables:
	$(PYTHON) scripts/make_tables.py --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) tests/run_tests.py

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
