#!/usr/bin/env python3
# ============================================================================
# tumvane_bench.py   DCO range and closed-loop benches on transistors
# ============================================================================

import argparse
import importlib.util
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Loop run settings
# ----------------------------------------------------------------------------

N_LOOP          = 16
F_REF           = 250e6
T_REF           = 1.0 / F_REF
REF_DELAY       = 1.0e-9          # first reference edge
REF_EDGE        = 50e-12
MAX_STEP        = 2e-12           # 5 ps collapses the step with the transistor ring and TSPC counters
DAC_EDGE        = 20e-12
BRIDGE_DELAY    = 1e-12
MEASURE_CYCLES  = 10
POWER_ON_EDGES  = 3               # wrapper reset and its synchroniser
CLOCK_LOAD      = 1.0e-15         # clock-tree root buffer input (BUFx4f A pin)
FLOP_D_LOAD     = 0.56e-15        # retiming flop D pin (DFFLQNx1)
SPINE_LOAD      = 30e-15
# CPU seconds per FinFET per nominal point (stop time over maximum step). The split runs took
# 45 to 61 us at tt, ss and ff with the machine loaded, because logic and divider edges add
# points beyond the nominal count.
COST_MEASURED   = 60e-6
CPU_LIMIT       = 1800.0          # one run, 30 CPU-min


class Run:
    """One closed-loop run: its blocks, logic presets and length in reference cycles."""

    def __init__(self, name, behavioural, restart_offset, restart_wait, settle_cycles, max_step,
                 method="trap"):
        self.name = name
        self.behavioural = set(behavioural)
        self.restart_offset = restart_offset      # eighths of a UI
        self.restart_wait = restart_wait          # the loop closes at this cycle
        self.settle_cycles = settle_cycles        # closed cycles before the measured ten
        self.max_step = max_step
        self.method = method


# Both split runs preset the logic past its restart wait, so the loop closes at cycle 3
# (25 ns, after the header bias has settled at ss). They integrate with gear, which carried
# them through reference edges where trap collapsed the time step.

# settling run: fitted oscillator and divider, from preset codes and a 1.25 UI error
SETTLE_RUN = Run("settle", {"dco", "divider"}, restart_offset=10, restart_wait=3,
                 settle_cycles=14, max_step=MAX_STEP, method="gear")

# ten cycles on transistors, started in lock, with a step of 8 TDC steps at the close
STEP_RUN = Run("step", set(), restart_offset=8, restart_wait=3, settle_cycles=0, max_step=MAX_STEP,
               method="gear")

COUNT_SLIP_EIGHTHS = 4            # a cycle's error moving half a UI or more is a count error

BLOCKS = ["ref_rx", "header_bias", "dco", "divider", "tdc", "outbuf"]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"

CORNERS = {
    "tt": dict(process="TT", vdd=0.70,  temp=25,  rscale=1.0, cscale=1.0, cwire=0.15e-15),
    "ss": dict(process="SS", vdd=0.665, temp=125, rscale=1.2, cscale=1.2, cwire=0.15e-15),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8, cwire=0.15e-15),
}


def bus(name, width):
    return [f"{name}{i}" for i in range(width)]


DCO_CODE_NODES = bus("w", 3) + bus("m", 4) + bus("n", 4) + bus("f", 30) + bus("d", 15)
LOGIC_INPUTS   = ["ckref", "reset_n"] + bus("th", 8) + bus("cs", 5) + bus("chs", 5)
LOGIC_OUTPUTS  = DCO_CODE_NODES + bus("md", 5) + ["div_rst", "dco_en"]


class BenchError(Exception):
    pass


def say(text):
    print(text, flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

class Corner:
    def __init__(self, behavioural_name=None):
        if behavioural_name:
            self.name = behavioural_name
            spec = CORNERS[behavioural_name]
            base = Path(os.environ.get("TMPDIR", "/tmp")) / "tumvane_bench"
            self.run_dir = base / f"loop_behavioural_{behavioural_name}"
            self.run_dir.mkdir(parents=True, exist_ok=True)
            self.vdd, self.temp = spec["vdd"], spec["temp"]
            self.rscale, self.cscale, self.cwire = spec["rscale"], spec["cscale"], spec["cwire"]
            self.header = self.run_dir / "header.sp"
            self.header.write_text(
                f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{spec['process']}.pm\n"
                f".option seed=1\n"
                f".temp {self.temp}\n"
                f".param vdd={self.vdd} rscale={self.rscale} cscale={self.cscale} cwire={self.cwire}\n")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            self.netlist = Path(netlist) if netlist else None
            return
        try:
            self.name    = os.environ["SIGNOFF_CORNER"]
            self.header  = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.run_dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd     = float(os.environ["SIGNOFF_VDD"])
            self.temp    = float(os.environ["SIGNOFF_TEMP"])
            self.rscale  = float(os.environ["SIGNOFF_RSCALE"])
            self.cscale  = float(os.environ["SIGNOFF_CSCALE"])
            self.cwire   = float(os.environ["SIGNOFF_CWIRE"])
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set")
        except ValueError as garbled:
            raise BenchError(f"corner setting is not a number: {garbled}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.run_dir.mkdir(parents=True, exist_ok=True)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

DONE_MARK = "tumvane_run_complete"


def control_head(method="trap"):
    return [".control", f"pre_osdi {OSDI}", "set num_threads=1", "option klu", f"option method={method}"]


def control_tail():
    return ["rusage all", f"echo {DONE_MARK}", ".endc", ".end"]


def run_ngspice(deck, log):
    """Run one deck in its own folder and return the log text."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    if status.returncode != 0:
        raise BenchError(f"ngspice exited with {status.returncode} on {deck.name}, see {log}")
    if DONE_MARK not in text:
        raise BenchError(f"ngspice stopped before the end of {deck.name}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.I) or "simulation interrupted" in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck.name}")
    return text


def analysis_time(text):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise BenchError("no analysis time in the ngspice log")
    return float(found[-1])


def measured(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not found:
        raise BenchError(f"no value of {name} in the ngspice log")
    return float(found[-1])


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def subckt_bodies(paths):
    """Map subckt name to (ports, body lines) over the given files."""
    bodies, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text(errors="replace").splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                bodies[current] = (ports, [])
            elif key == ".ends":
                current = None
            elif current:
                bodies[current][1].append(words)
    return bodies


def finfet_count(bodies, cell, memo=None):
    memo = {} if memo is None else memo
    cell = cell.lower()
    if cell in memo:
        return memo[cell]
    if cell not in bodies:
        raise BenchError(f"subckt {cell} is not in the netlist")
    total = 0
    for words in bodies[cell][1]:
        kind = words[0][0].lower()
        if kind == "n":
            total += 1
        elif kind == "x":
            plain = [w for w in words[1:] if "=" not in w]
            total += finfet_count(bodies, plain[-1], memo)
    memo[cell] = total
    return total


# ----------------------------------------------------------------------------
# DCO sweep (blocks bench and loop preset)
# ----------------------------------------------------------------------------

def dco_sweep_module():
    path = ROOT / "scripts" / "dco_sweep.py"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    sys.dont_write_bytecode = True
    spec = importlib.util.spec_from_file_location("dco_sweep", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_blocks(corner):
    sweep = dco_sweep_module()
    start = time.time()
    try:
        bands = sweep.sweep(corner)
        figures = sweep.range_figures(bands)
    except sweep.SweepError as failure:
        raise BenchError(f"DCO sweep: {failure}")
    for name in ("range_low_ghz", "range_high_ghz", "range_gap_mhz", "band_overlap_pct"):
        if name not in figures or figures[name] is None or not math.isfinite(figures[name]):
            raise BenchError(f"the DCO sweep gave no {name}")
        figure(name, figures[name])
    cpu = figures.get("cpu_s")
    if cpu is None:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figure("blocks_cpu_s", cpu)
    say(f"blocks wall time: {time.time() - start:.0f} s")


# ----------------------------------------------------------------------------
# Preset codes
# ----------------------------------------------------------------------------

GAIN_START    = 16
K_DCO_TARGET  = 2e6               # Hz per fine LSB, the loop gains are sized for it

BEHAVIOURAL_DCO = dict(f_wide0=2.6, wide_ratio=1.15, mid_step=0.03, narrow_step=0.010, k_unit=0.125e-3)


def behavioural_frequency(wide, mid, narrow, fine, gain):
    p = BEHAVIOURAL_DCO
    columns = sum(1 << j for j in range(5) if gain >> j & 1)
    loads = columns * fine + (31 - columns) * 32 + 31
    return (p["f_wide0"] * p["wide_ratio"] ** wide * (1 + p["mid_step"] * (mid - 8))
            + p["narrow_step"] * (narrow - 8) + p["k_unit"] * (loads - 1023)) * 1e9


def behavioural_preset(target):
    gain = 16
    best = None
    for wide in range(8):
        for mid in range(16):
            for narrow in range(16):
                error = abs(behavioural_frequency(wide, mid, narrow, 32, gain) - target)
                if best is None or error < best[0]:
                    best = (error, wide, mid, narrow)
    _, wide, mid, narrow = best
    k_dco = BEHAVIOURAL_DCO["k_unit"] * 1e9 * gain
    exact = 32 + (target - behavioural_frequency(wide, mid, narrow, 32, gain)) / k_dco
    fine = max(0, min(63, int(math.floor(exact))))
    fraction = max(0, min(31, int(round((exact - fine) * 32))))
    return dict(wide=wide, mid=mid, narrow=narrow, fine=fine, fraction=fraction, gain=gain,
                frequency=behavioural_frequency(wide, mid, narrow, fine, gain) + fraction / 32 * k_dco,
                k_dco=k_dco, source="behavioural model formula")


def transistor_preset(corner, target):
    """Codes nearest the target from three short DCO runs at this corner."""
    sweep = dco_sweep_module()
    work = corner.run_dir / "preset"
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    def frequencies(codes, f_min=2.2e9, **coarse):
        try:
            found = sweep.measure(corner.header, corner.netlist, work, codes, f_min=f_min, **coarse)
        except sweep.SweepError as failure:
            raise BenchError(f"DCO measurement: {failure}")
        if len(found) != len(codes):
            raise BenchError("the DCO measurement returned the wrong number of frequencies")
        return found

    # Wide code nearest the target at the centre of its mid and narrow range. The probe only
    # picks a wide code, so it counts three periods and waits 3 ns after each wide step, far
    # less than the 11 ns that a band reading needs at ss.
    centre = [(wide, 8, 8, 32, GAIN_START, 1) for wide in range(8)]
    wide_f = frequencies(centre, f_min=[1.6e9, 2.0e9] + [2.4e9] * 6, periods=3, settle_wide=3e-9)
    wide = min(range(8), key=lambda w: abs(wide_f[w] - target))

    # mid code, period taken as linear in the code between measured points
    mids = [0, 4, 8, 12, 15]
    mid_f = frequencies([(wide, m, 8, 32, GAIN_START, 1) for m in mids])
    def mid_estimate(mid):
        for (m0, f0), (m1, f1) in zip(zip(mids, mid_f), zip(mids[1:], mid_f[1:])):
            if m0 <= mid <= m1:
                return 1 / (1 / f0 + (1 / f1 - 1 / f0) * (mid - m0) / (m1 - m0))
    mid = min(range(16), key=lambda m: abs(mid_estimate(m) - target))

    # band ends and gain at the chosen band
    band_f = frequencies([(wide, mid, 0, 32, GAIN_START, 1), (wide, mid, 15, 32, GAIN_START, 1),
                          (wide, mid, 8, 16, GAIN_START, 1), (wide, mid, 8, 48, GAIN_START, 1)])
    k_start = (band_f[3] - band_f[2]) / 32
    if k_start <= 0:
        raise BenchError(f"the fine code does not raise the frequency ({k_start / 1e6:.3f} MHz/LSB)")
    gain = max(8, min(31, round(GAIN_START * K_DCO_TARGET / k_start)))
    band = dict(wide=wide, mid=mid, f_low=band_f[0], f_high=band_f[1])
    try:
        chosen = sweep.preset([band], target, gain=gain)
    except sweep.SweepError as failure:
        raise BenchError(f"preset: {failure}")
    k_dco = k_start * gain / GAIN_START
    exact = 32 + (target - chosen["frequency"]) / k_dco
    fine = max(0, min(63, int(math.floor(exact))))

    # one run at the chosen codes, because the interpolation above leaves a few MHz
    check_fine = fine
    check_f = frequencies([(wide, mid, chosen["narrow"], check_fine, gain, 1)])[0]
    exact = check_fine + (target - check_f) / k_dco
    fine = max(0, min(63, int(math.floor(exact))))
    fraction = max(0, min(31, int(round((exact - fine) * 32))))

    say("preset runs: wide " + ", ".join(f"{w}: {f / 1e9:.3f}" for w, f in enumerate(wide_f)) + " GHz")
    say(f"preset runs: wide {wide}, mid " + ", ".join(f"{m}: {f / 1e9:.3f}" for m, f in zip(mids, mid_f)) + " GHz")
    say(f"preset runs: wide {wide} mid {mid}, narrow 0 to 15 spans {band_f[0] / 1e9:.4f} to "
        f"{band_f[1] / 1e9:.4f} GHz, K_DCO {k_start / 1e6:.3f} MHz/LSB at G = {GAIN_START}")
    say(f"preset runs: check at the chosen codes {check_f / 1e9:.4f} GHz")
    say(f"preset runs: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before:.0f} s CPU")
    return dict(wide=wide, mid=mid, narrow=chosen["narrow"], fine=fine, fraction=fraction, gain=gain,
                frequency=check_f + (fine + fraction / 32 - check_fine) * k_dco, k_dco=k_dco,
                fit_hz=check_f, fit_fine=check_fine, fit_dither=1, source="transistor DCO runs")


def fitted_dco(preset):
    """dco_behav parameters that give the transistor DCO's frequency and gain at the preset codes."""
    shape = BEHAVIOURAL_DCO
    gain = preset["gain"]
    k_unit = preset["k_dco"] / gain / 1e9
    loads = gain * (preset["fit_fine"] + preset["fit_dither"]) + 33 * (31 - gain)
    band = preset["fit_hz"] / 1e9 - k_unit * (loads - 1023) - shape["narrow_step"] * (preset["narrow"] - 8)
    scale = shape["wide_ratio"] ** preset["wide"] * (1 + shape["mid_step"] * (preset["mid"] - 8))
    # the shape goes to the deck too, so the fit never rests on the subcircuit's defaults
    return dict(f_wide0=band / scale, wide_ratio=shape["wide_ratio"], mid_step=shape["mid_step"],
                narrow_step=shape["narrow_step"], k_unit=k_unit)


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def build_logic(folder, preset, run):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    lines = [
        f"`define PRESET_N              {N_LOOP}",
        f"`define PRESET_WIDE           {preset['wide']}",
        f"`define PRESET_MID            {preset['mid']}",
        f"`define PRESET_NARROW         {preset['narrow']}",
        f"`define PRESET_FINE           {preset['fine']}",
        f"`define PRESET_FRAC           {preset['fraction']}",
        f"`define PRESET_GAIN           {preset['gain']}",
        f"`define PRESET_RESTART_OFFSET {run.restart_offset}",
        f"`define PRESET_CLOSE_CYCLE    0",
        f"`define PRESET_RESTART_WAIT   {run.restart_wait}",
        f"`define PRESET_LOG            \"loop_log.txt\"",
    ]
    (folder / "preset.vh").write_text("\n".join(lines) + "\n")
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    wrapper = ROOT / "benches" / "cosim" / "tumvane_cosim.sv"
    if not sources or not wrapper.is_file():
        raise BenchError("the logic sources or the co-simulation wrapper are missing")
    status = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "tumvane_cosim",
                             "-o", str(folder / "tumvane.vvp"), *sources, str(wrapper)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if status.returncode != 0:
        raise BenchError("iverilog failed:\n" + status.stdout + status.stderr)


# ----------------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------------

def block_name(block, behavioural):
    return f"{block}_behav" if block in behavioural else block


def loop_deck(corner, run, folder, stop_time, window, dco_params=None, header=None):
    behavioural = run.behavioural
    start, stop = window
    lines = [f"Tumvane closed loop, N = {N_LOOP}, corner {corner.name}, {run.name} run",
             f".include {header or corner.header}"]
    if set(BLOCKS) - behavioural:
        lines.append(f".include {corner.netlist}")
    for block in sorted(behavioural):
        lines.append(f".include {ROOT / 'benches' / 'behavioural' / (block + '_behav.sp')}")
    dco_fit = ""
    if dco_params and "dco" in behavioural:
        dco_fit = " " + " ".join(f"{key}={value:.8g}" for key, value in dco_params.items())

    lines += ["", "* supplies, one per block"]
    for block in BLOCKS:
        lines.append(f"Vdd_{block:<12} vdd_{block:<12} 0 {{vdd}}")
    lines.append("Vtie_high        tie_high         0 {vdd}")

    # A pulse source's corners are breakpoints, and the OSDI devices collapsed the time step
    # at them, so the reference is a smooth square wave with 50 ps edges (10 to 90 %).
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * F_REF * REF_EDGE)
    lines += ["", "* reference through 100 ohm, 50 ps edges",
              f"Bref     ref_src  0  V = {{vdd}}*0.5*(1 + tanh({sharpness:.4g}*sin(2*pi*{F_REF:g}"
              f"*(time - {REF_DELAY + REF_EDGE / 2:g}))))",
              "Rref     ref_src  ref_in  {100*rscale}"]

    lines += ["", "* analog blocks",
              f"Xref_rx  ref_in ckref vdd_ref_rx 0 {block_name('ref_rx', behavioural)}",
              f"Xheader  dco_en vbp vdd_header_bias 0 {block_name('header_bias', behavioural)}",
              "Xdco     dco_en vbp " + " ".join(DCO_CODE_NODES) + " " + " ".join(bus("p", 8))
              + f" vdd_dco 0 {block_name('dco', behavioural)}{dco_fit}",
              "Xdivider p0 p4 " + " ".join(bus("md", 5)) + " div_rst " + " ".join(bus("cnt", 5))
              + " " + " ".join(bus("cnth", 5)) + f" ckdiv vdd_divider 0 {block_name('divider', behavioural)}",
              "Xtdc     ckref " + " ".join(bus("p", 8)) + " " + " ".join(bus("cnt", 5)) + " "
              + " ".join(bus("cnth", 5)) + " " + " ".join(bus("th", 8)) + " " + " ".join(bus("cs", 5))
              + " " + " ".join(bus("chs", 5)) + f" vdd_tdc 0 {block_name('tdc', behavioural)}",
              f"Xoutbuf  p0 p4 clk_out vdd_outbuf 0 {block_name('outbuf', behavioural)}",
              f"Cspine   clk_out 0 {{{SPINE_LOAD:g}*cscale}}"]

    lines += ["", "* logic input pins"]
    lines.append(f"Cl_ckref ckref 0 {{{CLOCK_LOAD:g}*cscale}}")
    for node in bus("th", 8) + bus("cs", 5) + bus("chs", 5):
        lines.append(f"Cl_{node:<5} {node:<5} 0 {{{FLOP_D_LOAD:g}*cscale}}")

    lines += ["", "* logic, Icarus through d_cosim; its supply is not simulated",
              f".model to_logic   adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
              f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
              f".model from_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
              f"t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}",
              f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{folder / 'tumvane.vvp'}\"] "
              f"delay={BRIDGE_DELAY:g}"]
    logic_in = ["tie_high" if n == "reset_n" else n for n in LOGIC_INPUTS]
    lines.append("Ato_logic   [" + " ".join(logic_in) + "]")
    lines.append("+           [" + " ".join("l_" + n for n in LOGIC_INPUTS) + "] to_logic")
    lines.append("Alogic      [" + " ".join("l_" + n for n in LOGIC_INPUTS) + "]")
    lines.append("+           [" + " ".join("l_" + n for n in LOGIC_OUTPUTS) + "] logic")
    lines.append("Afrom_logic [" + " ".join("l_" + n for n in LOGIC_OUTPUTS) + "]")
    lines.append("+           [" + " ".join(LOGIC_OUTPUTS) + "] from_logic")

    lines += ["", "* run"] + control_head(run.method)
    lines.append("save " + " ".join(f"i(Vdd_{b})" for b in BLOCKS) + " v(ckref) v(p0) v(clk_out)")
    lines.append(f"tran 1p {stop_time:.4g} 0 {run.max_step:g} uic")
    for block in BLOCKS:
        lines.append(f"meas tran i_{block} avg i(Vdd_{block}) from={start:.6g} to={stop:.6g}")
    lines.append(f"meas tran out_rise1 when v(clk_out)={corner.vdd / 2:g} rise=1 from={start:.6g}")
    lines.append(f"meas tran out_rise2 when v(clk_out)={corner.vdd / 2:g} rise={N_LOOP * MEASURE_CYCLES + 1} from={start:.6g}")
    lines.append("let out_span = out_rise2 - out_rise1")
    lines.append("print out_span")
    lines += control_tail()
    return "\n".join(lines) + "\n"


def read_log(path):
    if not path.is_file():
        raise BenchError(f"the logic wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 11:
            raise BenchError(f"unparsed line in {path.name}: {line!r}")
        try:
            values = [int(w) for w in words]
        except ValueError:
            raise BenchError(f"unparsed line in {path.name}: {line!r}")
        keys = ("cycle", "time_ps", "count", "phi", "word", "reference", "error",
                "fine", "fraction", "dither", "closed")
        rows.append(dict(zip(keys, values)))
    return rows


def closed_rows(rows, least):
    """Index of the first closed cycle; the loop must stay closed for at least `least` cycles."""
    closed = [i for i, r in enumerate(rows) if r["closed"]]
    if not closed:
        raise BenchError("the loop never closed")
    first = closed[0]
    if any(not r["closed"] for r in rows[first:]):
        raise BenchError("the loop opened again after it closed")
    if len(rows) - first < least:
        raise BenchError(f"only {len(rows) - first} closed cycles, {least} needed")
    return first


def error_figures(rows, settle_cycles=SETTLE_RUN.settle_cycles // 2):
    """First closed cycle, start error and peak error of the last cycles, in UI."""
    first = closed_rows(rows, MEASURE_CYCLES + settle_cycles)
    start_error = abs(rows[first]["error"]) / 8
    lock_error = max(abs(r["error"]) for r in rows[-MEASURE_CYCLES:]) / 8
    return first, start_error, lock_error


def step_figures(rows):
    """Count slips and the error taken back after the step, from the closed cycles.

    Between two reference edges the reference phase advances by exactly 8N eighths, so a
    count that is wrong by one ring cycle moves the error by 8 eighths, far more than the
    loop corrects in one cycle.
    """
    first = closed_rows(rows, MEASURE_CYCLES)
    errors = [r["error"] for r in rows[first:]]
    slips = sum(1 for a, b in zip(errors, errors[1:]) if abs(b - a) >= COUNT_SLIP_EIGHTHS)
    step = errors[0]
    if step == 0:
        raise BenchError("the step run started with no phase error")
    taken_back = (step - errors[-1]) / 8 * (1 if step > 0 else -1)
    return dict(count_slips=slips, step_ui=abs(step) / 8, step_end_ui=abs(errors[-1]) / 8,
                step_correction_ui=taken_back)


def latency_cycles(rows, first):
    """Reference cycles from a sample to the code that it sets, read at the loop close.

    The code registered at the close edge is the first to move; the first later row whose
    error differs from the start error holds the sample that it first reached.
    """
    start = rows[first]["error"]
    for k in range(first + 1, len(rows)):
        if rows[k]["error"] != start:
            return k - first - 1
    return None


# ----------------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------------

# At FF and -40 C the loop decks collapse their time step in a TDC sampler on the kit's card,
# and run through on a copy with igcmod=0, which drops the gate-tunnelling current. The loop
# runs alone use that generated copy. Every other bench keeps the kit's card.
GATE_CURRENT_OFF = ("7nm_FF.pm",)


def loop_header(corner):
    """The corner's header, or a copy whose model card has the gate current switched off."""
    text = corner.header.read_text()
    found = re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I)
    cards = [Path(path) for path in found if Path(path).name in GATE_CURRENT_OFF]
    if not cards:
        return corner.header, None
    card = cards[0]
    if not card.is_file():
        raise BenchError(f"missing model card {card}")
    original = card.read_text()
    changed, count = re.subn(r"(\bigcmod\s*=\s*)1\b", r"\g<1>0", original)
    if count == 0:
        raise BenchError(f"{card.name} has no igcmod = 1 to switch off")
    copy = corner.run_dir / f"{card.stem}_igcmod0{card.suffix}"
    copy.write_text(f"* Generated by tumvane_bench.py from {card}: igcmod = 0 in {count} models, "
                    f"for the loop runs alone.\n" + changed)
    header = corner.run_dir / "header_loop.spice"
    header.write_text(text.replace(str(card), str(copy)))
    return header, f"{card.name} with igcmod = 0 in {count} models (generated copy)"

def edge_time(k):
    """Time of reference edge k, counted from 1."""
    return REF_DELAY + REF_EDGE / 2 + (k - 1) * T_REF


def loop_run(corner, run, preset, dco_params=None, header=None):
    """Build, cost and run one closed-loop deck in its own folder; return its log rows and text."""
    folder = corner.run_dir / run.name
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder, preset, run)

    last_cycle = run.restart_wait + run.settle_cycles + MEASURE_CYCLES
    edges = POWER_ON_EDGES + last_cycle + 1
    stop_time = edge_time(edges) + T_REF / 4
    window = (edge_time(edges - MEASURE_CYCLES), edge_time(edges))

    # cost before the run, from the measured figure
    transistor_blocks = [b for b in BLOCKS if b not in run.behavioural]
    finfets = 0
    if transistor_blocks:
        bodies = subckt_bodies([corner.netlist])
        finfets = sum(finfet_count(bodies, b) for b in transistor_blocks)
    points = stop_time / run.max_step
    estimate = finfets * COST_MEASURED * points
    say(f"{run.name} run: {last_cycle + 1} logged cycles, {stop_time * 1e9:.0f} ns, {points:.0f} points at "
        f"{run.max_step * 1e12:.0f} ps, {finfets} FinFETs, estimate {estimate / 60:.1f} CPU-min at "
        f"{COST_MEASURED * 1e6:.0f} us per FinFET per nominal point")
    if estimate > CPU_LIMIT:
        raise BenchError(f"the {run.name} run would take {estimate / 60:.0f} CPU-min, over "
                         f"{CPU_LIMIT / 60:.0f}")

    deck = folder / "loop.cir"
    deck.write_text(loop_deck(corner, run, folder, stop_time, window, dco_params, header))
    log_file = folder / "loop_log.txt"
    if log_file.exists():
        log_file.unlink()
    text = run_ngspice(deck, folder / "loop.log")
    cpu = analysis_time(text)

    rows = read_log(log_file)
    if not rows:
        raise BenchError(f"the {run.name} run logged no cycle")
    first_edge = round((rows[0]["time_ps"] * 1e-12 - edge_time(1)) / T_REF) + 1
    expected = list(range(edges - first_edge + 1))
    cycles = [r["cycle"] for r in rows]
    if cycles != expected:
        raise BenchError(f"the {run.name} log holds cycles {cycles[0]}..{cycles[-1]} ({len(rows)} rows), "
                         f"expected 0..{expected[-1]}")
    for k, r in enumerate(rows):
        if abs(r["time_ps"] * 1e-12 - edge_time(first_edge + k)) > T_REF / 4:
            raise BenchError(f"cycle {r['cycle']} is logged at {r['time_ps']} ps, off the reference edges")

    points_run = re.findall(r"Transient timepoints\s*=\s*(\d+)", text)
    per_device = cpu / (finfets * points) * 1e6 if finfets else 0.0
    say(f"{run.name} run: estimate {estimate:.0f} s, measured {cpu:.0f} s, {per_device:.1f} us per FinFET per "
        f"nominal point" + (f", {points_run[-1]} time points" if points_run else ""))
    return dict(rows=rows, text=text, cpu=cpu, finfets=finfets)


def print_rows(title, rows):
    say("")
    say(f"{title} (phase error in eighths of a UI; fine code with fraction in 1/32):")
    say(f"{'cycle':>6} {'time_ns':>8} {'count':>6} {'phi':>4} {'error':>6} {'fine':>8} {'dither':>7} {'closed':>7}")
    for r in rows:
        say(f"{r['cycle']:>6} {r['time_ps'] / 1000:>8.2f} {r['count']:>6} {r['phi']:>4} {r['error']:>6} "
            f"{r['fine'] + r['fraction'] / 32:>8.3f} {r['dither']:>7} {r['closed']:>7}")
    say("")


def print_power(corner, result):
    powers = {block: -measured(result["text"], f"i_{block}") * corner.vdd * 1e3 + 0.0 for block in BLOCKS}
    figure("power_mw", sum(powers.values()))
    for block in BLOCKS:
        figure(f"power_{block}_mw", powers[block])
    out_period = measured(result["text"], "out_span") / (N_LOOP * MEASURE_CYCLES)
    say(f"clk_out over the last ten reference cycles: {1e-9 / out_period:.4f} GHz "
        f"(target {N_LOOP * F_REF / 1e9:.3f} GHz)")


def compare_card(corner, header, preset):
    """Frequency at the preset codes on the generated card, against the kit card's preset run."""
    sweep = dco_sweep_module()
    codes = (preset["wide"], preset["mid"], preset["narrow"], preset["fit_fine"], preset["gain"],
             preset["fit_dither"])
    try:
        found = sweep.measure(header, corner.netlist, corner.run_dir / "card_check", [codes], f_min=2.5e9)
    except sweep.SweepError as failure:
        raise BenchError(f"DCO run on the generated card: {failure}")
    shift = (found[0] - preset["fit_hz"]) / 1e6
    say(f"generated card: {found[0] / 1e9:.4f} GHz at the preset codes against {preset['fit_hz'] / 1e9:.4f} GHz "
        f"on the kit card")
    figure("card_shift_mhz", shift)


def preset_codes(corner, codes):
    if codes:
        keys = ("wide", "mid", "narrow", "fine", "fraction", "gain")
        return dict(zip(keys, codes), source="given on the command line")
    return transistor_preset(corner, N_LOOP * F_REF)


def bench_loop(corner, codes=None):
    """Split runs: the settling run on the fitted oscillator and divider, and ten transistor cycles."""
    say(f"corner: {corner.name}, run folder {corner.run_dir}")
    preset = preset_codes(corner, codes)
    say("preset: wide {wide}, mid {mid}, narrow {narrow}, fine {fine} + {fraction}/32, gain {gain} "
        "({source})".format(**preset))
    dco_params = fitted_dco(preset) if "fit_hz" in preset else None
    if dco_params:
        say(f"settling run oscillator: f_wide0 {dco_params['f_wide0']:.6f} GHz, k_unit "
            f"{dco_params['k_unit'] * 1e6:.3f} kHz per unit load, fitted at the preset codes")
    else:
        say("settling run oscillator: behavioural defaults, no transistor fit (trial codes)")

    header, card = loop_header(corner)
    if card:
        say(f"model card of both loop runs: {card}")
        if "fit_hz" in preset:
            compare_card(corner, header, preset)

    runs = [(SETTLE_RUN, dco_params), (STEP_RUN, None)]
    with ThreadPoolExecutor(max(1, min(len(runs), len(os.sched_getaffinity(0))))) as pool:
        futures = [pool.submit(loop_run, corner, run, preset, params, header) for run, params in runs]
    results, failures = {}, []
    for (run, _), future in zip(runs, futures):
        try:
            results[run.name] = future.result()
        except BenchError as failure:
            failures.append(f"{run.name} run: {failure}")

    settle = results.get("settle")
    if settle:
        print_rows("settling run, fitted oscillator and divider", settle["rows"])
        _, start_error, lock_error = error_figures(settle["rows"])
        figure("start_error_ui", start_error)
        figure("lock_error_ui", lock_error)
        figure("settle_cpu_s", settle["cpu"])

    step = results.get("step")
    if step:
        print_rows("step run, every block on transistors", step["rows"])
        found = step_figures(step["rows"])
        figure("count_slips", found["count_slips"])
        figure("step_ui", found["step_ui"])
        figure("step_end_ui", found["step_end_ui"])
        figure("step_correction_ui", found["step_correction_ui"])
        print_power(corner, step)
        figure("step_cpu_s", step["cpu"])
        figure("loop_finfets", step["finfets"])
        say("power: analog blocks only, over the step run's ten cycles; the logic supply is not simulated")

    if failures:
        raise BenchError("; ".join(failures))
    figure("loop_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def bench_behavioural(corner, chosen, codes=None):
    """One run with the chosen blocks behavioural, for trials of the logic and the wiring."""
    say(f"corner: {corner.name}, run folder {corner.run_dir}")
    say("blocks as behavioural models: " + ", ".join(sorted(chosen)))
    if codes:
        preset = preset_codes(corner, codes)
    elif "dco" in chosen:
        preset = behavioural_preset(N_LOOP * F_REF)
    else:
        preset = transistor_preset(corner, N_LOOP * F_REF)
    say("preset: wide {wide}, mid {mid}, narrow {narrow}, fine {fine} + {fraction}/32, gain {gain} "
        "({source})".format(**preset))
    run = Run("behavioural", chosen, restart_offset=10, restart_wait=8, settle_cycles=14, max_step=MAX_STEP)
    result = loop_run(corner, run, preset)
    print_rows("behavioural run", result["rows"])
    first, start_error, lock_error = error_figures(result["rows"])
    lag = latency_cycles(result["rows"], first)
    figure("start_error_ui", start_error)
    figure("lock_error_ui", lock_error)
    say("latency seen: " + ("not resolved" if lag is None else f"{lag} reference cycle(s)"))


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Tumvane command benches")
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--behavioural", nargs="?", const="all", default="",
                        help="run the loop with behavioural blocks (all, or a comma list)")
    parser.add_argument("--codes", help="preset codes wide,mid,narrow,fine,fraction,gain in place of "
                        "the DCO runs, for trial runs")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the behavioural run when no sign-off environment is set")
    args = parser.parse_args()
    try:
        codes = None
        if args.codes:
            codes = [int(x) for x in args.codes.split(",")]
            if len(codes) != 6:
                raise BenchError("--codes takes six numbers")
        if args.bench == "blocks":
            if args.behavioural:
                raise BenchError("the blocks bench has no behavioural mode")
            bench_blocks(Corner())
            return 0
        if args.behavioural:
            chosen = set(BLOCKS) if args.behavioural == "all" else set(args.behavioural.split(","))
            unknown = chosen - set(BLOCKS)
            if unknown:
                raise BenchError(f"unknown blocks {sorted(unknown)}")
            corner = Corner() if "SIGNOFF_DIR" in os.environ else Corner(args.corner)
            if chosen != set(BLOCKS) and corner.netlist is None:
                raise BenchError("a mixed run needs SIGNOFF_NETLIST for its transistor blocks")
            bench_behavioural(corner, chosen, codes)
        else:
            bench_loop(Corner(), codes)
    except BenchError as failure:
        print(f"tumvane_bench failed: {failure}", file=sys.stderr)
        say(f"FAILED: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
