# Tumvane

Tumvane is the clock generator of the PHY of a wide stacked-memory interface: an all-digital integer-N PLL that
makes 3.0 to 4.0 GHz from a 250 MHz reference (N = 12 to 16) at 0.7 V +-5 % and -40 to 125 C, on the ASAP7
predictive FinFET models. Its oscillator is a four-stage pseudo-differential ring that carries over the three-step
tuning hierarchy and the K_DCO calibration of an LC oscillator (*A Small-Area Solenoid Inductor Based Digitally
Controlled Oscillator*, Section III): a PMOS header bank takes the wide step, a switched MOS-capacitor bank the
mid step, switched loads the narrow step and the fine code with three dithered cells, and gain columns set how many
fine loads one LSB switches. The ring's eight phases, with eight more interpolated between them, are the fine
part of the time-to-digital converter. From reset the logic settles the bias, searches the bands, calibrates
K_DCO and locks by itself. The design is pre-layout: every figure below is from the schematic or from the model,
as tagged.

```
 ref_in --> [ref_rx] --ckref--+--------------------------+---------------> logic clock
                              |                          |
                              v                          v
                 p[7:0] --> [tdc: 16 phase samplers  [tumvane_ctrl: sequencer, band search,
                 cnt    -->  + 10 count samplers] --> gain calibration, phase word, loop
                                                      filter, MASH 1-1, lock detect, registers]
                   ^    ^                                  |  wide mid narrow fine x gain dither m
                   |    |                                  v
 [header_bias] -vbp-> [dco: header bank, ring, mid bank, narrow loads,
                        fine x gain matrix, dithered cells, restorers] --p[7:0]--> [outbuf] --> clk_out (30 fF)
                   |    ^
                   |    +-- cnt, cnth -- [divider: TSPC counter modulo M, clocked by p0 and p4] <-- p0, p4, m
```

## Results

The last clean-clone CI run (`.ci/run`, 2026-12-21, commit 5a150b5) ended SIGNOFF FAIL. Its loop bench stopped
at every corner, because each settling run stopped at time zero on an initial condition set on a behavioural
block's supply, and its step comparison misread the ring phases; its tt model bench stopped on the same phase
fault. Both faults are fixed in the next commit and checked by scratch runs on that CI run's own netlists and
waveforms (design note 14 of the loop), but no whole CI run has passed since. The datasheet gives every figure with
the run that made it. "Schematic" is the hand-written transistor netlist in ngspice, and "model" is the C++ loop
model fitted to schematic runs at the corner. A limit that is not met, or a row that is not built or not measured,
is listed with its reason in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency of any code (GHz) | 1.687 | 2.334 | 1.495 | 3.0 or less | schematic, blocks bench, CI run |
| Highest frequency of any code (GHz) | 6.094 | 4.978 | 7.213 | 4.0 or more | schematic, blocks bench, CI run |
| Least overlap of adjacent bands (%) | 32.77 | 33.16 | 32.44 | 20 or more | schematic, blocks bench, CI run |
| K_DCO error after calibration at 3.0 / 4.0 GHz (%) | 1.77 / 6.24 | 2.04 / 2.34 | not measured | 15 or less | model, model bench (tt scratch, ss CI run) |
| Bandwidth at N = 12 / 16 (MHz) | 7.91 / 8.46 | 8.04 / 7.81 | not measured | 6 to 10 | model, model bench |
| Peaking at N = 12 / 16 (dB) | 0.68 / 0.71 | 0.63 / 0.62 | not measured | under 2 | model, model bench |
| Cold start to lock, worst N (us) | 9.76 | 9.85 | not measured | under 20 | model, model bench |
| Random jitter at 4 GHz, 10 kHz to 100 MHz (ps) | 3.87 | 3.48 | not measured | under 5 | model, model bench |
| Error taken back in ten cycles after a 1 UI step (UI) | 0.875 | 0.9375 | 0.8125 | 0.5 or more | schematic, loop bench, step run, CI run |
| Count slips in the step run | 0 | 0 | 0 | 0 | schematic, loop bench, step run, CI run |
| Power in lock at 4.0 GHz, analog blocks (mW) | 1.937 | 2.237 | 2.668 | under 30 (tt) | schematic, loop bench, step run, CI run |
| Model agreement on the step (%) | 6.74 | 9.77 | 5.98 | under 20 | schematic and model, step run (tt, ss scratch; ff CI run) |
| Reference spur (dBc) | -52.3 | -51.5 | -55.0 | under -35 | schematic, step run edge times (tt, ss scratch; ff CI run) |
| Failed checks of the logic bench, tt fit | 0 | | | 0 | model, logic bench, CI run |

At ff the model bench's K_DCO check run did not oscillate after its release (pending row `ring-start-latch`), so
the model rows at ff are not measured. The fixed settling runs, made in full on the CI run's netlists and preset
codes (scratch runs, schematic), start from 1.25 UI and hold a peak error of 0.125 UI over the last ten reference
cycles at tt, ss and ff, against 0.25 UI. The temperature drift at fixed codes (-14.9 % and +26.1 % at tt against
about +-2 %), the ss supply step and the range margin at the crossings are open, as is the CPU budget: a whole CI
run is estimated at about 237 CPU minutes against about 200.

## Set-up and use

The project needs the machine's EDA tools (ngspice 45 with OSDI, Icarus Verilog, Verilator, Yosys with
read_slang, python3) and the ASAP7 kit under `$PDK_ROOT` (default /opt/pdk). It also needs `signoff`, the
sign-off command installed on the machine: it runs the benches at the typical, slow and fast corners and holds
every figure to the specification. Only a run that ends `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed is listed, with its reason, in `signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the logic and runs the main job: the split loop runs at the typical corner (settling run and transistor step run), printing their results |
| `make test` | Builds the logic and the loop model and runs every test that CI runs (logic testbenches, lint, synthesis, unit tests of the measurement scripts, the sweep scripts' self-tests, the model's known-answer tests) |

CI runs `.ci/run`: it installs what the machine lacks, builds from source, runs `make test`, prints
`signoff/pending` and runs `signoff run signoff/tumvane.toml` whole.

Other targets: `make bench-NAME` runs one block bench at the typical corner (NAME is ref_rx, header_bias, dco,
divider, tdc or outbuf; `CORNER=ss` or `ff` selects another corner), `make blocks` runs the tuning sweep,
`make loop-behavioural` closes the loop on behavioural blocks, `make model-bench` runs the model bench,
`make -j3 crossings` runs each block's bench at the specification's crossings, `make dco-fits` remakes the DCO fit
files that the logic bench reads, and `make tables` regenerates the gm/ID and delay tables.
`scripts/make_plots.py` draws the datasheet's plots from a signoff run's folders.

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
