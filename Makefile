# ============================================================================
# Makefile   Build, benches and tests of the Tumvane clock generator
# ============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/tumvane.toml
CORNER   ?= tt
PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

NPROC    := $(shell nproc)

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
# ngspice processes of a command bench
# ----------------------------------------------------------------------------
# Under signoff a command bench runs one ngspice process at a time, the one core
# that signoff counts it as. The targets below set TUMVANE_JOBS to keep its decks
# side by side: the cores shared among the lanes of make -jN (a bare -j gives one
# each). TUMVANE_JOBS=N on the command line or in the environment overrides it.

make_lanes    = $(if $(filter -j,$(MAKEFLAGS)),$(NPROC),$(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),1))
TUMVANE_JOBS ?= $(shell expr $(NPROC) / $(make_lanes) \| 1)

# signoff sim shows a command bench's output only when the bench ends, so the
# recipe follows the bench's own log, which the bench writes as it runs. $(1) is
# the bench and its settings, $(2) the run folder. A third argument keeps the
# status of signoff sim, which is 1 on a missed row, from ending make.
define bench_sim
	@rm -rf $(2) $(2).log && mkdir -p $(dir $(2))
	@echo "TUMVANE_JOBS=$(TUMVANE_JOBS) $(SIGNOFF) sim $(CONFIG) $(1) --out $(2)"
	@TUMVANE_JOBS=$(TUMVANE_JOBS) $(SIGNOFF) sim $(CONFIG) $(1) --out $(2) > $(2).log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && ! ls $(2)/spec/*/*/command.log > /dev/null 2>&1; do sleep 1; done; \
	log=$$(ls $(2)/spec/*/*/command.log 2>/dev/null | head -n 1); \
	if [ -n "$$log" ]; then tail -n +1 -f --pid=$$sim "$$log"; fi; \
	wait $$sim; status=$$?; echo; cat $(2).log; $(if $(3),true,exit $$status)
endef

# ----------------------------------------------------------------------------
# Main job: the closed loop on transistors at one corner
# ----------------------------------------------------------------------------

RUNS ?= $(BUILD)/runs

loop: build
	$(call bench_sim,loop --corner $(CORNER),$(RUNS)/loop_$(CORNER))

loop-behavioural: build
	$(PYTHON) scripts/tumvane_bench.py loop --behavioural

blocks:
	$(call bench_sim,blocks --corner $(CORNER),$(RUNS)/blocks_$(CORNER))

model-bench: build
	$(call bench_sim,model --corner $(CORNER),$(RUNS)/model_$(CORNER))

$(addprefix bench-,$(BLOCKS)): bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

tables:
	$(PYTHON) scripts/make_tables.py --corner $(CORNER)

# ----------------------------------------------------------------------------
# Crossings: each block's bench where the specification's ranges cross
# ----------------------------------------------------------------------------
# Outside CI. make -j3 crossings runs three benches side by side, each into
# its own folder under CROSSING_OUT, and fails if any run failed. Every
# crossing bench is a deck, one ngspice process a lane.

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
	TUMVANE_JOBS=$(TUMVANE_JOBS) /usr/bin/time -f '%e s wall, %U s user CPU' -o $$run.time \
	    $(SIGNOFF) sim $(CONFIG) $(word 2,$(subst -, ,$*)) $(at_$(word 1,$(subst -, ,$*))) --out $$run \
	    > $$run.log 2>&1; echo $$? > $$run.rc

# ----------------------------------------------------------------------------
# DCO fit files of the logic bench, from the model bench on transistors
# ----------------------------------------------------------------------------
# Outside CI: the logic bench reads the committed copies in tests/cases/. Each
# lane of make -jN dco-fits runs TUMVANE_JOBS ngspice processes, the cores
# divided among the lanes.

FIT_RUNS ?= $(BUILD)/fits
FITS     := tt ss ff $(CROSSINGS)
at_tt    := --corner tt
at_ss    := --corner ss
at_ff    := --corner ff

dco-fits: $(addprefix dco-fit-,$(FITS))

$(addprefix dco-fit-,$(FITS)): dco-fit-%: build
	@mkdir -p $(FIT_RUNS)
	@# signoff sim also exits 1 on a row that the run misses, so the bench's own log decides
	-TUMVANE_JOBS=$(TUMVANE_JOBS) $(SIGNOFF) sim $(CONFIG) model $(at_$*) --out $(FIT_RUNS)/$* > $(FIT_RUNS)/$*.log 2>&1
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

# Each lane runs one bench at a time whatever -j says. The dco lane's deck
# benches hold one ngspice process, so make -j2 wire-study gives the other lane's
# blocks and model benches and drawn sweeps WIRE_JOBS, one core short of all.
WIRE_JOBS ?= $(shell expr $(NPROC) - 1 \| 1)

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
	@TUMVANE_JOBS=$(WIRE_JOBS) /usr/bin/time -f '%e s wall, %U s user CPU' -o $(wire_run).time \
	    $(SIGNOFF) sim $(CONFIG) $(wire_bench) --corner $(wire_corner) $(wire_at_$(wire_load)) --out $(wire_run) \
	    > $(wire_run).log 2>&1; echo $$? > $@

# The sweep takes the sign-off run's header and a netlist copy whose ring nodes
# alone carry WIRE_DRAWN. The copy fails unless it finds all eight lines.
$(WIRE_DRAWN_RUNS): $(WIRE_OUT)/drawn/%/sweep.rc:
	@rm -rf $(dir $@)sweep
	$(PYTHON) scripts/wire_study.py netlist --nominal $(WIRE_NOMINAL) --corner $* --load $(WIRE_DRAWN) \
	    --out $(dir $@)sweep
	@echo "$(PYTHON) scripts/dco_sweep.py $(dir $@)sweep/header.spice $(dir $@)sweep/cells.spice -w $(dir $@)sweep/dco_sweep"
	@TUMVANE_JOBS=$(WIRE_JOBS) /usr/bin/time -f '%e s wall, %U s user CPU' -o $(dir $@)sweep.time \
	    $(PYTHON) scripts/dco_sweep.py $(dir $@)sweep/header.spice $(dir $@)sweep/cells.spice \
	    -w $(dir $@)sweep/dco_sweep > $(dir $@)sweep.log 2>&1; echo $$? > $@

# ----------------------------------------------------------------------------
# Mismatch, ten seeds at tt
# ----------------------------------------------------------------------------
# Outside CI, which runs seeds 1 to 3 of the same bench without their TDC phase
# runs. Here every seed makes its phase run, for the table and mismatch-loop.
# The bench runs up to TUMVANE_JOBS seeds side by side and shares the processes
# among them. signoff sim also exits 1 on a row that the run misses, so the
# bench's own log decides. The table is written from whatever the seeds gave,
# failed seeds included, before that check.

MISMATCH_SEEDS ?= 10
MISMATCH_OUT   ?= $(BUILD)/mismatch
MISMATCH_TABLE ?= doc/mismatch_seeds.rst

.PHONY: mismatch mismatch-loop

mismatch: build
	$(call bench_sim,mismatch --corner tt -D mismatch_seeds=$(MISMATCH_SEEDS) -D mismatch_tdc_phases=run,$(MISMATCH_OUT),log)
	@record=$$(ls $(MISMATCH_OUT)/spec/mismatch/*/seeds.json) && \
	    $(PYTHON) scripts/tumvane_bench.py mismatch-table --record $$record --out $(MISMATCH_TABLE)
	@log=$$(ls $(MISMATCH_OUT)/spec/mismatch/*/command.log) && grep -q '^mismatch_cpu_s' $$log && \
	    ! grep -q '^FAILED' $$log || { echo "mismatch bench failed, see $(MISMATCH_OUT).log"; exit 1; }
	@echo "mismatch: table in $(MISMATCH_TABLE)"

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
# Device area of the analog blocks
# ----------------------------------------------------------------------------
# The estimate reads the netlists, the committed gm/ID table and the kit's LEF,
# and writes the datasheet's table.

.PHONY: area

area:
	$(PYTHON) scripts/area_estimate.py --out doc/area_table.rst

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
