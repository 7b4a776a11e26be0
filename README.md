# Tumvane

Tumvane is the clock generator of the PHY of a wide stacked-memory interface: an all-digital integer-N PLL that
makes 3.0 to 4.0 GHz from a 250 MHz reference (N = 12 to 16) at 0.7 V +-5 % and -40 to 125 C, on the ASAP7
predictive FinFET models. Its oscillator is a four-stage pseudo-differential ring that carries over the three-step
tuning hierarchy and the K_DCO calibration of an LC oscillator (*A Small-Area Solenoid Inductor Based Digitally
Controlled Oscillator*, Section III): a PMOS header bank takes the wide step, a switched MOS-capacitor bank the
mid step, switched loads the narrow step and the fine code with three dithered cells, and gain columns set how many
fine loads one LSB switches. The ring's eight phases are also the fine part of the time-to-digital converter. The
design is pre-layout: every figure below is from the schematic or from the model, as tagged.

```
 ref_in --> [ref_rx] --ckref--+--------------------------+---------------> logic clock
                              |                          |
                              v                          v
                 p[7:0] --> [tdc: 8 phase samplers   [tumvane_ctrl: retiming, phase word,
                 cnt    -->  + 10 count samplers] --> loop filter, MASH 1-1, gain decode,
                                                      modulus, registers]
                   ^    ^                                  |  wide mid narrow fine x gain dither m
                   |    |                                  v
 [header_bias] -vbp-> [dco: header bank, ring, mid bank, narrow loads,
                        fine x gain matrix, dithered cells, restorers] --p[7:0]--> [outbuf] --> clk_out (30 fF)
                   |    ^
                   |    +-- cnt, cnth -- [divider: TSPC counter modulo M, clocked by p0 and p4] <-- p0, p4, m
```

## Results

The figures come from one `signoff run signoff/tumvane.toml` of this release (the run of 2026-12-20, CI's set of
benches in a clean clone). "Schematic" is the hand-written transistor netlist in ngspice; no figure here is
from the model or from an extracted layout yet. A limit that is not met, or a row that is not built yet, is
listed with its reason in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Phase error that the transistor loop starts from (UI) | 1.25 | 1.25 | no value | 1.0 or more | schematic, loop bench |
| Peak phase error over the last ten reference cycles (UI) | 0.25 | 1.5 | no value | 0.25 or less | schematic, loop bench |
| Supply power in lock at 4.0 GHz, analog blocks (mW) | 1.742 | | | under 30 (tt) | schematic, loop bench |
| Lowest frequency that any code reaches (GHz) | 1.687 | 2.292 | 1.494 | 3.0 or less | schematic, blocks bench |
| Highest frequency that any code reaches (GHz) | 6.087 | 4.943 | 7.228 | 4.0 or more | schematic, blocks bench |
| Widest gap in 3.0 to 4.0 GHz (MHz) | 0 | 0 | 0 | 0 | schematic, blocks bench |
| Least overlap of adjacent bands (%) | 32.67 | 12.62 | 33.22 | 20 or more | schematic, blocks bench |
| Outputs unknown after reset | 0 | | | 0 | Icarus run of the logic, logic bench |

The ff loop run stops at 7.2 ns with a timestep collapse in ngspice, and the ss run does not settle within its 33
reference cycles because its preset codes were measured before the header bias had settled. Both rows stay
pending. At tt the whole transistor loop took 2,970 s of ngspice analysis time (833 FinFETs, 142 ns at a 2 ps maximum
step) after about 500 s of preset runs, over the 30 minutes a corner that the specification allows, so the
specification's split runs are the next step. The CI run that made these figures took 3,826 s of wall time. K_DCO after calibration, bandwidth, peaking, cold start, jitter, the reference spur and the
model's agreement come with the gain calibration and the model, and are pending.

## Set-up and use

The project needs the machine's EDA tools (ngspice 45 with OSDI, Icarus Verilog, Verilator, Yosys with
read_slang, python3) and the ASAP7 kit under `$PDK_ROOT` (default /opt/pdk). It also needs `signoff`, the
sign-off command installed on the machine: it runs the benches at the typical, slow and fast corners and holds
every figure to the specification. Only a run that ends `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed is listed, with its reason, in `signoff/pending`.

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Builds the logic and runs the main job: the closed loop on transistors at the typical corner, printing its results |
| `make test` | Builds the logic and runs every test that CI runs (logic testbenches, lint, synthesis, unit tests of the measurement scripts) |

CI runs `.ci/run`: it installs what the machine lacks, builds from source, runs `make test`, prints
`signoff/pending` and runs `signoff run signoff/tumvane.toml` whole.

Other targets: `make bench-NAME` runs one block bench at the typical corner (NAME is ref_rx, header_bias, dco,
divider, tdc or outbuf; `CORNER=ss` or `ff` selects another corner), `make blocks` runs the tuning sweep,
`make loop-behavioural` closes the loop on behavioural blocks, and `make tables` regenerates the gm/ID and delay
tables.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block |
| `benches/` | ngspice block benches, sizing-table benches, behavioural stand-ins and the co-simulation wrapper |
| `rtl/` | Synthesisable SystemVerilog of the logic |
| `scripts/` | The tuning sweep, the closed-loop bench and the table generator |
| `tables/` | Generated gm/ID and delay tables |
| `tests/` | Logic testbenches, unit tests, project-written cases (`tests/cases/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review record, design failure notes and attempt records |
