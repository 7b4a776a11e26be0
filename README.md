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

The last clean-clone CI run (`.ci/run`, 2026-12-21, commit 17f1e5b) ended SIGNOFF OPEN: every row that the
blocks, model, loop and logic benches print is met at tt, ss and ff, both planted faults are caught, and what
failed is in `signoff/pending`. The run took 2,017 s of wall time, and its benches 132.9 CPU minutes, against a
budget of about 200. The datasheet gives every figure with the run that made it. "Schematic" is the hand-written transistor netlist in
ngspice, and "model" is the C++ loop model fitted to schematic runs at the corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency of any code (GHz) | 1.678 | 1.753 | 1.668 | 3.0 or less | schematic, blocks bench |
| Highest frequency of any code (GHz) | 6.068 | 5.036 | 7.275 | 4.0 or more | schematic, blocks bench |
| Least overlap of adjacent bands (%) | 33.23 | 33.28 | 33.27 | 20 or more | schematic, blocks bench |
| K_DCO error after calibration at 3.0 / 4.0 GHz (%) | 1.01 / 6.43 | 0.44 / 5.97 | 3.49 / 2.43 | 15 or less | model, model bench |
| Bandwidth at N = 12 / 16 (MHz) | 7.94 / 8.52 | 8.00 / 7.44 | 7.73 / 8.10 | 6 to 10 | model, model bench |
| Peaking at N = 12 / 16 (dB) | 0.65 / 0.66 | 0.70 / 0.68 | 0.69 / 0.76 | under 2 | model, model bench |
| Cold start to lock, worst N (us) | 9.76 | 9.83 | 9.95 | under 20 | model, model bench |
| Jitter at 4 GHz, 10 kHz to 100 MHz (ps) | 3.87 | 3.66 | 3.84 | under 5 | model, model bench |
| Peak phase error over the last ten cycles (UI) | 0.125 | 0.125 | 0.1875 | 0.25 or less | schematic, loop bench, settling run |
| Error taken back in ten cycles after a 1 UI step (UI) | 0.875 | 0.875 | 0.8125 | 0.5 or more | schematic, loop bench, step run |
| Power in lock at 4.0 GHz, analog blocks (mW) | 1.919 | 1.933 | 2.846 | under 30 (tt) | schematic, loop bench, step run |
| Model agreement on the step (%) | 1.49 | 6.69 | 2.72 | under 20 | schematic and model, step run |
| Reference spur (dBc) | -51.0 | -51.1 | -52.9 | under -35 | schematic, step run edge times |
| Failed checks of the logic bench | 0 | | | 0 | model, logic bench on fits at tt, ss, ff and four crossings |

Most of the jitter is the TDC's quantization (3.71 of 3.87 ps at tt, model), whose dead zone at integer N the
loop crosses in a limit cycle. Each ring node carries a fixed load of off PMOS overlap capacitance, which follows
neither the supply nor the passives, and the header bias sums a PTAT and a CTAT share, so the frequency at fixed
codes moves by +1.00/+0.07 %, +0.75/+0.74 % and +0.84/-0.22 % from 25 C to -40 and 125 C at tt, ss and ff
(schematic, dco_drift bench). At the slow crossing with fast passives the lowest code reads 2.319 GHz, and a
supply step from 0.700 to 0.665 V moves the oscillator by -36.8 MHz at the code searched there for 4.0 GHz, within
the fine code's +-64 MHz (schematic, dco_ends and dco_supply rows of the CI run). Still open, each in
`signoff/pending`: the logic's flow, layout, area and power, the mismatch and wire-load runs, the second circuit
fault and the layout fault, the ring's start from the part's joint enable, two misses of the crossing runs outside
the range, and the TDC sweep's bias start.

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
`make -j3 crossings` runs each block's bench at the specification's crossings, `make -j2 dco-fits` remakes the DCO
fit files at the corners and crossings that the logic bench reads, and `make tables` regenerates the gm/ID and
delay tables.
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
