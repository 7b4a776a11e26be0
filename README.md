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

The figures come from one `signoff run signoff/tumvane.toml` of this release (the run of 2026-12-21, CI's set of
benches in a clean clone). "Schematic" is the hand-written transistor netlist in ngspice; no figure here is
from the model or from an extracted layout yet. A limit that is not met, or a row that is not built yet, is
listed with its reason in `signoff/pending`.

The closed loop on transistors costs about 58 CPU minutes a corner, over the 30 minutes that the specification
allows, so the loop bench makes the specification's two split runs at every corner. The settling run takes the
oscillator and the divider as behavioural models fitted to transistor DCO runs at the corner, with the reference
receiver, header bias, TDC and output buffer on transistors. It starts from preset codes with a phase error of
1.25 UI. The step run has every block on transistors for ten reference cycles after a close in lock that carries
a 1 UI step (8 TDC steps). At ff both runs use a generated copy of the fast model card with `igcmod=0`, because
the kit's card collapses the time step in a TDC sampler there. The DCO at the preset codes moves by -0.08 MHz
on that copy.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Phase error that the loop starts from (UI) | 1.25 | 1.25 | 1.25 | 1.0 or more | schematic, loop bench, settling run |
| Peak phase error over the last ten reference cycles (UI) | 0.125 | 0.125 | 0.125 | 0.25 or less | schematic, loop bench, settling run |
| Supply power in lock at 4.0 GHz, analog blocks (mW) | 1.743 | 2.142 | 2.414 | under 30 (tt) | schematic, loop bench, step run |
| Cycles whose error moves half a UI or more (count slips) | 0 | 0 | 0 | 0 | schematic, loop bench, step run |
| Error taken back in ten cycles after the 1 UI step (UI) | 1 | 1 | 1 | 0.5 or more | schematic, loop bench, step run |
| Lowest frequency that any code reaches (GHz) | 1.687 | 2.321 | 1.495 | 3.0 or less | schematic, blocks bench |
| Highest frequency that any code reaches (GHz) | 6.078 | 4.944 | 7.227 | 4.0 or more | schematic, blocks bench |
| Widest gap in 3.0 to 4.0 GHz (MHz) | 0 | 0 | 0 | 0 | schematic, blocks bench |
| Least overlap of adjacent bands (%) | 33.25 | 30.98 | 33.83 | 20 or more | schematic, blocks bench |
| Outputs unknown after reset | 0 | | | 0 | Icarus run of the logic, logic bench |

The last two loop rows are the project's own rows for the step run, which must show the right count and a
correction of the right sign. The ff figures of the loop bench are on the generated card. K_DCO after
calibration, bandwidth, peaking, cold start, jitter, the reference spur and the model's agreement come with the
gain calibration and the model, and are pending.

The CI run that made these figures took 3,099 s of wall time on 8 cores. Its benches took 234 CPU minutes in all
(blocks 53, loop 181), over the budget of about 200 that a 2-core machine needs, because a loop deck cost 67 to
73 us per FinFET per time point with every core busy, against 45 to 61 us in runs on a lighter load. That item
is pending.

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
| `benches/` | ngspice block benches, sizing-table benches, behavioural stand-ins and the co-simulation wrapper |
| `rtl/` | Synthesisable SystemVerilog of the logic |
| `model/` | Event-driven C++ loop model around the Verilated logic, and its measurement code |
| `scripts/` | The tuning sweep, the closed-loop bench and the table generator |
| `tables/` | Generated gm/ID and delay tables |
| `tests/` | Logic testbenches, the logic bench around the model, model and unit tests, planted faults, project-written cases (`tests/cases/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review record, design failure notes and attempt records |
