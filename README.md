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

RESULTS_TABLE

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
