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

.PHONY: all build model loop loop-behavioural blocks model-bench test signoff tables crossings dco-fits \
        $(addprefix bench-,$(BLOCKS)) clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: $(BUILD)/logic/tumvane.vvp model

model:
	$(MAKE) -C model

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

model-bench: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

$(addprefix bench-,$(BLOCKS)): bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

tables:
	$(PYTHON) scripts/make_tables.py --corner $(CORNER)

# ----------------------------------------------------------------------------
# Crossings: each block's bench where the specification's ranges cross
# ----------------------------------------------------------------------------
# Outside CI. make -j3 crossings runs three benches side by side.

CROSSINGS        := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := ref_rx header_bias dco divider tdc outbuf divider_ring

at_slow_cold          := --corner ss --at temp=-40
at_fast_hot_low       := --corner ff --at temp=125 --at vdd=0.665
at_slow_fast_passives := --corner ss --at temp=25 --at vdd=0.7 --at rscale=0.8 --at cscale=0.8
at_fast_slow_passives := --corner ff --at rscale=1.2 --at cscale=1.2

CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),crossing-$(c)-$(b)))

crossings: $(CROSSING_RUNS)
	@for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	    printf '%-20s %-13s ' $$c $$b; grep -m1 -E '^[a-z_]+ [a-z]+' $(BUILD)/crossings/$$c/$$b.log \
	        || echo "no figures, see $(BUILD)/crossings/$$c/$$b.log"; done; done

$(CROSSING_RUNS): crossing-%:
	@mkdir -p $(BUILD)/crossings/$(word 1,$(subst -, ,$*))
	-$(SIGNOFF) sim $(CONFIG) $(word 2,$(subst -, ,$*)) $(at_$(word 1,$(subst -, ,$*))) \
	    --out $(BUILD)/crossings/$(word 1,$(subst -, ,$*))/$(word 2,$(subst -, ,$*)) \
	    > $(BUILD)/crossings/$(word 1,$(subst -, ,$*))/$(word 2,$(subst -, ,$*)).log 2>&1

# ----------------------------------------------------------------------------
# DCO fit files of the logic bench, from the model bench on transistors
# ----------------------------------------------------------------------------
# Outside CI: the logic bench reads the committed copies in tests/cases/.

FITS  := tt ss ff
at_tt := --corner tt
at_ss := --corner ss
at_ff := --corner ff

dco-fits: build $(addprefix dco-fit-,$(FITS))

$(addprefix dco-fit-,$(FITS)): dco-fit-%:
	@mkdir -p $(BUILD)/fits
	$(SIGNOFF) sim $(CONFIG) model $(at_$*) --out $(BUILD)/fits/$* > $(BUILD)/fits/$*.log 2>&1 || \
	    { echo "model bench failed at $*, see $(BUILD)/fits/$*.log"; exit 1; }
	@fit=$$(ls $(BUILD)/fits/$*/spec/model/*/model/fit.txt) && \
	    { echo "# Copied by make dco-fit-$* from the model bench run in $(BUILD)/fits/$*"; cat $$fit; } \
	    > tests/cases/dco_fit_$*.txt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) tests/run_tests.py

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
