# Tumvane

Tumvane is the clock generator of the PHY of a wide stacked-memory interface: an all-digital integer-N PLL that
makes 3.0 to 4.0 GHz from a 250 MHz reference (N = 12 to 16) at 0.7 V +-5 % and -40 to 125 C, on the ASAP7
predictive FinFET models. Its oscillator is a four-stage pseudo-differential ring that carries over the three-step
tuning hierarchy and the K_DCO calibration of an LC oscillator (*A Small-Area Solenoid Inductor Based Digitally
Controlled Oscillator*, Section III): a PMOS header bank takes the wide step, a switched MOS-capacitor bank the
mid step, switched loads the narrow step and the fine code with three dithered cells, and gain columns set how many
fine loads one LSB switches. The ring's eight phases, with eight more interpolated between them, are the fine
part of the time-to-digital converter, whose sampling instant a dtc dithers by a pseudo-random sixteenth of a step
that the logic subtracts, so that the quantization is white. From reset the logic settles the bias, searches the
bands, calibrates K_DCO, trims the dtc's span and locks by itself. The design is pre-layout: every figure below is from the schematic or from the model,
as tagged.

```
 ref_in --> [ref_rx] --ckref--+--------------------------+---------------> logic clock
                              |                          |
                              v                          v
                 [dtc: delay d/16 of a step] <--d,s-- [tumvane_ctrl: sequencer, band search,
                              | cks                   gain calibration, span trim, dither,
                              v                       phase word, loop filter, MASH 1-1,
                 p[7:0] --> [tdc: 16 phase samplers   lock detect, registers]
                 cnt    -->  + 10 count samplers] -->      |  wide mid narrow fine x gain dither m
                   ^    ^                                  v
 [header_bias] -vbp-> [dco: header bank, ring, mid bank, narrow loads,
                        fine x gain matrix, dithered cells, restorers] --p[7:0]--> [outbuf] --> clk_out (30 fF)
                   |    ^
                   |    +-- cnt, cnth -- [divider: TSPC counter modulo M, clocked by p0 and p4] <-- p0, p4, m
```

## Results

The last clean-clone CI run (`.ci/run`, 2026-12-22, commit f03eb30) ended SIGNOFF OPEN, with every failed item
listed in `signoff/pending`. It took 2,840 s of wall time, and its benches 292.7 CPU minutes against a budget of
about 200, because up to 15 ngspice processes shared 8 cores (pending row `ci-cpu`). The table below is from the
run of 2026-12-21 (commit d61d4e0), 167.2 CPU minutes. The run of f03eb30 reads the same range, K_DCO after
calibration and power rows. Its model and loop rows moved a little, because the tuning decks now read each window past an ngspice
measure extrapolation (DCO design failures, item 18), and the idle tone now misses at tt (14.48 dB) and ff
(11.35 dB). The datasheet gives every figure with the run that made it. "Schematic" is the hand-written transistor
netlist in ngspice, and "model" is the C++ loop model fitted to schematic runs at the corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency of any code (GHz) | 1.746 | 1.815 | 1.739 | 3.0 or less | schematic, blocks bench |
| Highest frequency of any code (GHz) | 6.336 | 5.392 | 7.506 | 4.0 or more | schematic, blocks bench |
| Least overlap of adjacent bands (%) | 31.75 | 32.92 | 32.25 | 20 or more | schematic, blocks bench |
| K_DCO error after calibration at 3.0 / 4.0 GHz (%) | 1.28 / 4.14 | 0.52 / 1.09 | 4.14 / 3.87 | 15 or less | schematic check runs at the calibrated codes |
| Bandwidth at N = 12 / 16 (MHz) | 8.51 / 8.71 | 7.38 / 8.01 | 6.95 / 8.24 | 6 to 10 | model, model bench |
| Peaking at N = 12 / 16 (dB) | 0.84 / 0.80 | 0.94 / 0.83 | 1.03 / 0.75 | under 2 | model, model bench |
| Cold start to lock, worst N (us) | 13.08 | 15.73 | 13.67 | under 20 | model, model bench |
| Jitter at 4 GHz, 10 kHz to 100 MHz, lines by source (ps) | 1.843 | 1.783 | 1.906 | under 5 | model, model bench |
| Jitter, quantized run with every source (ps) | 1.833 | 1.768 | 1.841 | 5 or less | model, model bench |
| Idle tone, noiseless run, dither on (dB) | 14.11 | 5.55 | 5.01 | 10 or less | model, model bench |
| dtc span after the logic's trim (%) | 0.46 | 2.19 | 3.42 | 5 or less | model, model bench |
| Peak phase error over the last ten cycles, worse of N = 12 and 16 (UI) | 0.125 | 0.125 | 0.125 | 0.25 or less | schematic, loop bench, settling runs |
| Error taken back in ten cycles after a 1 UI step (UI) | 0.875 | 0.9375 | 0.875 | 0.5 or more | schematic, loop bench, step run |
| Power in lock at 4.0 GHz, analog blocks (mW) | 2.028 | 1.926 | 2.273 | under 30 (tt) | schematic, loop bench, step run |
| Model agreement on the step (%) | 0.88 | 5.23 | 7.50 | under 20 | schematic and model, step run |
| Reference spur (dBc) | -52.0 | -51.0 | -52.2 | under -35 | schematic, step run edge times |
| Header Vds at the code searched for 4.0 GHz (V) | 0.275 | 0.233 | 0.304 | 0.2 or more | schematic, dco_supply bench |
| Failed checks of the logic bench | 5 | | | 0 | model, logic bench on fits at tt, ss, ff and four crossings |

A dtc delays the TDC's sampling clock by a pseudo-random sixteenth of a step that the logic subtracts, so the
jitter is now random: 1.40 of the 1.84 ps at tt is the TDC's white quantization, and the quantized run with every
source agrees within 0.01 ps (model). With the dither off the noiseless loop shows a 31.7 dB limit cycle near
0.2 MHz; with it on, a tread of the 16-level dither still leaves 14.1 dB at tt, and a fifth dtc bit removes it in the
model. The span trim ends on the second-nearest code in a few logic-bench locks. The mismatch bench (seeds 1 to 3 in CI, ten in `make
mismatch`) meets both mismatch rows, with a least overlap of 31.06 % and a K_DCO error of 11.39 % over ten seeds,
and the swapped TDC phase taps, the second circuit fault, are caught by the TDC step spread. Still open, each in
`signoff/pending`: those two misses and the fault that aims at the logic bench, the logic's flow rows, layout and
power, the layout fault, the TDC's step spread under mismatch, the drawn ring's margins, CI's CPU time, the
crossings on the present circuits, the dtc's supply line, the bias flicker fit, the step comparison's ideal dtc,
and the TDC sweep's bias start.

The logic goes through the stock ORFS flow by `make flow` (`flow/`). Its run of 2026-12-22 routed with no violation
and 1,713 um2 of logic, but read a setup slack of -6.730 ns at the slow corner and -2.208 ns at the fast one, on the
half-cycle path from the falling-edge retiming of the TDC samples through the phase detector, loop filter and MASH
(routed layout). It took 5,162 s on two cores, so the flow bench is not yet in the sign-off configuration. The
logic's power from that layout reads 7.32 mW with the activity of a lock run, a figure that overstates it because
most nets take OpenSTA's propagated activity (datasheet, section 4.1). The analog blocks' device area is estimated
at 3,926 um2 (`make area`, datasheet Table 3b).

## Set-up and use

The project needs the machine's EDA tools (ngspice 45 with OSDI, Icarus Verilog, Verilator, Yosys with
read_slang, python3) and the ASAP7 kit under `$PDK_ROOT` (default /opt/pdk). It also needs `signoff`, the
sign-off command installed on the machine: it runs the benches at the typical, slow and fast corners and holds
every figure to the specification. Only a run that ends `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed is listed, with its reason, in `signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the logic and runs the main job: the split loop runs at the typical corner (settling runs at N = 12 and 16 and the transistor step run) through `signoff sim`, printing each ngspice run as it starts and ends and then the results |
| `make test` | Builds the logic and the loop model and runs every test that CI runs (logic testbenches, lint, synthesis, unit tests of the measurement scripts, the sweep scripts' self-tests, the model's known-answer tests) |

Under `signoff` a command bench runs one ngspice process at a time, because signoff counts it as one core
(`OMP_NUM_THREADS`). The make targets that run benches through `signoff sim` set `TUMVANE_JOBS` so that a bench
keeps its decks side by side: all the cores for one target, shared among the lanes of `make -jN`.
`make loop TUMVANE_JOBS=2` sets it by hand. `signoff sim` shows a bench's output only when the bench ends, so
these targets follow the bench's own log (`build/runs/BENCH_CORNER/spec/BENCH/CORNER/command.log`) while it runs.
With three processes the loop bench takes about half an hour at tt.

CI runs `.ci/run`: it installs what the machine lacks, builds from source, runs `make test`, prints
`signoff/pending` and runs `signoff run signoff/tumvane.toml` whole.

Other targets: `make bench-NAME` runs one block bench at the typical corner (NAME is ref_rx, header_bias, dco,
divider, dtc, tdc or outbuf; `CORNER=ss` or `ff` selects another corner), `make blocks` runs the tuning sweep,
`make loop-behavioural` closes the loop on behavioural blocks, `make model-bench` runs the model bench,
`make -j3 crossings` runs each block's bench at the specification's crossings, `make -j2 dco-fits` remakes the DCO
fit files at the corners and crossings that the logic bench reads, `make -j2 wire-study` runs the DCO's benches with
doubled wire loads and the tuning sweep with the drawn ring's wire estimate, `make mismatch` runs the mismatch bench
on ten seeds and `make mismatch-loop` the model on each seed's TDC phases, and `make tables` regenerates the gm/ID
and delay tables.
`make plots RUN=build/signoff/tumvane/spec` draws the datasheet's plots from a signoff run's folders with
matplotlib, and installs Debian's python3-matplotlib when it is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block |
| `benches/` | ngspice block benches, the closed-loop deck (`loop_tb.sp`), sizing-table benches, behavioural stand-ins and the co-simulation wrapper |
| `rtl/` | Synthesisable SystemVerilog of the logic |
| `model/` | Event-driven C++ loop model around the Verilated logic, and its measurement code |
| `scripts/` | The tuning sweep, the closed-loop bench and the table generator |
| `tables/` | Generated gm/ID and delay tables |
| `tests/` | Logic testbenches, the logic bench around the model, model and unit tests, planted faults, project-written cases (`tests/cases/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review record, design failure notes and attempt records |
