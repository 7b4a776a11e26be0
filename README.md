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

The last clean-clone CI run (`.ci/run`, 2026-12-21, commit 5678fe3) ended SIGNOFF OPEN: every row that the
loop, model, logic and blocks benches print is met at tt, ss and ff, and what failed is in `signoff/pending`.
The run took 2,616 s of wall time, and its benches 204.0 CPU minutes, with other simulations sharing the
machine. A second clean-clone run of commit 5c64d59 on an otherwise idle machine took 1,953 s and 151.0 CPU
minutes, against a budget of about 200, with the same verdict. The datasheet
gives every figure with the run that made it. "Schematic" is the hand-written transistor netlist in ngspice, and
"model" is the C++ loop model fitted to schematic runs at the corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency of any code (GHz) | 1.678 | 1.598 | 1.790 | 3.0 or less | schematic, blocks bench |
| Highest frequency of any code (GHz) | 6.067 | 4.426 | 8.204 | 4.0 or more | schematic, blocks bench |
| Least overlap of adjacent bands (%) | 33.46 | 33.16 | 34.17 | 20 or more | schematic, blocks bench |
| K_DCO error after calibration at 3.0 / 4.0 GHz (%) | 1.39 / 6.62 | 0.71 / 0.82 | 2.34 / 1.09 | 15 or less | model, model bench |
| Bandwidth at N = 12 / 16 (MHz) | 7.89 / 8.48 | 7.96 / 7.84 | 7.75 / 8.21 | 6 to 10 | model, model bench |
| Peaking at N = 12 / 16 (dB) | 0.67 / 0.68 | 0.64 / 0.66 | 0.70 / 0.68 | under 2 | model, model bench |
| Cold start to lock, worst N (us) | 9.82 | 9.76 | 9.88 | under 20 | model, model bench |
| Random jitter at 4 GHz, 10 kHz to 100 MHz (ps) | 3.72 | 3.64 | 4.11 | under 5 | model, model bench |
| Peak phase error over the last ten cycles (UI) | 0.125 | 0.125 | 0.125 | 0.25 or less | schematic, loop bench, settling run |
| Error taken back in ten cycles after a 1 UI step (UI) | 0.875 | 0.9375 | 0.875 | 0.5 or more | schematic, loop bench, step run |
| Power in lock at 4.0 GHz, analog blocks (mW) | 1.919 | 2.048 | 2.842 | under 30 (tt) | schematic, loop bench, step run |
| Model agreement on the step (%) | 2.32 | 3.19 | 2.29 | under 20 | schematic and model, step run |
| Reference spur (dBc) | -50.9 | -52.3 | -51.1 | under -35 | schematic, step run edge times |
| Failed checks of the logic bench | 0 | | | 0 | model, logic bench on the tt, ss and ff fits |

The header bias sums a PTAT and a CTAT share, so the frequency at fixed codes moves by +1.02/+0.10 %, +0.60/+1.03 %
and +0.88/-0.31 % from 25 C to -40 and 125 C at tt, ss and ff (schematic, dco_drift bench). At the slow crossing
with fast passives (ss, 25 C, 0.70 V, R and C x0.8) the lowest code reads 2.438 GHz, met, but a supply step from
0.700 to 0.665 V moves the oscillator by -73.6 MHz against the fine code's +-64 MHz, which stays open
(schematic, dco_ends and dco_supply rows of the CI run). Also open: the logic's flow, layout and area, the
mismatch and wire-load runs, the circuit and layout faults, the fixed load of device capacitance, the ring's start
and the ring's start from the product's joint enable at tt and ff.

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
