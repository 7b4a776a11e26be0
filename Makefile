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
BLOCKS   := ref_rx header_bias dco divider dtc tdc outbuf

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
# Outside CI. make -j3 crossings runs three benches side by side, each into
# its own folder under CROSSING_OUT, and fails if any run failed.

CROSSINGS        := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := ref_rx header_bias dco dco_ends dco_supply divider tdc outbuf divider_ring
CROSSING_OUT     ?= $(BUILD)/crossings

# Every crossing names all four settings, because a bench whose rows carry
# their own (dco_ends, dco_supply) keeps any that the command line leaves out.
at_slow_cold          := --corner ss --at temp=-40 --at vdd=0.665 --at rscale=1.2 --at cscale=1.2
at_fast_hot_low       := --corner ff --at temp=125 --at vdd=0.665 --at rscale=0.8 --at cscale=0.8
at_slow_fast_passives := --corner ss --at temp=25  --at vdd=0.7   --at rscale=0.8 --at cscale=0.8
at_fast_slow_passives := --corner ff --at temp=-40 --at vdd=0.735 --at rscale=1.2 --at cscale=1.2

CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),crossing-$(c)-$(b)))

crossings: $(CROSSING_RUNS)
	@failed=0; for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	    run=$(CROSSING_OUT)/$$c/$$b; printf '%-20s %-13s ' $$c $$b; \
	    if [ "$$(cat $$run.rc 2>/dev/null)" = 0 ]; then printf '%-7s' ran; \
	    else printf '%-7s' FAILED; failed=$$((failed + 1)); fi; \
	    tail -n 1 $$run.time 2>/dev/null || echo; done; done; \
	test $$failed -eq 0 || { echo "$$failed crossing runs failed, see their logs in $(CROSSING_OUT)"; exit 1; }

# Each run keeps its log, its exit status (.rc) and its wall and CPU time (.time).
$(CROSSING_RUNS): crossing-%:
	@mkdir -p $(CROSSING_OUT)/$(word 1,$(subst -, ,$*))
	@run=$(CROSSING_OUT)/$(word 1,$(subst -, ,$*))/$(word 2,$(subst -, ,$*)); \
	echo "$(SIGNOFF) sim $(CONFIG) $(word 2,$(subst -, ,$*)) $(at_$(word 1,$(subst -, ,$*))) --out $$run"; \
	/usr/bin/time -f '%e s wall, %U s user CPU' -o $$run.time \
	    $(SIGNOFF) sim $(CONFIG) $(word 2,$(subst -, ,$*)) $(at_$(word 1,$(subst -, ,$*))) --out $$run \
	    > $$run.log 2>&1; echo $$? > $$run.rc

# ----------------------------------------------------------------------------
# DCO fit files of the logic bench, from the model bench on transistors
# ----------------------------------------------------------------------------
# Outside CI: the logic bench reads the committed copies in tests/cases/. A model
# bench runs three ngspice processes, so make -j2 dco-fits already fills six cores.

FIT_RUNS ?= $(BUILD)/fits
FITS     := tt ss ff $(CROSSINGS)
at_tt    := --corner tt
at_ss    := --corner ss
at_ff    := --corner ff

dco-fits: $(addprefix dco-fit-,$(FITS))

$(addprefix dco-fit-,$(FITS)): dco-fit-%: build
	@mkdir -p $(FIT_RUNS)
	@# signoff sim also exits 1 on a row that the run misses, so the bench's own log decides
	-$(SIGNOFF) sim $(CONFIG) model $(at_$*) --out $(FIT_RUNS)/$* > $(FIT_RUNS)/$*.log 2>&1
	@log=$$(ls $(FIT_RUNS)/$*/spec/model/*/command.log) && grep -q '^model_cpu_s' $$log && \
	    ! grep -q '^tumvane_bench failed' $$log || \
	    { echo "model bench failed at $*, see $(FIT_RUNS)/$*.log"; exit 1; }
	@fit=$$(ls $(FIT_RUNS)/$*/spec/model/*/model/fit.txt) && \
	    { echo "# Copied by make dco-fit-$* on $$(date +%F) from signoff sim $(CONFIG) model $(strip $(at_$*))"; \
	      cat $$fit; } > tests/cases/dco_fit_$*.txt

# ----------------------------------------------------------------------------
# Wire-load study of the DCO
# ----------------------------------------------------------------------------
# Outside CI. The blocks, model and dco benches run at tt, ss and ff with every
# local wire load doubled. CI does not run the dco bench, so it also runs at the
# specification's load here. The blocks and model figures at that load come from
# the sign-off run in WIRE_NOMINAL. The tuning sweep also runs on a copy of that
# run's blocks netlist with the load estimated for a drawn ring node on the
# ring's eight nodes alone (datasheet, Wire load).

WIRE_OUT           ?= $(BUILD)/wire
WIRE_NOMINAL       ?= $(BUILD)/signoff/tumvane
WIRE_NOMINAL_LABEL ?= signoff run in $(WIRE_NOMINAL)
WIRE_DOUBLED       := 0.3e-15
WIRE_DRAWN         ?= 21e-15
WIRE_CORNERS       := tt ss ff

wire_at_nominal :=
wire_at_doubled := --at cwire=$(WIRE_DOUBLED)

WIRE_BENCH_RUNS := $(foreach c,$(WIRE_CORNERS),$(WIRE_OUT)/doubled/$(c)/blocks.rc $(WIRE_OUT)/doubled/$(c)/model.rc)
WIRE_DCO_RUNS   := $(foreach c,$(WIRE_CORNERS),$(WIRE_OUT)/nominal/$(c)/dco.rc $(WIRE_OUT)/doubled/$(c)/dco.rc)
WIRE_DRAWN_RUNS := $(foreach c,$(WIRE_CORNERS),$(WIRE_OUT)/drawn/$(c)/sweep.rc)

wire_load   = $(word 1,$(subst /, ,$*))
wire_corner = $(word 2,$(subst /, ,$*))
wire_bench  = $(word 3,$(subst /, ,$*))
wire_run    = $(WIRE_OUT)/$*

.PHONY: wire-study wire-benches wire-dco wire-drawn wire-tables

# A run is made once: its .rc file is the target. Delete the .rc to run it again.
wire-study: wire-benches wire-dco
	@$(MAKE) --no-print-directory wire-tables

# The generator writes the tables from every run's own log, then fails if a
# run failed or a figure is missing.
wire-tables:
	$(PYTHON) scripts/wire_study.py tables --runs $(WIRE_OUT) --nominal $(WIRE_NOMINAL) \
	    --nominal-label "$(WIRE_NOMINAL_LABEL)" --out doc/wire_study_table.rst

# Each lane runs one bench at a time whatever -j says, so make -j2 wire-study
# holds at most four ngspice processes: a model bench's three beside a dco run.
wire-benches: build
	@$(MAKE) --no-print-directory -j1 $(WIRE_BENCH_RUNS) $(WIRE_DRAWN_RUNS)

wire-dco:
	@$(MAKE) --no-print-directory -j1 $(WIRE_DCO_RUNS)

wire-drawn:
	@$(MAKE) --no-print-directory -j1 $(WIRE_DRAWN_RUNS)

# Each run keeps its log, its exit status (.rc) and its wall and CPU time (.time).
# signoff sim also exits 1 on a row that the run misses, so the generator reads
# the bench's own log instead of the status.
$(WIRE_BENCH_RUNS) $(WIRE_DCO_RUNS): $(WIRE_OUT)/%.rc:
	@mkdir -p $(dir $@)
	@echo "$(SIGNOFF) sim $(CONFIG) $(wire_bench) --corner $(wire_corner) $(wire_at_$(wire_load)) --out $(wire_run)"
	@/usr/bin/time -f '%e s wall, %U s user CPU' -o $(wire_run).time \
	    $(SIGNOFF) sim $(CONFIG) $(wire_bench) --corner $(wire_corner) $(wire_at_$(wire_load)) --out $(wire_run) \
	    > $(wire_run).log 2>&1; echo $$? > $@

# The sweep takes the sign-off run's header and a netlist copy whose ring nodes
# alone carry WIRE_DRAWN. The copy fails unless it finds all eight lines.
$(WIRE_DRAWN_RUNS): $(WIRE_OUT)/drawn/%/sweep.rc:
	@rm -rf $(dir $@)sweep
	$(PYTHON) scripts/wire_study.py netlist --nominal $(WIRE_NOMINAL) --corner $* --load $(WIRE_DRAWN) \
	    --out $(dir $@)sweep
	@echo "$(PYTHON) scripts/dco_sweep.py $(dir $@)sweep/header.spice $(dir $@)sweep/cells.spice -w $(dir $@)sweep/dco_sweep"
	@/usr/bin/time -f '%e s wall, %U s user CPU' -o $(dir $@)sweep.time \
	    $(PYTHON) scripts/dco_sweep.py $(dir $@)sweep/header.spice $(dir $@)sweep/cells.spice \
	    -w $(dir $@)sweep/dco_sweep > $(dir $@)sweep.log 2>&1; echo $$? > $@

# ----------------------------------------------------------------------------
# Mismatch, ten seeds at tt
# ----------------------------------------------------------------------------
# Outside CI, which runs seeds 1 to 3 of the same bench. The bench runs three
# seeds side by side, one ngspice process each. signoff sim also exits 1 on a
# row that the run misses, so the bench's own log decides. The table is written
# from whatever the seeds gave, failed seeds included, before that check.

MISMATCH_SEEDS ?= 10
MISMATCH_OUT   ?= $(BUILD)/mismatch
MISMATCH_TABLE ?= doc/mismatch_seeds.rst

.PHONY: mismatch mismatch-loop

mismatch: build
	-/usr/bin/time -f '%e s wall, %U s user CPU' -o $(MISMATCH_OUT).time \
	    $(SIGNOFF) sim $(CONFIG) mismatch --corner tt -D mismatch_seeds=$(MISMATCH_SEEDS) --out $(MISMATCH_OUT) \
	    > $(MISMATCH_OUT).log 2>&1
	@record=$$(ls $(MISMATCH_OUT)/spec/mismatch/*/seeds.json) && \
	    $(PYTHON) scripts/tumvane_bench.py mismatch-table --record $$record --out $(MISMATCH_TABLE)
	@log=$$(ls $(MISMATCH_OUT)/spec/mismatch/*/command.log) && grep -q '^mismatch_cpu_s' $$log && \
	    ! grep -q '^FAILED' $$log || { echo "mismatch bench failed, see $(MISMATCH_OUT).log"; exit 1; }
	@echo "mismatch: $$(cat $(MISMATCH_OUT).time), table in $(MISMATCH_TABLE)"

# The model's rows with each seed's TDC phases in the committed tt fit file.
mismatch-loop: build
	$(PYTHON) scripts/mismatch_loop.py $$(ls -d $(MISMATCH_OUT)/spec/mismatch/tt) \
	    --fit tests/cases/dco_fit_tt.txt --work $(MISMATCH_OUT)/loop

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Outside CI. RUN is the spec folder of a sign-off run that made the model and
# loop benches at tt. CI needs no matplotlib, so it is installed here only.
# Debian's package is seen by Debian's python3 alone, not by one earlier on
# the path (pyenv), so the plots name it.

RUN         ?= $(BUILD)/signoff/tumvane/spec
PLOTS_OUT   ?= doc
PLOT_PYTHON ?= /usr/bin/python3

.PHONY: plots

# The dither-off panel is the model's noiseless run with the dtc's dither off, on
# the run's own tt fit file, written beside the run's phase-noise table.
plots: model
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || \
	    { apt-get update -q && apt-get install -y -q python3-matplotlib; }
	$(BUILD)/model/tumvane_model tone --fit $(RUN)/model/tt/model/fit.txt --n 16 --dither off \
	    --spectrum $(RUN)/model/tt/model/phase_noise_dither_off.csv
	$(PLOT_PYTHON) scripts/make_plots.py $(RUN) $(PLOTS_OUT)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) tests/run_tests.py

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
# The stock ORFS flow of tumvane_ctrl by the flow bench's own script, outside
# signoff, on every core unless NUM_CORES is given. The layout plot is drawn
# from a flow folder (FLOW_DIR) with the klayout module of PYTHON_EXE, and the
# TDC window bench gives the sample budgets of the flow's constraints.

FLOW_DIR   ?= $(BUILD)/flow
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: flow layout-plot tdc-window

flow:
	FLOW_WORK=$(abspath $(FLOW_DIR)) bash flow/flow.sh

layout-plot:
	$(PYTHON_EXE) scripts/layout_plot.py $(FLOW_DIR) doc/logic_layout.png

tdc-window:
	bash flow/tdc_window.sh $(BUILD)/tdc_window
