#!/usr/bin/env python3
# ============================================================================
# tumvane_bench.py   DCO range and closed-loop benches on transistors
# ============================================================================

import argparse
import copy
import importlib.util
import json
import math
import os
import random
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench_jobs

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Loop run settings
# ----------------------------------------------------------------------------

N_LOOP          = 16              # step run, at the top of the range
N_SETTLE        = (12, 16)        # settling runs, at both ends of the range
RESTART_WAIT    = 8               # the logic's own wait after a change of modulus
MODULUS_RESET   = 32              # the fitted divider's modulus before its first wrap
F_REF           = 250e6
T_REF           = 1.0 / F_REF
REF_DELAY       = 1.0e-9          # first reference edge, as in the loop deck
REF_EDGE        = 50e-12
MAX_STEP        = 2e-12           # 5 ps collapses the step with the transistor ring and TSPC counters
SETTLE_STEP     = 3e-12
MEASURE_CYCLES  = 10
POWER_ON_EDGES  = 0               # reference edges before cycle 0; the synchroniser starts released
CLOCK_LOAD      = 1.0e-15         # clock-tree root buffer input (BUFx4f A pin), as in the loop deck
FLOP_D_LOAD     = 0.56e-15        # retiming flop D pin (DFFLQNx1)
# CPU seconds per FinFET per nominal point (stop time over maximum step). The split runs took
# 45 to 61 us at tt, ss and ff with the machine loaded, because logic and divider edges add
# points beyond the nominal count.
COST_MEASURED   = 60e-6
CPU_LIMIT       = 1800.0          # one run, 30 CPU-min
LOOP_FINFETS    = 1200            # device budget of the whole loop deck


class Run:
    """One closed-loop run: its blocks, logic presets and length in reference cycles."""

    def __init__(self, name, behavioural, restart_offset, restart_wait, settle_cycles, max_step,
                 edges=False, n=N_LOOP):
        self.name = name
        self.n = n
        self.edges = edges                        # write ckref, p0 and clk_out for the edge times
        self.behavioural = set(behavioural)
        self.restart_offset = restart_offset      # sixteenths of a UI, one TDC step each
        self.restart_wait = restart_wait          # the loop closes at this cycle
        self.settle_cycles = settle_cycles        # closed cycles before the measured ten
        self.max_step = max_step


# The loop deck integrates with gear, which carried the runs through reference edges where
# trap collapsed the time step.

# Settling runs: fitted oscillator and divider, from preset codes and a 1.25 UI error, one at
# each end of the range. The fitted divider's modulus register starts at 32, as the product's
# leaves its reset and search, and the logic starts at M = 2N. Below N = 16 the logic runs its
# own restart wait until the divider has taken 2N at its wrap. A preset past that wait closed
# the loop at N = 12 before the wrap and read a false count step (design review R31). At
# N = 16 the modulus is 2N from time zero, so the loop closes at cycle 1. The ring is
# behavioural, so the header bias is too: nothing in the run reads vbp. At a 3 ps step the
# run gave the same start and peak errors as at 2 ps at tt, ss and ff, and at 4 ps its time
# step collapsed at tt (scratch runs, 2026-12-21). The step run stays at 2 ps: at 3 ps its
# model agreement at ff went from 5.98 to 14.86 % (scratch run on a signoff run's ff deck).
SETTLE_CYCLES = 10
SETTLE_RUNS = [Run(f"settle_n{n}", {"dco", "divider", "header_bias"}, restart_offset=20,
                   restart_wait=1 if 2 * n == MODULUS_RESET else RESTART_WAIT, settle_cycles=SETTLE_CYCLES,
                   max_step=SETTLE_STEP, n=n)
               for n in N_SETTLE]

# Ten cycles on transistors, started in lock, with a step of 16 TDC steps at the close. The
# run starts with vbp at its operating point, so the loop closes at cycle 1 (5 ns). The logic
# is preset past its restart wait: at N = 16 the modulus is 32 from time zero, so there is
# no change of modulus to wait for.
STEP_RUN = Run("step", set(), restart_offset=16, restart_wait=1, settle_cycles=0, max_step=MAX_STEP,
               edges=True)
EDGE_WAVE = "step_wave.txt"

PHASES          = 16              # TDC steps a UI
COUNT_SLIP      = PHASES // 2     # a cycle's error moving half a UI or more is a count error

BLOCKS = ["ref_rx", "header_bias", "dco", "divider", "dtc", "tdc", "outbuf"]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"

CORNERS = {
    "tt": dict(process="TT", vdd=0.70,  temp=25,  rscale=1.0, cscale=1.0, cwire=0.15e-15),
    "ss": dict(process="SS", vdd=0.665, temp=125, rscale=1.2, cscale=1.2, cwire=0.15e-15),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8, cwire=0.15e-15),
}


def bus(name, width):
    return [f"{name}{i}" for i in range(width)]


# Nets of the loop deck that differ from the port's own name; every other port keeps its name,
# with vdd on the block's own supply and vss on ground.
BLOCK_NETS = {
    "header_bias": dict(en="bias_en", bypass="bias_bypass"),
    "dco":         dict(en="dco_en"),
    "divider":     dict(ck="p0", ckh="p4", rst="div_rst"),
    "dtc":         dict(zip(bus("d", 4) + bus("s", 4), bus("dtc", 4) + bus("span", 4))),
}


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
    with bench_jobs.slot(), open(log, "w") as out:
        say(f"ngspice run {deck.stem} started")
        start = time.time()
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    say(f"ngspice run {deck.stem} ended after {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
        f"{time.time() - start:.0f} s wall")
    text = Path(log).read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {deck.name}, see {log}")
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

def joined_lines(text):
    """Lines of a netlist with each continuation line joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_bodies(paths):
    """Map subckt name to (ports, body lines) over the given files."""
    bodies, current = {}, None
    for path in paths:
        for line in joined_lines(Path(path).read_text(errors="replace")):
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


def dco_frequencies(corner, work, points, codes, f_min=2.2e9, **coarse):
    """Frequency of each code set from one short DCO run, appended to points."""
    sweep = dco_sweep_module()
    try:
        found = sweep.measure(corner.header, corner.netlist, work, codes, f_min=f_min, **coarse)
    except sweep.SweepError as failure:
        raise BenchError(f"DCO measurement: {failure}")
    if len(found) != len(codes):
        raise BenchError("the DCO measurement returned the wrong number of frequencies")
    points.extend(zip(codes, found))
    return found


def wide_probe(corner):
    """Frequency of every wide code at the centre of its mid and narrow range.

    The probe only picks a wide code, so it counts three periods and waits 3 ns after each
    wide step, far less than the 11 ns that a band reading needs at ss.
    """
    centre = [(wide, 8, 8, 32, GAIN_START, 1) for wide in range(8)]
    found = dco_frequencies(corner, corner.run_dir / "preset", [], centre,
                            f_min=[1.6e9, 2.0e9] + [2.4e9] * 6, periods=3, settle_wide=3e-9)
    say("preset runs: wide " + ", ".join(f"{w}: {f / 1e9:.3f}" for w, f in enumerate(found)) + " GHz")
    return list(zip(centre, found))


def transistor_presets(corner, targets):
    """Preset codes for each target, one wide probe shared and each target's runs side by side."""
    probe = wide_probe(corner)
    return parallel([lambda target=target: transistor_preset(corner, target, probe) for target in targets])


def transistor_preset(corner, target, probe):
    """Codes nearest the target from three short DCO runs at this corner after the wide probe."""
    sweep = dco_sweep_module()
    work = corner.run_dir / "preset" / f"f{target / 1e6:.0f}"
    tag = f"preset runs at {target / 1e9:.3f} GHz:"
    points = []

    def frequencies(codes, f_min=2.2e9, **coarse):
        return dco_frequencies(corner, work, points, codes, f_min=f_min, **coarse)

    # wide code nearest the target; the probe's short settle is enough to pick a code, not to
    # fit, so its point at the chosen code is left to the mid run
    wide = min(range(8), key=lambda w: abs(probe[w][1] - target))
    points += [point for w, point in enumerate(probe) if w != wide]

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

    say(f"{tag} wide {wide}, mid " + ", ".join(f"{m}: {f / 1e9:.3f}" for m, f in zip(mids, mid_f)) + " GHz; "
        f"wide {wide} mid {mid}, narrow 0 to 15 spans {band_f[0] / 1e9:.4f} to {band_f[1] / 1e9:.4f} GHz, "
        f"K_DCO {k_start / 1e6:.3f} MHz/LSB at G = {GAIN_START}; check at the chosen codes {check_f / 1e9:.4f} GHz")
    return dict(wide=wide, mid=mid, narrow=chosen["narrow"], fine=fine, fraction=fraction, gain=gain,
                frequency=check_f + (fine + fraction / 32 - check_fine) * k_dco, k_dco=k_dco,
                fit_hz=check_f, fit_fine=check_fine, fit_dither=1, points=points, source="transistor DCO runs")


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
# dtc span
# ----------------------------------------------------------------------------

DTC_CODES      = 16
DTC_SPAN_RESET = 8                # the logic's span preset after reset, for trial runs
DTC_TMAX       = 2e-12            # as the loop deck, because 20 ps collapsed the step at the receiver's first edge


def dtc_deck(corner, folder, codes, header):
    """Delay from ckref to cks for each (span, dither) pair, one reference edge each.

    ckref comes from the receiver on the loop's reference, and cks drives a copy of the TDC's
    clock buffer input. Each pair is set on the falling edge before its rising edge, as the
    logic sets the dither code. Edge 1 only starts the deck.
    """
    folder.mkdir(parents=True, exist_ok=True)
    sequence = [codes[0]] + list(codes)
    stop = edge_time(len(sequence)) + T_REF / 4
    level = corner.vdd / 2
    lines = [f"* Generated by tumvane_bench.py: dtc delays at corner {corner.name}",
             f".include {header}", f".include {corner.netlist}",
             "Vdd      vdd      0        {vdd}",
             "Bref     ref_src  0        V = {vdd}*0.5*(1 + tanh(27.98*sin(2*pi*250e6*(time - 1.025e-9))))",
             "Rref     ref_src  ref_in   {100*rscale}",
             "Xref_rx  ref_in ckref vdd 0 ref_rx",
             "Xdtc     ckref d0 d1 d2 d3 s0 s1 s2 s3 cks vdd 0 dtc",
             "Nbp      ckb  cks  vdd  vdd  pmos_lvt  l=20n  nfin=2    $ as the TDC's Nb1",
             "Nbn      ckb  cks  0    0    nmos_lvt  l=20n  nfin=2    $ as the TDC's Nb2",
             "Ngp      vdd  ckb  vdd  vdd  pmos_lvt  l=20n  nfin=12   $ gates of the TDC's Nb3",
             "Ngn      0    ckb  0    0    nmos_lvt  l=20n  nfin=12   $ gates of the TDC's Nb4",
             "Cwckb    ckb  0    {cwire*cscale}"]
    for name, shift in [(f"d{b}", b) for b in range(4)] + [(f"s{b}", b) for b in range(4)]:
        points, previous = [], None
        for k, (span, dither) in enumerate(sequence, start=1):
            value = (dither if name[0] == "d" else span) >> shift & 1
            if previous is None:
                points.append(f"0 {value * corner.vdd:g}")
            elif value != previous:
                change = edge_time(k) - T_REF / 2
                points.append(f"{change:.6e} {previous * corner.vdd:g} {change + 20e-12:.6e} {value * corner.vdd:g}")
            previous = value
        lines.append(f"V{name}      {name}  0  pwl({' '.join(points)})")
    lines += control_head("gear") + [f"tran 0.5p {stop:.6e} 0 {DTC_TMAX:g} uic"]
    # cks also rises once as the deck starts, so each edge is looked for after its own start
    for k in range(2, len(sequence) + 1):
        start = edge_time(k) - T_REF / 4
        lines += [f"meas tran tr{k} when v(ckref)={level:g} rise=1 from={start:.6e}",
                  f"meas tran ts{k} when v(cks)={level:g} rise=1 from={start:.6e}",
                  f"let delay{k} = ts{k} - tr{k}", f'echo "dtc_delay_{k} = $&delay{k}"']
    lines += control_tail()
    deck = folder / "dtc.cir"
    deck.write_text("\n".join(lines) + "\n")
    text = run_ngspice(deck, folder / "dtc.log")
    delays = [measured(text, f"dtc_delay_{k}") for k in range(2, len(sequence) + 1)]
    for (span, dither), delay in zip(codes, delays):
        if not 0 < delay < T_REF / 4:
            raise BenchError(f"dtc delay {delay * 1e12:.2f} ps at span {span}, dither {dither}")
    return delays, analysis_time(text)


def dtc_spans(corner, folder, targets, header):
    """Span code nearest one TDC step for each N, on the loop runs' model card. The logic trims
    the span during its calibration, which the preset runs skip, so the runs hold the code
    found here."""
    pairs = [(span, dither) for span in range(DTC_CODES) for dither in (0, DTC_CODES - 1)]
    delays, cpu = dtc_deck(corner, folder / "spans", pairs, header)
    spans = [(delays[2 * k + 1] - delays[2 * k]) * DTC_CODES / (DTC_CODES - 1) for k in range(DTC_CODES)]
    say("dtc span by span code: " + ", ".join(f"{k}: {x * 1e12:.2f}" for k, x in enumerate(spans)) + " ps")
    chosen = {}
    for n in targets:
        step = 1.0 / (PHASES * n * F_REF)
        code = min(range(DTC_CODES), key=lambda k: abs(spans[k] - step))
        chosen[n] = code
        say(f"dtc at N = {n}: span code {code}, span {spans[code] * 1e12:.2f} ps against a step of "
            f"{step * 1e12:.2f} ps ({(spans[code] / step - 1) * 100:+.1f} %)")
        figure(f"dtc_span_error_n{n}_pct", (spans[code] / step - 1) * 100)
    say(f"dtc span run: {cpu:.0f} s CPU")
    return chosen


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def build_logic(folder, preset, run):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    lines = [
        f"`define PRESET_N              {run.n}",
        f"`define PRESET_WIDE           {preset['wide']}",
        f"`define PRESET_MID            {preset['mid']}",
        f"`define PRESET_NARROW         {preset['narrow']}",
        f"`define PRESET_FINE           {preset['fine']}",
        f"`define PRESET_FRAC           {preset['fraction']}",
        f"`define PRESET_GAIN           {preset['gain']}",
        f"`define PRESET_RESTART_OFFSET {run.restart_offset}",
        f"`define PRESET_CLOSE_CYCLE    0",
        f"`define PRESET_RESTART_WAIT   {run.restart_wait}",
        "`define PRESET_DITHER_OFF     0",
        f"`define PRESET_SPAN           {preset['span']}",
        "`define PRESET_FILTER_ENGAGED 1",
        "`define PRESET_SYNC_RELEASED  1",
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

LOOP_DECK  = ROOT / "benches" / "loop_tb.sp"
LOOP_SETUP = "loop_setup.sp"


def deck_instances(text):
    """Map instance name to its node list over the X lines of a deck."""
    found = {}
    for line in joined_lines(text):
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[0].lower()] = words[1:]
    return found


def check_wiring(deck_text, bodies, behavioural):
    """Each block's instance in the loop deck names its subckt and wires its ports in order."""
    instances = deck_instances(deck_text)
    for block in BLOCKS:
        words = instances.get(f"x{block}")
        if not words or words[-1].lower() != block:
            raise BenchError(f"the loop deck has no instance X{block} of {block}")
        name = block_name(block, behavioural)
        if name not in bodies:
            raise BenchError(f"no subckt {name} for the loop deck")
        rename = dict(BLOCK_NETS.get(block, {}), vdd=f"vdd_{block}", vss="0")
        expected = [rename.get(port.lower(), port.lower()) for port in bodies[name][0]]
        if [w.lower() for w in words[:-1]] != expected:
            raise BenchError(f"X{block} in the loop deck wires {' '.join(words[:-1])}, its subckt {name} "
                             f"has ports {' '.join(bodies[name][0])}")


def block_name(block, behavioural):
    return f"{block}_behav" if block in behavioural else block


def netlist_without(netlist, names, path):
    """Copy of the cell netlist with the named subckts left out."""
    kept, skipping = [], False
    for raw in Path(netlist).read_text(errors="replace").splitlines():
        words = raw.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(raw)
        if skipping and key == ".ends":
            skipping = False
    path.write_text(f"* Generated by tumvane_bench.py from {netlist}, without "
                    f"{', '.join(sorted(names))}, which the run takes behavioural\n" + "\n".join(kept) + "\n")


def loop_setup(corner, run, folder, stop_time, window, dco_params=None, header=None, vbp=None):
    """loop_setup.sp of one run: models, cells, run parameters and initial conditions."""
    behavioural = run.behavioural
    start, stop = window
    lines = [f"* Generated by tumvane_bench.py: {run.name} run at corner {corner.name}, N = {run.n}",
             f".include {header or corner.header}"]
    sources = []
    if set(BLOCKS) - behavioural:
        netlist = corner.netlist
        if behavioural:
            netlist = folder / "cells_loop.spice"
            netlist_without(corner.netlist, behavioural, netlist)
        lines.append(f".include {netlist}")
        sources.append(corner.netlist)
    for block in sorted(behavioural):
        model = ROOT / "benches" / "behavioural" / (block + "_behav.sp")
        lines.append(f".include {model}")
        sources.append(model)
    bodies = subckt_bodies(sources)
    check_wiring(LOOP_DECK.read_text(), bodies, behavioural)

    # a behavioural block under the block's own name, with its fit
    for block in sorted(behavioural):
        ports = " ".join(bodies[f"{block}_behav"][0])
        fit = ""
        if dco_params and block == "dco":
            fit = " " + " ".join(f"{key}={value:.8g}" for key, value in dco_params.items())
        lines += [f".subckt {block} {ports}", f"Xfit {ports} {block}_behav{fit}", f".ends {block}"]

    lines += [f".csparam tstop={stop_time:.6g}", f".csparam tstep={run.max_step:g}",
              f".csparam tfrom={start:.6g}", f".csparam tto={stop:.6g}",
              f".csparam out_level={corner.vdd / 2:g}", f".csparam out_edges={run.n * MEASURE_CYCLES + 1}",
              f".csparam write_edges={1 if run.edges else 0}"]

    if vbp is not None and "header_bias" not in behavioural:
        # The filter takes microseconds to charge, so the bias starts at its operating point.
        # Its capacitor hangs from vdd, so the supplies start at vdd too, or their step at
        # time zero would lift vbp by vdd.
        # A behavioural block's supply has no device on it, and an initial condition there
        # stopped ngspice at the start, so only the transistor blocks' supplies are set.
        levels = [f"v(vbp)={vbp['vbp']:.5f}"] + [f"v(vdd_{b})={corner.vdd:g}" for b in BLOCKS
                                                  if b not in behavioural]
        levels += [f"v(xheader_bias.{n})={v:.5f}" for n, v in sorted(vbp.items()) if n != "vbp"]
        lines.append(".ic " + " ".join(levels))
    if "dco" not in behavioural:
        # The runs start in lock, so the ring starts running, with one node of each inverting
        # pair high.
        lines.append(".ic " + " ".join(f"v(xdco.{n})={0.7 * corner.vdd:.4f}" for n in ("x0", "xb1", "x2", "xb3")))

    lines += [".control", f"pre_osdi {OSDI}", ".endc"]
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


def error_figures(rows, settle_cycles=SETTLE_CYCLES // 2):
    """First closed cycle, start error and peak error of the last cycles, in UI."""
    first = closed_rows(rows, MEASURE_CYCLES + settle_cycles)
    start_error = abs(rows[first]["error"]) / PHASES
    lock_error = max(abs(r["error"]) for r in rows[-MEASURE_CYCLES:]) / PHASES
    return first, start_error, lock_error


def step_figures(rows):
    """Count slips and the error taken back after the step, from the closed cycles.

    Between two reference edges the reference phase advances by exactly 16N sixteenths, so a
    count that is wrong by one ring cycle moves the error by 16 sixteenths, far more than the
    loop corrects in one cycle.
    """
    first = closed_rows(rows, MEASURE_CYCLES)
    errors = [r["error"] for r in rows[first:]]
    slips = sum(1 for a, b in zip(errors, errors[1:]) if abs(b - a) >= COUNT_SLIP)
    step = errors[0]
    if step == 0:
        raise BenchError("the step run started with no phase error")
    taken_back = (step - errors[-1]) / PHASES * (1 if step > 0 else -1)
    return dict(count_slips=slips, step_ui=abs(step) / PHASES, step_end_ui=abs(errors[-1]) / PHASES,
                step_correction_ui=taken_back)


def step_edges(corner, folder):
    """Rising edges of ckref, clk_out and p0 .. p7 from the step run's waveform."""
    times, waves = read_wave(folder / EDGE_WAVE, 10)
    level = corner.vdd / 2
    return [rising_edges(times, wave, level) for wave in waves]


def continuous_errors(reference, ring, origin, step_ui, cycles):
    """Phase error in UI from the edge times at reference edges origin .. origin + cycles - 1.

    The error at the origin edge is the step, as the restart sets it, and it moves only as
    the ring's phase departs from N cycles a reference cycle.
    """
    def phase_at(time):
        after = next((i for i, e in enumerate(ring) if e > time), None)
        if after is None or after == 0:
            raise BenchError("the step run has no ring edge around a reference edge")
        return after - 1 + (time - ring[after - 1]) / (ring[after] - ring[after - 1])

    start = phase_at(reference[origin])
    return [start + step_ui + STEP_RUN.n * k - phase_at(reference[origin + k]) for k in range(cycles)], start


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


def loop_run(corner, run, preset, dco_params=None, header=None, vbp=None):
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

    (folder / LOOP_SETUP).write_text(loop_setup(corner, run, folder, stop_time, window, dco_params, header, vbp))
    deck = folder / "loop.cir"
    shutil.copyfile(LOOP_DECK, deck)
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


def ring_phase_positions(phase_edges, base, period):
    """Each ring phase's position in UI, from its first edge in the ring cycle from p0's edge
    at base. The window opens a sixteenth early, so that p0's next edge, a period later less
    any drift, stays outside it."""
    positions = []
    for i, edges in enumerate(phase_edges):
        near = [e for e in edges if base - period / 16 <= e < base + period * 15 / 16]
        if len(near) != 1:
            raise BenchError(f"phase p{i} has {len(near)} edges in one ring cycle")
        positions.append(((near[0] - base) / period) % 1.0)
    return positions


def tdc_phases(positions):
    """The 16 TDC phases from the 8 ring phases, each interpolated one midway between its
    neighbours, counted from the first."""
    tdc = []
    for k in range(8):
        a, b = positions[k], positions[(k + 1) % 8]
        tdc += [a, (a + ((b - a) % 1.0) / 2) % 1.0]
    return [(x - tdc[0]) % 1.0 for x in tdc]


def step_fit_file(corner, preset, positions, path):
    """Fit file for the model's step run, from the loop bench's own DCO runs."""
    quiet = dict.fromkeys(("ref_jitter_s", "ring_fm_white", "ring_fm_flicker", "bias_rel_white",
                           "bias_rel_flicker"), 0.0)
    quiet["bias_sensitivity"] = 1.0
    path.write_text(fit_file_text(corner, preset["points"], tdc_phases(positions), quiet,
                                  ["loop at corner " + corner.name + ": the preset's schematic DCO runs",
                                   "and the ring phases of the step run. The step response is noiseless, "
                                   "so no noise is given.",
                                   "No dtc lines: the model's dither delays the sample by exactly d/16 of a step."]))


def step_comparison(corner, preset, step, folder):
    """Transistor and model phase error after the step, as continuous phase from the edge times."""
    reference, output, *phases = step_edges(corner, folder)
    rows = step["rows"]
    first = closed_rows(rows, MEASURE_CYCLES)
    close_time = rows[first]["time_ps"] * 1e-12 - T_REF
    origin = min(range(len(reference)), key=lambda k: abs(reference[k] - close_time))
    if abs(reference[origin] - close_time) > T_REF / 4:
        raise BenchError("no reference edge where the restart sample was taken")
    step_ui = STEP_RUN.restart_offset / PHASES
    cycles = min(MEASURE_CYCLES + 1, len(reference) - origin)
    errors, start = continuous_errors(reference, phases[0], origin, step_ui, cycles)

    # ring phase positions over the ring cycle before the sampling edge
    base = max(e for e in phases[0] if e < reference[origin])
    period = min(e for e in phases[0] if e > base) - base
    positions = ring_phase_positions(phases, base, period)
    say("step run: ring phases at " + ", ".join(f"{x:.4f}" for x in positions) + " UI")

    fit = folder / "step_fit.txt"
    step_fit_file(corner, preset, positions, fit)
    codes = ",".join(str(preset[k]) for k in ("wide", "mid", "narrow", "fine", "fraction", "gain"))
    output_text, _, _ = model_call(folder, ["step", "--fit", str(fit), "--codes", codes, "--step",
                                         str(STEP_RUN.restart_offset), "--start-phase", f"{start % 1.0:.6f}",
                                         "--cycles", str(cycles)], "model_step")
    model = []
    for line in output_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or "=" in line:
            continue
        if len(words) != 4:
            raise BenchError(f"unparsed line of the model's step run: {line!r}")
        model.append(float(words[2]))
    if len(model) != cycles:
        raise BenchError(f"the model's step run gave {len(model)} cycles, {cycles} expected")
    say("")
    say("step response, continuous phase error from the edge times (UI):")
    say(f"{'cycle':>6} {'transistor':>11} {'model':>9}")
    for k, (a, b) in enumerate(zip(errors, model)):
        say(f"{k:>6} {a:>11.4f} {b:>9.4f}")
    worst = max(abs(a - b) for a, b in zip(errors, model))
    figure("step_error_pct", worst / step_ui * 100)

    # reference spur from the output edges of the measured cycles
    window = [e for e in output if reference[origin] <= e <= reference[origin + cycles - 1]]
    edges_file = folder / "clk_out_edges.txt"
    edges_file.write_text("\n".join(f"{e:.15e}" for e in window) + "\n")
    _, values, _ = model_call(folder, ["spur", "--edges", str(edges_file), "--f-ref", f"{F_REF:g}"], "spur")
    if "reference_spur_dbc" not in values:
        raise BenchError("the spur read printed no reference_spur_dbc")
    figure("reference_spur_dbc", values["reference_spur_dbc"])


def print_rows(title, rows):
    say("")
    say(f"{title} (phase error in sixteenths of a UI; fine code with fraction in 1/32):")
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
    out_period = measured(result["text"], "out_span") / (STEP_RUN.n * MEASURE_CYCLES)
    say(f"clk_out over the last ten reference cycles: {1e-9 / out_period:.4f} GHz "
        f"(target {STEP_RUN.n * F_REF / 1e9:.3f} GHz)")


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


def preset_codes(corner, codes, targets):
    """Preset codes for each N of targets, from DCO runs or, for trial runs, as given."""
    if codes:
        keys = ("wide", "mid", "narrow", "fine", "fraction", "gain")
        return {n: dict(zip(keys, codes), source="given on the command line") for n in targets}
    return dict(zip(targets, transistor_presets(corner, [n * F_REF for n in targets])))


def say_preset(n, preset):
    say(f"preset at N = {n}: wide {{wide}}, mid {{mid}}, narrow {{narrow}}, fine {{fine}} + {{fraction}}/32, "
        "gain {gain}, dtc span {span} ({source})".format(**preset))


def bench_loop(corner, codes=None):
    """Split runs: settling runs on the fitted oscillator and divider at N = 12 and 16, and ten
    transistor cycles at N = 16."""
    say(f"corner: {corner.name}, run folder {corner.run_dir}")
    targets = sorted(set(N_SETTLE) | {STEP_RUN.n})
    header, card = loop_header(corner)
    if card:
        say(f"model card of the loop runs and the dtc span run: {card}")
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spans, presets = parallel([lambda: dtc_spans(corner, corner.run_dir / "dtc", targets, header),
                               lambda: preset_codes(corner, codes, targets)])
    say(f"preset and dtc span runs: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before:.0f} s CPU")
    for n in targets:
        presets[n]["span"] = spans[n]
        say_preset(n, presets[n])
    step_preset = presets[STEP_RUN.n]

    runs = []
    for run in SETTLE_RUNS:
        params = fitted_dco(presets[run.n]) if "fit_hz" in presets[run.n] else None
        if params:
            say(f"{run.name} oscillator: f_wide0 {params['f_wide0']:.6f} GHz, k_unit "
                f"{params['k_unit'] * 1e6:.3f} kHz per unit load, fitted at the preset codes")
        else:
            say(f"{run.name} oscillator: behavioural defaults, no transistor fit (trial codes)")
        runs.append((run, presets[run.n], params))
    runs.append((STEP_RUN, step_preset, None))

    if card and "fit_hz" in step_preset:
        compare_card(corner, header, step_preset)

    vbp = bias_point(corner, corner.run_dir / "bias", step_preset["wide"])
    say(f"vbp at its operating point: {vbp['vbp']:.4f} V, where the step run starts")
    with ThreadPoolExecutor(min(len(runs), bench_jobs.count())) as pool:
        futures = [pool.submit(loop_run, corner, run, preset, params, header, vbp)
                   for run, preset, params in runs]
    results, failures = {}, []
    for (run, _, _), future in zip(runs, futures):
        try:
            results[run.name] = future.result()
        except BenchError as failure:
            failures.append(f"{run.name} run: {failure}")

    # the lock rows read the worse of the settling runs
    settled = []
    for run in SETTLE_RUNS:
        settle = results.get(run.name)
        if not settle:
            continue
        print_rows(f"settling run at N = {run.n}, fitted oscillator and divider", settle["rows"])
        try:
            _, start_error, lock_error = error_figures(settle["rows"])
        except BenchError as failure:
            failures.append(f"{run.name} run: {failure}")
            continue
        figure(f"start_error_n{run.n}_ui", start_error)
        figure(f"lock_error_n{run.n}_ui", lock_error)
        figure(f"settle_n{run.n}_cpu_s", settle["cpu"])
        settled.append((start_error, lock_error))
    if len(settled) == len(SETTLE_RUNS):
        figure("start_error_ui", min(start for start, _ in settled))
        figure("lock_error_ui", max(lock for _, lock in settled))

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
        if "points" in step_preset:
            try:
                step_comparison(corner, step_preset, step, corner.run_dir / STEP_RUN.name)
            except BenchError as failure:
                failures.append(f"step comparison: {failure}")
        else:
            say("step comparison: not made, the preset codes were given without DCO runs")
        figure("loop_finfets", step["finfets"])
        if step["finfets"] > LOOP_FINFETS:
            failures.append(f"the loop holds {step['finfets']} FinFETs, over its budget of {LOOP_FINFETS}")
        say("power: analog blocks only, over the step run's ten cycles; the logic supply is not simulated")

    if failures:
        raise BenchError("; ".join(failures))
    figure("loop_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def bench_behavioural(corner, chosen, codes=None):
    """One run with the chosen blocks behavioural, for trials of the logic and the wiring."""
    say(f"corner: {corner.name}, run folder {corner.run_dir}")
    say("blocks as behavioural models: " + ", ".join(sorted(chosen)))
    if codes:
        preset = preset_codes(corner, codes, [N_LOOP])[N_LOOP]
    elif "dco" in chosen:
        preset = behavioural_preset(N_LOOP * F_REF)
    else:
        preset = transistor_presets(corner, [N_LOOP * F_REF])[0]
    preset.setdefault("span", DTC_SPAN_RESET)
    say_preset(N_LOOP, preset)
    run = Run("behavioural", chosen, restart_offset=20, restart_wait=8, settle_cycles=14, max_step=MAX_STEP)
    result = loop_run(corner, run, preset)
    print_rows("behavioural run", result["rows"])
    first, start_error, lock_error = error_figures(result["rows"])
    lag = latency_cycles(result["rows"], first)
    figure("start_error_ui", start_error)
    figure("lock_error_ui", lock_error)
    say("latency seen: " + ("not resolved" if lag is None else f"{lag} reference cycle(s)"))


# ----------------------------------------------------------------------------
# Model bench: short transistor runs, the fit file and the loop model
# ----------------------------------------------------------------------------

MODEL_BINARY   = ROOT / "build" / "model" / "tumvane_model"
MODEL_ENDS     = (("low", 12), ("high", 16))
MODEL_MIDS     = (0, 8, 15)
MODEL_FINES    = (16, 48)         # 32 codes apart, as the gain calibration counts
EVEN_PHASES    = [k / PHASES for k in range(PHASES)]
QUIET          = dict(ref_jitter_s=0.0, ring_fm_white=0.0, ring_fm_flicker=0.0, bias_rel_white=0.0,
                      bias_rel_flicker=0.0, bias_sensitivity=1.0)

# K_DCO check runs at the codes the model's calibration lands on
CHECK_ROUNDS   = 3                # rounds of check runs before the K rows fail
CHECK_MARGIN   = 0.85             # planned lowest frequency of a check window, of N x f_ref
# Eight periods, as the band runs. After the step from fine 16 to 48 the frequency still moves:
# K read 5.7, 1.3 and 0.5 % high over 4, 6 and 8 periods against 12 and 16 at tt (schematic,
# scratch check runs at wide 5, mid 5, narrow 7, 2026-12-21).
CHECK_PERIODS  = 8
# Band runs plan each window from the probe at the same wide code. Mid 0 read 0.78 to 0.86 of
# the probe's mid 8, and narrow 0 0.97 or more, at tt, ss and ff (schematic, model bench runs
# of 2026-12-21).
END_MARGIN     = 0.88
END_MARGIN_MID = 0.68

# TDC phases on the TDC, loaded by the divider and the output buffer, at the 4.0 GHz lock codes
PHASE_START    = 3e-9             # the ring starts at time zero
PHASE_CYCLES   = 3
PHASE_STEP     = 2.5e-12

# Header current noise, points from 1 kHz up for the flicker fit
BIAS_NOISE_HZ  = (1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8)
FLICKER_AT_HZ  = 1e6              # the fit file gives the flicker's share at 1 MHz

# dtc: delay at each code pair, ckref rise to cks rise, through the receiver into the TDC's buffer
DTC_FIRST      = 0.5e-9
DTC_PERIOD     = 1.2e-9
DTC_HIGH       = 0.4e-9           # x recharges while ckref is low, 0.8 ns here against 2 ns in use
DTC_CHANGE     = 0.1e-9           # codes change this long after ckref falls, as from the logic
# The span read 1.1 % short at a 2 ps step and 0.2 % at 1 ps, against 0.5 ps (schematic, scratch
# dtc runs at tt, 2026-12-21).
DTC_STEP       = 1e-12
DTC_NOISE_HZ   = 1e9              # white part of the discharge current noise
DTC_NOISE_BAND = 1e6              # read as the total over this band

# ISF: charge kicks into ring node x0, spaced so that they walk over the cycle
ISF_KICKS      = 24
ISF_SPACING    = 3 + 1 / ISF_KICKS    # periods between kicks
ISF_CHARGE     = 1.0e-15
ISF_RISE       = 0.5e-12
ISF_FLAT       = 1.0e-12
ISF_STEP       = 2.5e-12          # 100 points a cycle at 4 GHz
ISF_LEAD       = 2e-9             # unkicked cycles that set the period
# The deck starts from an operating point with the bias settled, so the ring needs only its
# own start after its release at 1.2 ns.
ISF_START      = 6e-9
NOISE_HF       = 100e6            # white part of the device noise
NOISE_LF       = 1e3              # flicker part
# The receiver's gain at its trip point is several hundred, so its noise is referred to the
# input and taken over the band that a 50 ps edge passes (0.35 / 50 ps, rounded up).
REF_NOISE_BAND = 10e9


def dco_points(corner, name, codes, f_low, periods=8, settle_wide=None):
    sweep = dco_sweep_module()
    extra = {} if settle_wide is None else dict(settle_wide=settle_wide)
    try:
        values, cpu = sweep.simulate(corner.header, corner.netlist, corner.run_dir / "model", name,
                                     codes, f_low, periods, **extra)
    except sweep.SweepError as failure:
        raise BenchError(f"DCO run {name}: {failure}")
    if len(values) != len(codes):
        raise BenchError(f"DCO run {name} returned {len(values)} frequencies for {len(codes)} codes")
    return list(zip(codes, values)), cpu


def subckt_text(netlist, name):
    """The .subckt block of one cell, continuation lines joined."""
    inside, found = False, []
    for line in joined_lines(Path(netlist).read_text(errors="replace")):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            found.append(line)
            if words and words[0].lower() == ".ends":
                break
    if not found or found[-1].split()[0].lower() != ".ends":
        raise BenchError(f"no complete subckt {name} in {netlist}")
    return found


def ring_probe_subckt(netlist):
    """dco with ring nodes x0, xb0, xb3 and the ring supply vr brought out as ports."""
    found = subckt_text(netlist, "dco")
    head = found[0].split()
    ports = [w for w in head[2:] if "=" not in w]
    for node in ("x0", "xb0", "xb3", "vr"):
        if node in ports:
            raise BenchError(f"dco already has a port {node}")
    body = " ".join(found[1:-1]).split()
    for node in ("x0", "xb0", "xb3", "vr"):
        if node not in body:
            raise BenchError(f"dco has no node {node}")
    text = [".subckt dco_probe " + " ".join(ports + ["x0", "xb0", "xb3", "vr"])]
    return text + found[1:-1] + [".ends dco_probe"], ports


def stage_devices(netlist):
    """Devices of the ring stage that drives x0: drain on x0, gate on a ring node.

    The hold devices on x0 are gated by the enable and are off while the ring runs, and the
    bank loads are MOS capacitors, so neither is taken.
    """
    devices = []
    for line in subckt_text(netlist, "dco")[1:-1]:
        words = ["0" if w == "vss" else w for w in line.split("$")[0].split()]
        if len(words) < 6 or not words[0].lower().startswith("n"):
            continue
        drain, gate, source = words[1:4]
        if drain == "x0" and gate in ("xb3", "xb0") and source in ("0", "vr"):
            devices.append(words)
    if len(devices) < 2:
        raise BenchError(f"found {len(devices)} ring devices that drive x0, expected a stage")
    return devices


def cycle_mean(phases, values):
    """Mean over one cycle of samples taken at scattered phases, trapezoidal on the circle."""
    pairs = sorted(zip([p % 1.0 for p in phases], values))
    total = 0.0
    for (p0, v0), (p1, v1) in zip(pairs, pairs[1:] + [(pairs[0][0] + 1.0, pairs[0][1])]):
        total += (p1 - p0) * (v0 + v1) / 2
    return total


def isf_deck(corner, folder, codes, f_est):
    """DCO at fixed codes with charge kicks into x0; returns the deck text and the kick times."""
    sweep = dco_sweep_module()
    levels = sweep.port_levels(*codes)
    probe, ports = ring_probe_subckt(corner.netlist)
    start = ISF_START + ISF_LEAD
    period = 1 / f_est
    kicks = [start + k * ISF_SPACING * period for k in range(ISF_KICKS)]
    stop = kicks[-1] + 3 * period
    current = ISF_CHARGE / (ISF_FLAT + ISF_RISE)
    points = ["0 0"]
    for t in kicks:
        points += [f"{t:.6e} 0", f"{t + ISF_RISE:.6e} {current:.4e}",
                   f"{t + ISF_RISE + ISF_FLAT:.6e} {current:.4e}", f"{t + 2 * ISF_RISE + ISF_FLAT:.6e} 0"]
    lines = [f"* ring ISF, corner {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += probe
    # As in the sweep's decks, the run starts from an operating point with the bias and the
    # ring enabled, holds the ring from 0.5 ns and releases it at 1.2 ns. A start from zero
    # left the ring in its common-mode latch state at ss.
    lines += sweep.release_lines()
    lines.append(header_bias_line(corner.netlist, "Xbias", en="bias_en", bypass="bypass", vbp="vbp", vdd="vdd",
                                  vss="0"))
    for port in sweep.CODE_PORTS:
        lines.append(f"V{port:<7} {port} 0 {{vdd}}" if levels[port] else f"V{port:<7} {port} 0 0")
    nodes = ["0" if p == "vss" else p for p in ports]
    lines.append("Xdco " + " ".join(nodes) + " x0 xb0 xb3 vr dco_probe")
    try:
        lines += sweep.phase_load_lines(corner.netlist)
    except sweep.SweepError as failure:
        raise BenchError(f"ISF run: {failure}")
    lines.append("Ikick 0 x0 pwl(" + " ".join(points) + ")")
    lines += control_head("trap")
    lines.append(f"tran 1p {stop:.6e} 0 {ISF_STEP:g}")
    lines.append(f"wrdata isf_wave.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) "
                 f"v(x0) v(xb0) v(xb3) v(vr)")
    lines += control_tail()
    return "\n".join(lines) + "\n", kicks, stop


def header_bias_line(netlist, name, **nodes):
    bodies = subckt_bodies([netlist])
    if "header_bias" not in bodies:
        raise BenchError("no subckt header_bias in the netlist")
    ports = bodies["header_bias"][0]
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise BenchError(f"header_bias port(s) {missing} have no connection in the model bench")
    return f"{name} " + " ".join(nodes[p] for p in ports) + " header_bias"


def read_wave(path, columns):
    """wrdata output: pairs of time and value columns, one pair per vector."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    times, values = [], [[] for _ in range(columns)]
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise BenchError(f"unparsed line in {path.name}: {line[:80]!r}")
        numbers = [float(w) for w in words]
        times.append(numbers[0])
        for k in range(columns):
            values[k].append(numbers[2 * k + 1])
    if len(times) < 100:
        raise BenchError(f"{path.name} holds only {len(times)} points")
    return times, values


def rising_edges(times, wave, level):
    edges = []
    for k in range(1, len(times)):
        if wave[k - 1] < level <= wave[k]:
            edges.append(times[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (times[k] - times[k - 1]))
    return edges


def value_at(times, wave, t):
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    span = times[hi] - times[lo]
    return wave[lo] + (wave[hi] - wave[lo]) * ((t - times[lo]) / span if span > 0 else 0)


def isf_from_wave(corner, times, waves, kicks):
    """Delay per kick charge (s/C) against the kick's phase, and the bias points at each kick."""
    edges = rising_edges(times, waves[0], corner.vdd / 2)
    lead = [e for e in edges if kicks[0] - ISF_LEAD + 0.5e-9 < e < kicks[0]]
    if len(lead) < 4:
        raise BenchError("too few unkicked cycles before the first kick")
    period = (lead[-1] - lead[0]) / (len(lead) - 1)

    # Each kick's shift is read against the period of the two cycles either side of it, so
    # a slow drift of the ring's period over the run does not read as a shift. The cycle
    # just after a kick is skipped while the ring's amplitude recovers.
    h, phases, bias = [], [], []
    for k, t in enumerate(kicks):
        before = [e for e in edges if e < t][-2:]
        after = [e for e in edges if e > t + ISF_RISE * 2 + ISF_FLAT][1:3]
        if len(before) < 2 or len(after) < 2 or (k + 1 < len(kicks) and after[-1] >= kicks[k + 1]):
            raise BenchError(f"kick {k} has too few ring edges around it")
        local = ((before[1] - before[0]) + (after[1] - after[0])) / 2
        span = after[0] - before[1]
        shift = span - round(span / local) * local
        h.append(shift / ISF_CHARGE)
        phases.append(((t - lead[0]) / period) % 1.0)
        bias.append(tuple(value_at(times, waves[c], t) for c in (8, 9, 10, 11)))
    positions = ring_phase_positions([edges] + [rising_edges(times, waves[i], corner.vdd / 2)
                                                for i in range(1, 8)], lead[0], period)
    return dict(period=period, h=h, phases=phases, bias=bias, positions=positions)


def stage_noise_deck(corner, devices, bias):
    """.noise of the x0 stage at each bias point, its short-circuit current read through a CCVS."""
    lines = [f"* ring stage noise, corner {corner.name}", f".include {corner.header}",
             "Vout  x0 0 0", "Hsense sense 0 Vout 1", "Vg3 xb3 0 dc 0 ac 1", "Vg0 xb0 0 0", "Vr vr 0 0"]
    for words in devices:
        lines.append(" ".join(words))
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1"]
    for k, (x0, xb0, xb3, vr) in enumerate(bias):
        lines += [f"alter Vout dc = {x0:.5f}", f"alter Vg0 dc = {xb0:.5f}", f"alter Vg3 dc = {xb3:.5f}",
                  f"alter Vr dc = {vr:.5f}",
                  f"noise v(sense) Vg3 lin 1 {NOISE_HF:g} {NOISE_HF:g}",
                  "let hf = onoise_spectrum", f"echo \"stage_hf_{k} = $&hf\"",
                  f"noise v(sense) Vg3 lin 1 {NOISE_LF:g} {NOISE_LF:g}",
                  "let lf = onoise_spectrum", f"echo \"stage_lf_{k} = $&lf\""]
    lines += control_tail()
    return "\n".join(lines) + "\n"


def ref_noise_deck(corner):
    """Receiver at its trip point: input-referred noise, and the output slope on a reference edge."""
    ramp = REF_EDGE / 0.8
    load = f"{{{CLOCK_LOAD + 2 * FLOP_D_LOAD:g}*cscale}}"
    lines = [f"* reference receiver noise, corner {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", "Vdd vdd 0 {vdd}", "Vin src 0 dc 0 ac 1", "Rsrc src ref_in {100*rscale}",
             "Xrx ref_in ckref vdd 0 ref_rx", f"Cload ckref 0 {load}",
             f"Vedge edge_src 0 pwl(0 0 20p 0 {20e-12 + ramp:.4g} {{vdd}})", "Redge edge_src edge_in {100*rscale}",
             "Xedge edge_in edge_out vdd 0 ref_rx", f"Cedge edge_out 0 {load}",
             ".control", f"pre_osdi {OSDI}", "set num_threads=1", "option itl1=1000 itl6=1000",
             f"tran 0.1p 200p 0 0.2p",
             f"meas tran t_low when v(edge_out)={0.4 * corner.vdd:g}",
             f"meas tran t_high when v(edge_out)={0.6 * corner.vdd:g}",
             f"let slope = {0.2 * corner.vdd:g}/abs(t_high - t_low)",
             "echo \"ref_slope_v_per_s = $&slope\"",
             f"dc Vin 0 {corner.vdd:g} 1m",
             f"meas dc trip when v(ckref)={corner.vdd / 2:g}",
             "echo \"ref_trip_v = $&trip\"",
             "alter Vin dc = $&trip",
             f"noise v(ckref) Vin dec 10 1e4 {REF_NOISE_BAND:g}",
             "setplot noise2",
             "let inoise = inoise_total",
             "echo \"ref_inoise_v = $&inoise\""]
    lines += control_tail()
    return "\n".join(lines) + "\n"


def header_fins(netlist, wide):
    """Header fins on at a wide code: the base segment and the binary segments."""
    fins = {}
    for line in subckt_text(netlist, "dco")[1:-1]:
        words = line.split("$")[0].split()
        if words and re.match(r"nhead(\d)$", words[0], re.I):
            found = [w for w in words if w.lower().startswith("nfin=")]
            if not found:
                raise BenchError(f"{words[0]} has no nfin")
            fins[int(words[0][5:])] = int(found[0].split("=")[1])
    if sorted(fins) != [0, 1, 2, 3]:
        raise BenchError(f"header segments {sorted(fins)} in dco, expected 0 to 3")
    return fins[0] + sum(fins[k + 1] for k in range(3) if wide >> k & 1)


def header_noise_deck(corner, fins, vr, bypass="0", noise=True):
    """header_bias driving the header at the wide code in force, drain held at the ring supply."""
    lines = [f"* header current noise, corner {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", "Vdd vdd 0 {vdd}", f"Vr vr 0 {vr:.5f}", "Hsense sense 0 Vr 1", "Vac ac_in 0 dc 0 ac 1", "Rac ac_in 0 1",
             header_bias_line(corner.netlist, "Xbias", en="vdd", bypass=bypass, vbp="vbp", vdd="vdd", vss="0"),
             f"Nhead vr vbp vdd vdd pmos_lvt l=60n nfin={fins}",
             ".control", f"pre_osdi {OSDI}", "set num_threads=1",
             "op", "let idc = abs(i(Vr))", "echo \"header_current_a = $&idc\"",
             "let vgate = v(vbp)", "echo \"header_vbp_v = $&vgate\""]
    for k, f in enumerate(BIAS_NOISE_HZ if noise else ()):
        lines += [f"noise v(sense) Vac lin 1 {f:g} {f:g}", "let n = onoise_spectrum",
                  f"echo \"header_noise_{k} = $&n\""]
    lines += control_tail()
    return "\n".join(lines) + "\n"


def bias_nodes(netlist):
    """Internal nodes of header_bias that carry a DC level (every device node but its ports)."""
    bodies = subckt_bodies([netlist])
    ports, body = bodies["header_bias"]
    nodes = set()
    for words in body:
        if words[0][0].lower() == "n":
            nodes.update(words[1:5])
    return sorted(n for n in nodes if n not in ports and "=" not in n)


def bias_point(corner, folder, wide, vr=0.45):
    """vbp with the header at a wide code, to start a deck with uic.

    It is taken with the filter bypassed, as the DCO runs that set the codes take it, so the
    run starts on their frequency. The runs then engage the filter, which holds it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bias_point.cir"
    nodes = bias_nodes(corner.netlist)
    text = header_noise_deck(corner, header_fins(corner.netlist, wide), vr, bypass="vdd", noise=False)
    prints = "".join(f"let level = v(xbias.{n})\necho \"bias_node_{n} = $&level\"\n" for n in nodes)
    deck.write_text(text.replace('echo "header_vbp_v = $&vgate"\n', 'echo "header_vbp_v = $&vgate"\n' + prints))
    text = run_ngspice(deck, folder / "bias_point.log")
    if measured(text, "header_current_a") < 1e-5:
        raise BenchError("the header bias did not start at its operating point")
    levels = {n: measured(text, f"bias_node_{n}") for n in nodes}
    levels["vbp"] = measured(text, "header_vbp_v")
    return levels


def model_call(folder, args, name, allow_incomplete=False):
    """Run the loop model; return its output and the figures it printed.

    The model exits with 1 when a run completed but a loop did not lock, and with other codes
    when it could not run. The first is a result that its rows judge, where the caller allows it.
    """
    if not MODEL_BINARY.is_file():
        raise BenchError(f"the loop model is not built ({MODEL_BINARY}); run make build")
    log = folder / f"{name}.log"
    status = subprocess.run([str(MODEL_BINARY), *args], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=900)
    log.write_text(status.stdout + status.stderr)
    if status.returncode != 0 and not (allow_incomplete and status.returncode == 1):
        raise BenchError(f"tumvane_model {args[0]} failed ({status.returncode}): "
                         + (status.stderr.strip().splitlines() or ["no message"])[-1] + f", see {log}")
    values = {}
    for line in status.stdout.splitlines():
        found = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise BenchError(f"tumvane_model {args[0]} printed {line.strip()!r}")
    return status.stdout, values, status.returncode


def fit_file_text(corner, points, tdc, noise, source=None, dtc=None):
    source = source or [f"model at corner {corner.name}: schematic runs of this bench"]
    lines = [f"# Generated by tumvane_bench.py {source[0]}"] + [f"# {line}" for line in source[1:]]
    lines += [f"corner          {corner.name}", f"f_ref_hz        {F_REF:g}"]
    for (wide, mid, narrow, fine, gain, dither), f in points:
        lines.append(f"dco             {wide} {mid} {narrow} {fine} {gain} {dither} {f:.7e}")
    lines.append("tdc_phase_ui    " + " ".join(f"{x:.5f}" for x in tdc))
    for key in ("ref_jitter_s", "ring_fm_white", "ring_fm_flicker", "bias_rel_white", "bias_rel_flicker",
                "bias_sensitivity"):
        lines.append(f"{key:<15} {noise[key]:.5e}")
    if dtc:
        for span, delays in sorted(dtc["delays"].items()):
            lines.append(f"dtc_delay_s     {span} " + " ".join(f"{t:.5e}" for t in delays))
        lines.append(f"dtc_jitter_s    {dtc['jitter']:.5e}")
    return "\n".join(lines) + "\n"


def parallel(calls, jobs=None):
    """Run the calls side by side, no more than the bench's process count, and raise the first
    failure."""
    limit = bench_jobs.count()
    jobs = max(1, min(limit if jobs is None else jobs, len(calls), limit))
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def noise_runs(corner, folder, isf, codes, f_high):
    """Ring, header and receiver noise at the high end's bias points."""
    devices = stage_devices(corner.netlist)
    deck = folder / "stage_noise.cir"
    deck.write_text(stage_noise_deck(corner, devices, isf["bias"]))
    text = run_ngspice(deck, folder / "stage_noise.log")
    white, flicker_root = [], []
    for k in range(len(isf["bias"])):
        hf = measured(text, f"stage_hf_{k}")
        lf = measured(text, f"stage_lf_{k}")
        white.append(hf ** 2)
        flicker_root.append(math.sqrt(max(lf ** 2 - hf ** 2, 0.0) * NOISE_LF))
    # eight ring nodes, each driven by a stage like this one
    nodes = 8
    h, phases = isf["h"], isf["phases"]
    ring_white = f_high ** 2 * nodes * cycle_mean(phases, [a * a * b for a, b in zip(h, white)])
    ring_flicker = f_high ** 2 * nodes * cycle_mean(phases, [a * b for a, b in zip(h, flicker_root)]) ** 2
    say(f"ring stage: ISF delay rms {math.sqrt(cycle_mean(phases, [a * a for a in h])) * 1e-3:.4g} ps/fC, "
        f"mean {cycle_mean(phases, h) * 1e-3:.4g} ps/fC over {len(h)} kicks")
    say(f"ring stage: white current noise {math.sqrt(min(white)):.3g} to {math.sqrt(max(white)):.3g} A/rtHz "
        f"over the cycle")

    wide = codes[0]
    vr = sum(b[3] for b in isf["bias"]) / len(isf["bias"])
    fins = header_fins(corner.netlist, wide)
    deck = folder / "header_noise.cir"
    deck.write_text(header_noise_deck(corner, fins, vr))
    text = run_ngspice(deck, folder / "header_noise.log")
    current = measured(text, "header_current_a")
    if current < 1e-5:
        raise BenchError(f"the header carries {current:.3g} A at its operating point, the bias did not start")
    rel = [measured(text, f"header_noise_{k}") / current for k in range(len(BIAS_NOISE_HZ))]
    white, flicker = flicker_fit(BIAS_NOISE_HZ, rel)
    say(f"header: {fins} fins at {vr:.3f} V, {current * 1e3:.3f} mA (run header_noise, wide {wide}), "
        f"relative noise /rtHz (budget 3e-8 above 0.7 MHz), fitted as white + flicker/f:")
    for f, value in zip(BIAS_NOISE_HZ, rel):
        fitted = math.sqrt(white + flicker / f)
        say(f"  {f:9.3g} Hz  {value:.3g}  fit {fitted:.3g}  ({20 * math.log10(fitted / value):+.1f} dB)")
    say(f"header: bias_rel_white {math.sqrt(white):.3g} /rtHz, bias_rel_flicker {math.sqrt(flicker / FLICKER_AT_HZ):.3g} "
        f"/rtHz at 1 MHz, fitted over {BIAS_NOISE_HZ[0]:g} to {BIAS_NOISE_HZ[-1]:g} Hz (run header_noise)")

    deck = folder / "ref_noise.cir"
    deck.write_text(ref_noise_deck(corner))
    text = run_ngspice(deck, folder / "ref_noise.log")
    slope = 0.8 * corner.vdd / REF_EDGE
    jitter = measured(text, "ref_inoise_v") / slope
    say(f"reference receiver: trip {measured(text, 'ref_trip_v'):.3f} V, input noise to "
        f"{REF_NOISE_BAND / 1e9:.0f} GHz {measured(text, 'ref_inoise_v') * 1e6:.1f} uV rms, output slope "
        f"{measured(text, 'ref_slope_v_per_s') * 1e-9:.2f} V/ns, {jitter * 1e15:.1f} fs an edge")
    return dict(ring_fm_white=ring_white, ring_fm_flicker=ring_flicker, bias_rel_white=math.sqrt(white),
                bias_rel_flicker=math.sqrt(flicker / FLICKER_AT_HZ), ref_jitter_s=jitter)


def flicker_fit(frequencies, densities):
    """White and flicker parts W and F of a noise density d, d^2 = W + F/f, least squares on the
    relative error of d^2 at each point. A part that comes out negative is dropped and the other
    refitted."""
    if len(frequencies) != len(densities) or len(frequencies) < 3:
        raise BenchError("the flicker fit needs three or more noise points")
    if min(densities) <= 0 or not all(math.isfinite(d) for d in densities):
        raise BenchError(f"noise densities {densities} are not all positive")
    a = [1 / (d * d) for d in densities]
    b = [1 / (f * d * d) for f, d in zip(frequencies, densities)]
    aa, ab, bb = sum(x * x for x in a), sum(x * y for x, y in zip(a, b)), sum(y * y for y in b)
    sa, sb = sum(a), sum(b)
    det = aa * bb - ab * ab
    white = (sa * bb - sb * ab) / det
    flicker = (aa * sb - ab * sa) / det
    if white < 0:
        white, flicker = 0.0, sb / bb
    elif flicker < 0:
        white, flicker = sa / aa, 0.0
    return white, flicker


def sensed_dco_subckt(netlist):
    """dco with the header's drains on a port of their own (vhead), beside vr, so that a source
    between the two reads the header current."""
    found = subckt_text(netlist, "dco")
    ports = [w for w in found[0].split()[2:] if "=" not in w and w.lower() != "params:"]
    if "vhead" in ports or "vr" in ports:
        raise BenchError("dco already has a port vhead or vr")
    body, heads = [], 0
    for line in found[1:-1]:
        words = line.split()
        if words and re.match(r"nhead\d+$", words[0], re.I):
            if words[1] != "vr":
                raise BenchError(f"header device {words[0]} has its drain on {words[1]}, not vr")
            words[1] = "vhead"
            heads += 1
            line = " ".join(words)
        body.append(line)
    if heads == 0:
        raise BenchError("no header devices (Nhead0, ...) in dco")
    return [".subckt dco_sense " + " ".join(ports + ["vhead", "vr"])] + body + [".ends dco_sense"]


def sensed_dco_points(corner, name, codes, f_low, periods=CHECK_PERIODS):
    """Frequency and mean header current at each code set, from one tuning deck of a single wide
    code whose dco reads its header current."""
    sweep = dco_sweep_module()
    if len({c[0] for c in codes}) != 1:
        raise BenchError(f"run {name} steps the wide code, which a sensed deck does not wait for")
    try:
        deck = sweep.Deck(corner.header, corner.netlist, corner.run_dir / "model", name, codes, f_low, periods)
    except sweep.SweepError as failure:
        raise BenchError(f"DCO run {name}: {failure}")
    text = deck.path.read_text()
    ports = " ".join(p if p != "vss" else "0" for p in sweep.DCO_PORTS)
    instance = f"Xdco     {ports} dco"
    if text.count(instance) != 1 or text.count("rusage all") != 1:
        raise BenchError(f"the tuning deck of {name} does not hold one dco instance as expected")
    sensed = sensed_dco_subckt(corner.netlist) + [f"Xdco     {ports} vhead vr dco_sense",
                                                  "Vhead    vhead   vr   0"]
    reads = []
    for k in range(len(codes)):
        reads += [f"meas tran ihead{k} avg i(Vhead) from=$&ta{k} to=$&tb{k}",
                  f"echo \"sense_i{k} = $&ihead{k}\""]
    text = text.replace(instance, "\n".join(sensed)).replace("rusage all", "\n".join(reads + ["rusage all"]))
    deck.path.write_text(text)
    try:
        values, cpu = deck.run()
    except sweep.SweepError as failure:
        raise BenchError(f"DCO run {name}: {failure}")
    log = deck.path.with_suffix(".log").read_text(errors="replace")
    currents = [measured(log, f"sense_i{k}") for k in range(len(codes))]
    if min(currents) < 1e-5:
        raise BenchError(f"DCO run {name}: header current {min(currents):.3g} A, the bias did not start")
    return [(c, f, i) for c, f, i in zip(codes, values, currents)], cpu


def counted_kdco(f1, f2, dtw1, dtw2, window):
    """K_DCO as the logic counts it: whole TDC steps over the window at each fine code, counted
    from phase zero."""
    def counted(f):
        return math.floor(PHASES * window * f / F_REF) / (PHASES * window) * F_REF
    return (counted(f2) - counted(f1)) / (dtw2 - dtw1)


def calibrate_ends(folder, fit, ends, tag):
    """The model's cold start at each end: the codes it locks on, or None where it did not lock."""
    found = {}
    for name, e in ends.items():
        _, values, status = model_call(folder, ["calibrate", "--fit", str(fit), "--n", str(e["n"])],
                                       f"calibrate_{name}_{tag}", allow_incomplete=True)
        needed = ("wide", "mid", "narrow", "fine", "gain", "dtw1", "dtw2", "window")
        missing = [k for k in needed if k not in values]
        if missing:
            raise BenchError(f"the model's calibration at N = {e['n']} printed no {missing}")
        c = {k: int(values[k]) for k in needed}
        if status != 0:
            say(f"{name} end, calibration {tag}: the model's cold start at N = {e['n']} did not lock "
                f"(see calibrate_{name}_{tag}.log)")
            found[name] = None
            continue
        found[name] = c
        say(f"{name} end, calibration {tag}: wide {c['wide']}, mid {c['mid']}, narrow {c['narrow']}, "
            f"fine {c['fine']}, G = {c['gain']}, DTW {c['dtw1']} and {c['dtw2']} over {c['window']} cycles")
    return found


def check_codes(c):
    """Code sets that the K of a calibration is counted from: DTW1 and DTW2 at the calibrated G."""
    band = (c["wide"], c["mid"], c["narrow"])
    return [(*band, c["dtw1"], c["gain"], 1), (*band, c["dtw2"], c["gain"], 1)]


class CheckRuns:
    """K_DCO check runs at the codes that the model's calibration lands on, made again until
    every calibrated code set has its run or the rounds are used up.

    points maps each code set to its frequency and is the fit's whole set of DCO points, to
    which every check run adds. banded holds the wide codes whose points already vary every
    bank."""

    def __init__(self, corner, folder, ends, points, banded, jobs=None):
        self.corner, self.folder, self.ends = corner, folder, ends
        self.points, self.banded, self.jobs = points, set(banded), jobs
        self.checked = {}                 # code set -> (frequency, header current, run)
        self.rounds, self.calibration, self.pending = 0, None, {}
        self.cpu = 0.0

    def take(self, results):
        for run, got, used in results:
            self.cpu += used
            for codes, f, current in got:
                self.checked[codes] = (f, current, run)
                self.points[codes] = f
            say(f"check run {run}: " + "; ".join(f"wide {c[0]} mid {c[1]} narrow {c[2]} fine {c[3]} G {c[4]} "
                                                 f"{f / 1e9:.5f} GHz" for c, f, _ in got))

    def run(self, name, codes, end):
        """A sensed run of the code sets, planned from the end's target."""
        def call():
            got, used = sensed_dco_points(self.corner, name, codes, CHECK_MARGIN * self.ends[end]["n"] * F_REF,
                                          CHECK_PERIODS)
            return name, got, used
        return call

    # A wide code without band runs gets its own law only from points that vary every bank, so
    # its first check run also steps mid and narrow around the calibrated codes. At ss the
    # shared law read K 6.6 % high at wide 7, and the calibration kept a G that left K 12.5 %
    # low on transistors (signoff sim run of 2026-12-21).
    def call(self, name, c, round_number):
        codes = check_codes(c)
        if c["wide"] not in self.banded:
            self.banded.add(c["wide"])
            clip = lambda code: max(0, min(15, code))
            codes += [(c["wide"], clip(c["mid"] + step), clip(c["narrow"] + 3 * step), 32, c["gain"], 1)
                      for step in (-2, 2)]
            codes += [(c["wide"], c["mid"], clip(c["narrow"] + 3 * step), 32, c["gain"], 1) for step in (-1, 1)]
        return self.run(f"check_{name}_{round_number}", codes, name)

    def converge(self, fit, write, tag):
        """Calibrate, run the checks at the codes it lands on where they have none, and again."""
        while True:
            fit.write_text(write())
            self.calibration = calibrate_ends(self.folder, fit, self.ends, f"{tag}{self.rounds}")
            self.pending = {name: c for name, c in self.calibration.items()
                            if c and any(codes not in self.checked for codes in check_codes(c))}
            if not self.pending or self.rounds == CHECK_ROUNDS:
                return
            self.rounds += 1
            self.take(parallel([self.call(name, c, self.rounds) for name, c in self.pending.items()], self.jobs))

    def kdco_errors(self):
        """For each end: |K/K_target - 1| in % from the check runs at the last calibration's
        codes, the codes, the reason why there is no K, and a line that says how K was counted."""
        found = {}
        for name, e in self.ends.items():
            c = self.calibration[name]
            if c is None:
                found[name] = (None, None, f"the model's cold start at N = {e['n']} did not lock", None)
                continue
            if name in self.pending:
                found[name] = (None, c, f"the calibration still moved after {CHECK_ROUNDS} rounds of check runs, "
                                        f"last to wide {c['wide']} mid {c['mid']} narrow {c['narrow']} G {c['gain']}",
                               None)
                continue
            sets = check_codes(c)
            (f1, _, run1), (f2, _, run2) = self.checked[sets[0]], self.checked[sets[1]]
            k = counted_kdco(f1, f2, c["dtw1"], c["dtw2"], c["window"])
            text = (f"{name} end: K_DCO {k / 1e6:.4f} MHz/LSB at G = {c['gain']}, counted over {c['window']} cycles "
                    f"from transistor runs {run1} and {run2} at wide {c['wide']} mid {c['mid']} narrow {c['narrow']}, "
                    f"fine {c['dtw1']} ({f1 / 1e9:.5f} GHz) and {c['dtw2']} ({f2 / 1e9:.5f} GHz)")
            found[name] = (100 * abs(k / K_DCO_TARGET - 1), c, None, text)
        return found


def tdc_phase_deck(corner, folder, codes):
    """Ring at fixed codes driving the TDC, the divider and the output buffer, as in the loop.

    The whole deck has no operating point (a singular matrix in the dco's code inputs), so it
    starts as the loop runs do: the header bias at its own operating point, the ring running
    from one node of each inverting pair set high.
    """
    sweep = dco_sweep_module()
    bias = bias_point(corner, folder / "tdc_phase_bias", codes[0])
    levels = sweep.port_levels(*codes)
    bodies = subckt_bodies([corner.netlist])
    for cell in ("dco", "tdc", "divider", "outbuf"):
        if cell not in bodies:
            raise BenchError(f"no subckt {cell} in the netlist")
    tdc_nets = {"cks": "cks"}
    tdc_nets.update({f"p{i}": f"p{i}" for i in range(8)})
    tdc_nets.update({f"{bus}{i}": f"{bus}{i}" for bus in ("cnt", "cnth", "cs", "chs") for i in range(5)})
    tdc_nets.update({f"th{i}": f"th{i}" for i in range(16)})
    divider_nets = dict(ck="p0", ckh="p4", rst="div_rst", ckdiv="ckdiv")
    divider_nets.update({f"{bus}{i}": f"{bus}{i}" for bus in ("cnt", "cnth") for i in range(5)})
    divider_nets.update({f"md{i}": "0" for i in range(5)})         # M coded 0 is 32, 2N at N = 16
    outbuf_nets = dict(p0="p0", p4="p4", clk_out="clk_out")

    def instance(cell, nets):
        wired = []
        for port in bodies[cell][0]:
            key = port.lower()
            if key in ("vdd", "vss"):
                wired.append("vdd" if key == "vdd" else "0")
            elif key in nets:
                wired.append(nets[key])
            else:
                raise BenchError(f"the TDC phase run has no net for port {port} of {cell}")
        return f"X{cell} " + " ".join(wired) + f" {cell}"

    phases = [f"phase{k}" for k in range(PHASES)]
    inside = {w for words in bodies["tdc"][1] for w in words[1:]}
    missing = [p for p in phases if p not in inside]
    if missing:
        raise BenchError(f"the tdc has no interpolated phase nets {missing}")
    load = f"{{{FLOP_D_LOAD:g}*cscale}}"
    stop = PHASE_START + (PHASE_CYCLES + 2) / (N_LOOP * F_REF)
    lines = [f"* TDC phases with their real loads, corner {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += ["Vdd      vdd     0    {vdd}", "Ven      en      0    {vdd}", "Vbias    bias_en 0    {vdd}",
              "Vbypass  bypass  0    {vdd}"]
    lines.append(header_bias_line(corner.netlist, "Xbias", en="bias_en", bypass="bypass", vbp="vbp", vdd="vdd",
                                  vss="0"))
    for port in sweep.CODE_PORTS:
        lines.append(f"V{port:<7} {port} 0 {{vdd}}" if levels[port] else f"V{port:<7} {port} 0 0")
    # The bias's filter capacitor hangs from vdd, so vdd starts at its level too.
    lines.append(".ic " + " ".join([f"v(vbp)={bias['vbp']:.5f}", f"v(vdd)={corner.vdd:g}"]
                                   + [f"v(xbias.{n})={v:.5f}" for n, v in sorted(bias.items()) if n != "vbp"]))
    lines.append(".ic " + " ".join(f"v(xdco.{n})={0.7 * corner.vdd:.4f}" for n in ("x0", "xb1", "x2", "xb3")))
    lines.append("Xdco " + " ".join("0" if p == "vss" else p for p in sweep.DCO_PORTS) + " dco")
    if [p.lower() for p in bodies["dco"][0]] != [p.lower() for p in sweep.DCO_PORTS]:
        raise BenchError("the dco's ports differ from the tuning decks' order")
    lines += [instance("tdc", tdc_nets), instance("divider", divider_nets), instance("outbuf", outbuf_nets),
              "Cspine   clk_out 0 {30f*cscale}",
              f"Vref     ref_src 0 pulse(0 {{vdd}} 0.2n {REF_EDGE:g} {REF_EDGE:g} {T_REF / 2 - REF_EDGE:g} {T_REF:g})",
              "Rref     ref_src cks {100*rscale}",
              "Vrst     div_rst 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)"]
    lines += [f"Cl_{net} {net} 0 {load}" for net in
              [f"th{i}" for i in range(16)] + [f"{b}{i}" for b in ("cs", "chs") for i in range(5)] + ["ckdiv"]]
    lines += control_head("trap")
    lines.append(f"tran 1p {stop:.6e} {PHASE_START - 0.5e-9:.6e} {PHASE_STEP:g} uic")
    lines.append("wrdata tdc_phase_wave.txt v(p0) " + " ".join(f"v(xtdc.{p})" for p in phases))
    lines += control_tail()
    return "\n".join(lines) + "\n"


def tdc_phase_positions(corner, times, waves):
    """Each interpolated phase's rising crossing after phase 0's, in UI, over whole cycles."""
    level = corner.vdd / 2
    edges = [rising_edges(times, wave, level) for wave in waves[1:]]
    base = [e for e in edges[0] if e >= PHASE_START]
    if len(base) < 3:
        raise BenchError(f"phase 0 has {len(base)} rising edges after {PHASE_START * 1e9:.1f} ns")
    base = base[:-1]
    period = (base[-1] - base[0]) / (len(base) - 1)
    positions, spread = [0.0], 0.0
    for k in range(1, PHASES):
        found = []
        for start in base:
            near = [e for e in edges[k] if start - period / 32 <= e < start + period * 31 / 32]
            if len(near) != 1:
                raise BenchError(f"TDC phase {k} has {len(near)} rising edges in the cycle from {start:.4e} s")
            found.append((near[0] - start) / period)
        positions.append(sum(found) / len(found))
        spread = max(spread, max(found) - min(found))
    for k in range(1, PHASES):
        if not positions[k - 1] < positions[k] < 1.0:
            raise BenchError(f"TDC phases out of order: {positions}")
    return positions, period, spread, len(base)


def dtc_load_lines(netlist, clock_pins=True):
    """What the dtc drives: the TDC's clock buffer, copied, and the sampler clock pins on its
    output as gate-only devices (their Miller charge is left out)."""
    bodies = subckt_bodies([netlist])
    if "tdc" not in bodies:
        raise BenchError("no subckt tdc in the netlist")
    ports, body = bodies["tdc"]
    clock = ports[0].lower()
    buffer, nets = [], {clock}
    # the buffer: devices gated by the clock port, then by what those drive, two stages
    for _ in range(2):
        stage = [w for w in body if w[0][0].lower() == "n" and w[2].lower() in nets and w not in buffer]
        buffer += stage
        nets |= {w[1].lower() for w in stage}
    if not buffer:
        raise BenchError(f"the tdc has no devices gated by its clock port {clock}")
    rename = {clock: "cks", "vss": "0"}
    lines = [" ".join([f"Nload_{w[0]}"] + [rename.get(n.lower(), n) for n in w[1:5]] + w[5:]).split("$")[0]
             for w in buffer]
    lines += [" ".join([f"Cload_{w[0]}"] + [rename.get(n.lower(), n) for n in w[1:3]] + w[3:]).split("$")[0]
              for w in body if w[0][0].lower() == "c" and w[1].lower() in nets]
    if not clock_pins:
        return lines

    # the last stage's output, and the clock pins of the subckts that it reaches
    last = {w[1].lower() for w in buffer if w[2].lower() in nets - {clock}} - {clock}
    fins = {}
    for w in body:
        if w[0][0].lower() != "x":
            continue
        plain = [x for x in w[1:] if "=" not in x]
        cell, pins = plain[-1].lower(), [x.lower() for x in plain[:-1]]
        if cell not in bodies or not last & set(pins):
            continue
        cell_ports = [p.lower() for p in bodies[cell][0]]
        for pin, net in zip(cell_ports, pins):
            if net not in last:
                continue
            for device in bodies[cell][1]:
                if device[0][0].lower() == "n" and device[2].lower() == pin:
                    model = device[5]
                    size = {k.split("=")[0].lower(): k.split("=")[1] for k in device[6:] if "=" in k}
                    key = (model, size.get("l", "20n"), net)
                    fins[key] = fins.get(key, 0) + int(size.get("nfin", "1"))
    for (model, length, net), count in sorted(fins.items()):
        rail = "vdd" if model.lower().startswith("p") else "0"
        lines.append(f"Nclk_{model}_{net} {rail} {net} {rail} {rail} {model} l={length} nfin={count}")
    return lines


def dtc_instance(netlist, nets):
    bodies = subckt_bodies([netlist])
    if "dtc" not in bodies:
        raise BenchError("no subckt dtc in the netlist")
    wired = []
    for port in bodies["dtc"][0]:
        key = port.lower()
        if key not in nets:
            raise BenchError(f"the dtc runs have no net for dtc port {port}")
        wired.append(nets[key])
    return "Xdtc " + " ".join(wired) + " dtc"


DTC_NETS = dict(ckref="ckref", cks="cks", vdd="vdd", vss="0", **{f"d{i}": f"d{i}" for i in range(4)},
                **{f"s{i}": f"s{i}" for i in range(4)})


def dtc_delay_deck(corner, schedule):
    """One transient with a ckref edge for each (span, dither) code pair, the codes changing
    after ckref falls, as the logic changes them."""
    edges = [DTC_FIRST + k * DTC_PERIOD for k in range(len(schedule) + 1)]
    stop = edges[-1]
    lines = [f"* dtc delays, corner {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
             "Vdd      vdd     0    {vdd}",
             f"Vref     ref_src 0    pulse(0 {{vdd}} {DTC_FIRST - REF_EDGE / 2:g} {REF_EDGE:g} {REF_EDGE:g} "
             f"{DTC_HIGH - REF_EDGE:g} {DTC_PERIOD:g})",
             "Rref     ref_src ref_in {100*rscale}",
             "Xrx      ref_in ckref vdd 0 ref_rx",
             f"Cl_ckref ckref   0    {{{CLOCK_LOAD:g}*cscale}}",
             dtc_instance(corner.netlist, DTC_NETS)]
    lines += dtc_load_lines(corner.netlist)
    for bus, index in (("s", 0), ("d", 1)):
        for bit in range(4):
            points, level = [], None
            for k, codes in enumerate(schedule):
                new = codes[index] >> bit & 1
                if new != level:
                    t = 0.0 if k == 0 else edges[k - 1] + DTC_HIGH + DTC_CHANGE
                    if k:
                        points.append(f"{t:.5e} {'{vdd}' if level else 0}")
                        t += REF_EDGE / 2
                    points.append(f"{t:.5e} {'{vdd}' if new else 0}")
                    level = new
            lines.append(f"V{bus}{bit}      {bus}{bit}_src 0 pwl({' '.join(points)})")
            lines.append(f"R{bus}{bit}      {bus}{bit}_src {bus}{bit} {{100*rscale}}")
    lines += control_head("trap")
    lines.append(f"tran 1p {stop:.5e} 0 {DTC_STEP:g}")
    lines.append("wrdata dtc_wave.txt v(ckref) v(cks) v(xdtc.x)")
    lines += control_tail()
    return "\n".join(lines) + "\n"


def dtc_delay_run(corner, folder, name, schedule):
    """Delay from each ckref rise to the cks rise, and the slope of the delay node x there."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.cir"
    deck.write_text(dtc_delay_deck(corner, schedule))
    text = run_ngspice(deck, work / f"{name}.log")
    times, waves = read_wave(work / "dtc_wave.txt", 3)
    level = corner.vdd / 2
    starts = rising_edges(times, waves[0], level)
    ends = rising_edges(times, waves[1], level)
    if len(starts) != len(schedule) or len(ends) != len(schedule):
        raise BenchError(f"dtc run {name}: {len(starts)} ckref and {len(ends)} cks edges for {len(schedule)} codes")
    delays, slopes = [], []
    for t0, t1 in zip(starts, ends):
        if not 0 < t1 - t0 < DTC_HIGH:
            raise BenchError(f"dtc run {name}: cks rises {(t1 - t0) * 1e12:.1f} ps after ckref")
        delays.append(t1 - t0)
        slopes.append((abs(value_at(times, waves[0], t0 + 0.5e-12) - value_at(times, waves[0], t0 - 0.5e-12)) / 1e-12,
                       abs(value_at(times, waves[2], t1 - 0.5e-12) - value_at(times, waves[2], t1 + 0.5e-12)) / 1e-12))
    return delays, slopes, analysis_time(text)


def dtc_runs(corner, folder):
    """dtc delays at every dither code at the span codes around those that give one TDC step at
    3.0 and 4.0 GHz, and its timing noise."""
    cpu = 0.0
    # the span of every span code, from dither codes 0 and 15
    coarse = [(s, d) for s in range(16) for d in (0, 15)]
    ends, end_slopes, used = dtc_delay_run(corner, folder, "dtc_spans", coarse)
    cpu += used
    spans = {s: (ends[2 * s + 1] - ends[2 * s]) * 16 / 15 for s in range(16)}
    say("dtc spans (run dtc_spans): " + ", ".join(f"{s}: {spans[s] * 1e12:.2f}" for s in range(16)) + " ps")
    # The span codes either side of the nearest to one step at each end. The logic's trim can
    # settle a code from the nearest: at tt it held code 12 where 13 was nearest at N = 12, and
    # the model then interpolated code 12 from 8 and 13 (signoff sim run of 2026-12-21).
    chosen, best = set(), {}
    for _, n in MODEL_ENDS:
        step = 1 / (PHASES * n * F_REF)
        best[n] = min(range(16), key=lambda s: abs(spans[s] - step))
        chosen |= {s for s in (best[n] - 1, best[n], best[n] + 1) if 0 <= s <= 15}
        say(f"dtc: span code {best[n]} gives {spans[best[n]] * 1e12:.2f} ps against the {step * 1e12:.2f} ps step "
            f"at N = {n} ({100 * (spans[best[n]] / step - 1):+.1f} %)")
    # Dither codes 0 and 15 come from the span run. Both runs read them alike within 0.01 fs at
    # every span code of the code run (schematic, model bench at tt, 2026-12-22).
    inner = range(1, 15)
    fine = [(s, d) for s in sorted(chosen) for d in inner]
    delays, _, used = dtc_delay_run(corner, folder, "dtc_codes", fine)
    cpu += used
    table = {s: [ends[2 * s]] + delays[len(inner) * k:len(inner) * (k + 1)] + [ends[2 * s + 1]]
             for k, s in enumerate(sorted(chosen))}
    for s, row in table.items():
        say(f"dtc span code {s} (runs dtc_spans and dtc_codes): delay " + " ".join(f"{t * 1e12:.2f}" for t in row)
            + " ps")
    # The noise is read with every dither switch on: with some off, their capacitor nodes float
    # and the operating point fails. Dither code 15 has the longest ramp.
    high = best[MODEL_ENDS[-1][1]]
    jitter = dtc_jitter(corner, folder, high, *end_slopes[2 * high + 1])
    return dict(delays=table, jitter=jitter, cpu=cpu)


def trip_search(source, output, level, tag, steps=4):
    """Control lines that move a DC source by secant steps until the output sits at the level;
    the trip is left in the variable {tag}_trip and echoed with the output there."""
    lines = []
    for name, value in (("a", level), ("b", level - 0.02)):
        lines += [f"alter {source} dc = {value:g}", "op", f"let level = {output}",
                  f"set {tag}_x{name} = \"{value:g}\"", f"set {tag}_y{name} = \"$&level\""]
    lines += [f"repeat {steps}",
              f"  let next = ${tag}_xb - (${tag}_yb - {level:g}) * (${tag}_xb - ${tag}_xa) / (${tag}_yb - ${tag}_ya)",
              f"  set {tag}_xa = \"${tag}_xb\"", f"  set {tag}_ya = \"${tag}_yb\"", f"  set {tag}_xb = \"$&next\"",
              f"  alter {source} dc = ${tag}_xb", "  op", f"  let level = {output}", f"  set {tag}_yb = \"$&level\"",
              "end", f"set {tag}_trip = \"${tag}_xb\"",
              f"echo \"{tag}_trip_v = ${tag}_xb\"", f"echo \"{tag}_trip_out_v = ${tag}_yb\""]
    return lines


def dtc_jitter(corner, folder, span, ckref_slope, slope):
    """White timing noise of the dtc from .noise at its switching points: the input buffer's
    input noise over the ckref slope, the discharge current's noise at the delay node x over its
    ramp, and the receiver's input noise over x's slope.

    x is held by a source at the receiver's trip, so the discharge devices' noise flows into it
    and reaches cks no more, and the receiver's is read referred to that source.
    """
    found = subckt_text(corner.netlist, "dtc")
    ports = [w for w in found[0].split()[2:] if "=" not in w and w.lower() != "params:"]
    if "x" in ports or "x" not in " ".join(found[1:-1]).split():
        raise BenchError("the dtc has no inner delay node x")
    vh = corner.vdd / 2
    nets = dict(DTC_NETS)
    # The capacitor bits' gate-only devices leave their internal nodes singular in operating points
    # at -40 C. x is held by Vx here, so those capacitors carry no current and are left out, and
    # 1 Tohm to ground on every node holds the nodes that they leave. At tt the deck reads the same
    # noise with them.
    body = [line for line in found[1:-1] if not re.match(r"nc\d+\s", line.strip().lower())]
    lines = [f"* dtc timing noise, corner {corner.name}", ".option rshunt=1e12", f".include {corner.header}",
             f".include {corner.netlist}",
             ".subckt dtc_probe " + " ".join(ports + ["x"])] + body + [".ends dtc_probe",
             "Vdd      vdd     0    {vdd}", "Vck      ckref   0    dc {vdd} ac 1",
             "Vx       x       0    dc 0 ac 1", "Hsense   sense   0    Vx 1"]
    for bus, code in (("d", 15), ("s", span)):
        for bit in range(4):
            lines.append(f"V{bus}{bit}      {bus}{bit}      0    {'{vdd}' if code >> bit & 1 else 0}")
    missing = [p for p in ports if p.lower() not in nets]
    if missing:
        raise BenchError(f"the dtc noise run has no net for dtc port(s) {missing}")
    lines.append("Xdtc " + " ".join(nets[p.lower()] for p in ports) + " x dtc_probe")
    # The gate-only clock pins leave their devices' thermal nodes singular in a DC sweep, and
    # the second buffer stage isolates them from cks, so they are left out here.
    lines += dtc_load_lines(corner.netlist, clock_pins=False)
    band = 0.35 / (0.6 * corner.vdd / slope)
    # A DC sweep of x fails to converge at most points (MOS capacitors on floating nodes), while
    # a lone operating point converges, so each trip is found by secant steps between them.
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", f"alter Vx dc = {vh:g}"]
    lines += trip_search("Vck", "v(xdtc.n1)", vh, "dtc_buffer")
    lines += ["alter Vck dc = $dtc_buffer_trip", "op",
              "noise v(xdtc.n2) Vck dec 20 1e4 1e10", "let vn = inoise_total", "echo \"dtc_buffer_noise_v = $&vn\"",
              f"alter Vck dc = {corner.vdd:g}"]
    lines += trip_search("Vx", "v(cks)", vh, "dtc")
    lines += ["alter Vx dc = $dtc_trip", "op",
              "let idis = abs(i(Vx))", "echo \"dtc_discharge_a = $&idis\"",
              # each noise analysis leaves its integrated plot current, and only that is read
              f"noise v(cks) Vx dec 10 1e6 {band:.4g}", "let vn = inoise_total",
              "echo \"dtc_receiver_noise_v = $&vn\"",
              f"noise v(sense) Vck lin 2 {DTC_NOISE_HZ:g} {DTC_NOISE_HZ + DTC_NOISE_BAND:g}",
              f"let n = onoise_total / {math.sqrt(DTC_NOISE_BAND):g}", "echo \"dtc_current_noise = $&n\""]
    lines += control_tail()
    deck = folder / "dtc_noise.cir"
    deck.write_text("\n".join(lines) + "\n")
    text = run_ngspice(deck, folder / "dtc_noise.log")
    trip = measured(text, "dtc_trip_v")
    if abs(measured(text, "dtc_trip_out_v") - vh) > 0.05 * corner.vdd:
        raise BenchError(f"dtc noise: cks reads {measured(text, 'dtc_trip_out_v'):.3f} V at the trip found for x")
    current = measured(text, "dtc_discharge_a")
    density = measured(text, "dtc_current_noise")
    receiver = measured(text, "dtc_receiver_noise_v")
    if abs(measured(text, "dtc_buffer_trip_out_v") - vh) > 0.05 * corner.vdd:
        raise BenchError(f"dtc noise: n1 reads {measured(text, 'dtc_buffer_trip_out_v'):.3f} V at the buffer's trip")
    buffer = measured(text, "dtc_buffer_noise_v") / ckref_slope
    if current <= 0 or slope <= 0:
        raise BenchError(f"dtc noise: discharge current {current:.3g} A, slope {slope:.3g} V/s")
    # charge noise over the ramp from vdd to the trip, S T / 2, as time through the current
    ramp = (corner.vdd - trip) / slope
    discharge = math.sqrt(density ** 2 * ramp / 2) / current
    own = receiver / slope
    total = math.sqrt(buffer ** 2 + discharge ** 2 + own ** 2)
    say(f"dtc noise (run dtc_noise, span code {span}, dither 15): input buffer {buffer * 1e15:.1f} fs over "
        f"{ckref_slope * 1e-9:.1f} V/ns; discharge {current * 1e6:.1f} uA at x = {trip:.3f} V "
        f"with {density:.3g} A/rtHz at {DTC_NOISE_HZ / 1e9:g} GHz over a {ramp * 1e12:.1f} ps ramp, {discharge * 1e15:.1f} fs; "
        f"receiver {receiver * 1e6:.1f} uV rms to {band / 1e9:.1f} GHz over {slope * 1e-9:.2f} V/ns, {own * 1e15:.1f} fs; "
        f"dtc_jitter_s {total:.4g}")
    return total


def bench_model(corner):
    """Short transistor runs at the corner, the fit file, then the loop model's rows."""
    say(f"corner: {corner.name}, run folder {corner.run_dir}")
    folder = corner.run_dir / "model"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0

    # wide codes at the centre of mid and narrow, beside the dtc runs
    probe_codes = [(wide, 8, 8, 32, GAIN_START, 1) for wide in range(8)]
    (probe, used), dtc = parallel([lambda: dco_points(corner, "probe", probe_codes, [1.6e9, 2.0e9] + [2.4e9] * 6,
                                                      periods=3, settle_wide=3e-9),
                                   lambda: dtc_runs(corner, folder)])
    cpu += used + dtc["cpu"]
    say("probe: " + ", ".join(f"wide {c[0]} {f / 1e9:.3f}" for c, f in probe) + " GHz (run probe)")

    # both ends: mid line, narrow ends and fine codes 32 apart, in the band nearest each target
    ends = {}
    for name, n in MODEL_ENDS:
        target = n * F_REF
        wide = min(range(8), key=lambda w: abs(probe[w][1] - target))
        codes = [(wide, mid, 8, 32, GAIN_START, 1) for mid in MODEL_MIDS if mid != 8]
        codes += [(wide, 8, narrow, 32, GAIN_START, 1) for narrow in (0, 15)]
        codes += [(wide, 8, 8, fine, GAIN_START, 1) for fine in MODEL_FINES]
        codes += [(wide, 8, 8, MODEL_FINES[1], 24, 1)]
        f_low = [probe[wide][1] * (END_MARGIN_MID if c[1] < 8 else END_MARGIN) for c in codes]
        ends[name] = dict(n=n, wide=wide, codes=codes, f_low=f_low)
    found = parallel([lambda e=e, name=name: dco_points(corner, f"end_{name}", e["codes"], e["f_low"])
                      for name, e in ends.items()])
    # A probe point reads after a 3 ns wide settle, which is enough to pick a code but not to
    # fit, so a wide code measured again in a band run keeps only the band run's points.
    band_wides = {e["wide"] for e in ends.values()}
    points = {c: f for c, f in probe if c[0] not in band_wides}
    for (name, e), (got, used) in zip(ends.items(), found):
        points.update(got)
        cpu += used
        k = (got[-2][1] - got[-3][1]) / (MODEL_FINES[1] - MODEL_FINES[0])
        say(f"{name} end: wide {e['wide']}, K_DCO {k / 1e6:.3f} MHz/LSB at G = {GAIN_START} (untrimmed, run end_{name})")

    checks = CheckRuns(corner, folder, ends, points, band_wides)

    def fit_points():
        """The fit's DCO points. A probe point is also dropped once a check run has measured its
        wide code, which the calibration otherwise reaches through the probe alone."""
        wides = {c[0] for c in checks.checked}
        return [(c, f) for c, f in points.items() if not (c in probe_codes and c[0] in wides)]

    # K_DCO check runs on a fit of the DCO runs alone, with the noise off and even TDC phases
    checks.converge(folder / "fit_dco.txt",
                    lambda: fit_file_text(corner, fit_points(), EVEN_PHASES, QUIET,
                                          [f"model at corner {corner.name}: DCO runs of this bench, no noise and even "
                                           "TDC", "phases, for the calibrations that choose the check runs"], dtc),
                    "dco_")

    # the 4.0 GHz lock codes set the ISF, noise and TDC phase runs
    high = checks.calibration["high"]
    if high:
        lock = (high["wide"], high["mid"], high["narrow"], high["fine"], high["gain"], 1)
        f_lock = ends["high"]["n"] * F_REF
        say(f"ISF, noise and TDC phase runs at the codes the calibration locks on at N = {ends['high']['n']}: "
            f"wide {lock[0]}, mid {lock[1]}, narrow {lock[2]}, fine {lock[3]}, G = {lock[4]}")
    else:
        lock = (ends["high"]["wide"], 8, 8, 32, GAIN_START, 1)
        f_lock = probe[lock[0]][1]
        say(f"ISF, noise and TDC phase runs at wide {lock[0]}, mid 8, narrow 8, fine 32, G = {GAIN_START}, "
            f"because the calibration did not lock at N = {ends['high']['n']}")

    # header current at the next wide code, against the high end's first check point
    checked = checks.checked
    base = check_codes(high)[0] if high and check_codes(high)[0] in checked else lock
    other = (base[0] + 1 if base[0] < 7 else base[0] - 1, *base[1:])
    f_other = f_lock * probe[other[0]][1] / probe[base[0]][1]
    sense_codes = [other] + ([] if base in checked else [base])

    def sense_call():
        got = []
        used = 0.0
        for codes in sense_codes:
            found_here, cost = sensed_dco_points(corner, f"sense_wide{codes[0]}", [codes],
                                                 CHECK_MARGIN * (f_other if codes is other else f_lock), CHECK_PERIODS)
            got += found_here
            used += cost
        return got, used

    deck = folder / "isf.cir"
    text, kicks, stop = isf_deck(corner, folder, lock, f_lock)
    deck.write_text(text)
    say(f"ISF run: {ISF_KICKS} kicks of {ISF_CHARGE * 1e15:.1f} fC, {stop * 1e9:.1f} ns at "
        f"{ISF_STEP * 1e12:.2f} ps")
    phase_deck = folder / "tdc_phase.cir"
    phase_deck.write_text(tdc_phase_deck(corner, folder, lock))

    def isf_run():
        return analysis_time(run_ngspice(deck, folder / "isf.log"))

    def phase_run():
        return analysis_time(run_ngspice(phase_deck, folder / "tdc_phase.log"))

    isf_cpu, phase_cpu, (sensed, sense_cpu) = parallel([isf_run, phase_run, sense_call])
    cpu += isf_cpu + phase_cpu + sense_cpu

    times, waves = read_wave(folder / "isf_wave.txt", 12)
    isf = isf_from_wave(corner, times, waves, kicks)
    say("ISF run: ring phases at " + ", ".join(f"{x:.4f}" for x in isf["positions"]) + " UI")
    noise = noise_runs(corner, folder, isf, lock, 1 / isf["period"])

    times, waves = read_wave(folder / "tdc_phase_wave.txt", PHASES + 1)
    tdc, phase_period, phase_spread, phase_cycles = tdc_phase_positions(corner, times, waves)
    steps = [((tdc[(k + 1) % PHASES] - tdc[k]) % 1.0) * phase_period * 1e12 for k in range(PHASES)]
    say(f"TDC phases (run tdc_phase, ring at {1e-9 / phase_period:.4f} GHz, {phase_cycles} cycles, spread "
        f"{phase_spread * phase_period * 1e12:.2f} ps): " + ", ".join(f"{x:.4f}" for x in tdc) + " UI")
    say(f"TDC steps {min(steps):.2f} to {max(steps):.2f} ps against {phase_period * 1e12 / PHASES:.2f} ps")

    # d ln f / d ln I from the measured header current at two wide codes
    pair = {codes: (f, current, f"sense_wide{codes[0]}") for codes, f, current in sensed}
    f_base, i_base, base_run = checked[base] if base in checked else pair[base]
    f_next, i_next, _ = pair[other]
    sensitivity = math.log(f_next / f_base) / math.log(i_next / i_base)
    say(f"d ln f / d ln I: {sensitivity:.3f}, from wide {base[0]} ({f_base / 1e9:.5f} GHz, {i_base * 1e3:.4f} mA, "
        f"run {base_run}) and wide {other[0]} ({f_next / 1e9:.5f} GHz, {i_next * 1e3:.4f} mA, run "
        f"sense_wide{other[0]}) at mid {base[1]}, narrow {base[2]}, fine {base[3]}, G = {base[4]}")
    noise["bias_sensitivity"] = sensitivity

    # the calibration again on the whole fit, with more check runs if it moves
    fit = folder / "fit.txt"
    source = [f"model at corner {corner.name}: schematic runs of this bench (probe, end_*, check_*, isf,",
              "tdc_phase, sense_wide*, stage_noise, header_noise, ref_noise, dtc_spans, dtc_codes, dtc_noise)"]
    checks.converge(fit, lambda: fit_file_text(corner, fit_points(), tdc, noise, source, dtc), "fit_")
    calibration, pending, rounds = checks.calibration, checks.pending, checks.rounds
    cpu += checks.cpu

    final = calibration["high"]
    if final and (final["wide"], final["mid"], final["narrow"]) != lock[:3]:
        say(f"note: the loop locks on wide {final['wide']}, mid {final['mid']}, narrow {final['narrow']} at "
            f"N = {ends['high']['n']}, and the ISF, noise and TDC phase runs were made at wide {lock[0]}, "
            f"mid {lock[1]}, narrow {lock[2]}")

    output, values, status = model_call(folder, ["rows", "--fit", str(fit)], "rows", allow_incomplete=True)
    if status != 0:
        say("the model's rows are incomplete: a loop did not lock, see rows.log")

    # K from the transistor check runs at the codes of the last calibration, which the rows'
    # own cold starts must repeat
    started = {int(m.group(1)): tuple(int(x) for x in m.groups()[1:]) for m in re.finditer(
        r"^# N = (\d+): locked, wide (\d+) mid (\d+) narrow (\d+) fine \d+ fraction \d+ G (\d+)", output, re.M)}
    # untrimmed K at the reset G, from the band runs' fine codes 16 and 48, over the logic's window
    kdco_error, untrimmed = {}, []
    windows = {c["window"] for c in calibration.values() if c}
    for name, e in ends.items() if len(windows) == 1 else ():
        low, high = (points[(e["wide"], 8, 8, fine, GAIN_START, 1)] for fine in MODEL_FINES)
        untrimmed.append(counted_kdco(low, high, *MODEL_FINES, min(windows)))
        say(f"{name} end: untrimmed K_DCO {untrimmed[-1] / 1e6:.4f} MHz/LSB at G = {GAIN_START}, counted from run "
            f"end_{name} at wide {e['wide']} mid 8 narrow 8, fine {MODEL_FINES[0]} and {MODEL_FINES[1]}")
    for name, (error, c, reason, text) in checks.kdco_errors().items():
        n = ends[name]["n"]
        if not reason and started.get(n) != (c["wide"], c["mid"], c["narrow"], c["gain"]):
            reason = f"the rows' cold start at N = {n} locked on other codes ({started.get(n)})"
        if reason:
            say(f"{name} end: no K_DCO from transistors, because {reason}")
            kdco_error[name] = float("nan")
            continue
        kdco_error[name] = error
        say(text)
    say(f"K_DCO check runs: {rounds} round(s), " + ("codes agree" if not pending else "codes did not agree"))

    # the bench's own K and CPU figures close its output, so the program's are renamed
    say(re.sub(r"^(model_cpu_s|kdco_error_low_pct|kdco_error_high_pct|kdco_spread_untrimmed_pct) =",
               lambda m: "model_program_" + m.group(1).replace("model_", "", 1) + " =", output.rstrip(), flags=re.M))
    figure("kdco_error_low_pct", kdco_error["low"])
    figure("kdco_error_high_pct", kdco_error["high"])
    figure("kdco_spread_untrimmed_pct", 100 * (max(untrimmed) - min(untrimmed)) / (sum(untrimmed) / 2)
           if len(untrimmed) == 2 else float("nan"))
    figure("model_transistor_cpu_s", cpu)
    figure("model_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


# ----------------------------------------------------------------------------
# Mismatch bench: a threshold offset on every FinFET, fixed seeds
# ----------------------------------------------------------------------------

MISMATCH_SIGMA   = 10e-3          # threshold sigma of a minimum device, one fin at L = 20 nm
MISMATCH_LENGTH  = 20e-9
MISMATCH_MAX     = 10             # seeds of a run, the make target's ten
MISMATCH_NETLIST = "cells_mismatch.spice"
MISMATCH_RESULT  = "result.json"
MISMATCH_SEEDS   = "seeds.json"
MISMATCH_LABEL   = "Table 10d"      # the datasheet's number of the seeds' table
MISMATCH_FIGURES = ("band_overlap_pct", "kdco_error_low_pct", "kdco_error_high_pct", "tdc_spacing_spread_pct",
                    "narrow_per_mid_min", "narrow_per_mid_max")
KIT_FINFET       = re.compile(r"[np]mos_\w+$")
SPICE_SCALE      = dict(t=1e12, g=1e9, meg=1e6, k=1e3, m=1e-3, u=1e-6, n=1e-9, p=1e-12, f=1e-15)


def spice_value(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise BenchError(f"'{text}' is not a number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def threshold_sigma(nfin, length):
    """Threshold sigma of a FinFET, falling as the root of its fins times its length."""
    if nfin < 1 or nfin != int(nfin) or not length > 0:
        raise BenchError(f"a FinFET of {nfin} fins and L = {length} m has no threshold sigma")
    return MISMATCH_SIGMA / math.sqrt(nfin * length / MISMATCH_LENGTH)


def threshold_offset(seed, path, sigma):
    """The draw of one device, set by the seed and its instance path alone."""
    return random.Random(f"tumvane mismatch {seed} {path.lower()}").gauss(0.0, 1.0) * sigma


def spice_cells(text, where):
    """Subcircuits of a netlist as name -> (head words, body), and the lines outside them.

    Each body line is its words and its inline comment. A subcircuit defined twice, as the
    sign-off netlist does with a kit cell that several blocks use, must read the same both
    times.
    """
    cells, outside, current = {}, [], None
    for line in joined_lines(text):
        mark = re.search(r"(^|\s)\$", line)
        code, comment = (line[:mark.start()], line[mark.start():].strip()) if mark else (line, "")
        words = code.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current or len(words) < 2:
                raise BenchError(f"{where}: .subckt {' '.join(words[1:2])} inside another or without a name")
            current = (words, [])
        elif key == ".ends":
            if not current:
                raise BenchError(f"{where}: .ends outside a subckt")
            name = current[0][1].lower()
            if name in cells and [w.lower() for w in cells[name][0]] + cells[name][1] != \
                    [w.lower() for w in current[0]] + current[1]:
                raise BenchError(f"{where}: subckt {name} is defined twice, differently")
            cells.setdefault(name, current)
            current = None
        elif current:
            current[1].append((words, comment))
        else:
            outside.append(code.strip())
    if current:
        raise BenchError(f"{where}: subckt {current[0][1]} has no .ends")
    return cells, outside


def line_parameters(words, where):
    found = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise BenchError(f"{where}: garbled parameter '{word}'")
            found[key.lower()] = value
    return found


def parameter_value(text, scope, where):
    """A number, or a parameter of the subckt named in braces."""
    found = re.fullmatch(r"\{\s*([a-z_]\w*)\s*\}", text.strip().lower())
    if found:
        if found.group(1) not in scope:
            raise BenchError(f"{where}: parameter {found.group(1)} has no value")
        text = scope[found.group(1)]
    try:
        return spice_value(text)
    except BenchError:
        raise BenchError(f"{where}: cannot read '{text}' as a number")


class MismatchNetlist:
    """The cells with every FinFET of every instance given its own threshold offset.

    A subckt that holds FinFETs is written once for each instance path below each top cell
    and each phase load, so its devices can carry their own delvtrand. The top cells keep
    their names, so that every deck uses them as it is. A subckt without FinFETs is written
    once and shared.
    """

    def __init__(self, netlist, source, seed):
        self.seed = seed
        self.cells, self.outside = spice_cells(Path(netlist).read_text(errors="replace"), str(netlist))
        loads, _ = spice_cells(Path(source).read_text(errors="replace"), str(source))
        sweep = dco_sweep_module()
        if sweep.PHASE_LOAD not in loads:
            raise BenchError(f"{source} has no subckt {sweep.PHASE_LOAD}")
        added = [name for name in loads if name not in self.cells]
        for name in added:
            self.cells[name] = loads[name]
        self.memo, self.names, self.draws, self.lines = {}, set(), [], []

        # the cells that no other instantiates, with the phase load's own parts left out
        used = {self.child(words, name) for name, (_, body) in self.cells.items()
                for words, _ in body if words[0][0] in "xX"}
        self.tops = [name for name in self.cells if name not in used and name not in added and self.finfets(name)]
        self.loads = sweep.phase_loads()
        for name in self.tops:
            self.copy(name, self.cells[name][0][1], name, self.scope(name, {}, {}))
        for name in self.loads:
            self.copy(sweep.PHASE_LOAD, name, name, self.scope(sweep.PHASE_LOAD, {}, {}))

    def child(self, words, where):
        plain = [w for w in words[1:] if "=" not in w]
        if not plain:
            raise BenchError(f"instance {words[0]} in {where} names no subckt")
        return plain[-1].lower()

    def finfets(self, name):
        if name not in self.cells:
            raise BenchError(f"subckt {name} is not in the netlist")
        if name not in self.memo:
            self.memo[name] = 0
            count = 0
            for words, _ in self.cells[name][1]:
                if words[0][0] in "nN":
                    count += 1
                elif words[0][0] in "xX":
                    count += self.finfets(self.child(words, name))
            self.memo[name] = count
        return self.memo[name]

    def scope(self, name, given, parent):
        """Parameters of a subckt instance: its defaults, with what the instance gives, a
        reference to the parent's own taken at once."""
        values = line_parameters(self.cells[name][0][2:], name)
        for key, value in given.items():
            found = re.fullmatch(r"\{\s*([a-z_]\w*)\s*\}", value.strip().lower())
            values[key] = parent[found.group(1)] if found and found.group(1) in parent else value
        return values

    def unique(self, cell, path):
        name = re.sub(r"\W", "_", f"{cell}__{path.replace('.', '__')}")
        if name.lower() in self.names or name.lower() in self.cells:
            raise BenchError(f"the copy of {cell} at {path} would take the name {name} twice")
        self.names.add(name.lower())
        return name

    def copy(self, name, new_name, path, scope):
        head, body = self.cells[name]
        lines = [" ".join([".subckt", new_name] + head[2:])]
        pending = []
        for words, comment in body:
            words = list(words)
            kind = words[0][0].lower()
            where = f"{words[0]} in {name}"
            if kind == "n":
                words.append(self.draw(words, f"{path}.{words[0].lower()}", scope, where))
            elif kind == "x":
                cell = self.child(words, name)
                if self.finfets(cell):
                    child_path = f"{path}.{words[0].lower()}"
                    copy_name = self.unique(self.cells[cell][0][1], child_path)
                    index = max(k for k, w in enumerate(words) if "=" not in w)
                    words[index] = copy_name
                    pending.append((cell, copy_name, child_path,
                                    self.scope(cell, line_parameters(words[1:], where), scope)))
            lines.append(" ".join(words) + (f" {comment}" if comment else ""))
        lines.append(f".ends {new_name}")
        self.lines += lines + [""]
        for job in pending:
            self.copy(*job)

    def draw(self, words, path, scope, where):
        plain = [w for w in words[1:] if "=" not in w]
        if not plain or not KIT_FINFET.match(plain[-1].lower()):
            raise BenchError(f"{where}: '{plain[-1] if plain else ''}' is not a kit FinFET model")
        given = line_parameters(words[1:], where)
        for key in ("delvtrand", "m"):
            if key in given:
                raise BenchError(f"{where} already carries {key}")
        for key in ("nfin", "l"):
            if key not in given:
                raise BenchError(f"{where} gives no {key}")
        nfin = parameter_value(given["nfin"], scope, where)
        length = parameter_value(given["l"], scope, where)
        sigma = threshold_sigma(nfin, length)
        offset = threshold_offset(self.seed, path, sigma)
        self.draws.append((path, int(nfin), length, sigma, offset))
        return f"delvtrand={offset:.6e}"

    def shared(self):
        """Subckts without FinFETs, written once."""
        lines = []
        for name, (head, body) in self.cells.items():
            if not self.finfets(name):
                lines += [" ".join(head)] + [" ".join(w) + (f" {c}" if c else "") for w, c in body]
                lines += [f".ends {head[1]}", ""]
        return lines

    def text(self, netlist):
        head = [f"* Generated by tumvane_bench.py from {netlist}: seed {self.seed}, a threshold offset (delvtrand)",
                f"* on each of {len(self.draws)} FinFETs, sigma {MISMATCH_SIGMA * 1e3:g} mV for one fin at L = "
                f"{MISMATCH_LENGTH * 1e9:g} nm, scaled by 1/sqrt(nfin x L / {MISMATCH_LENGTH * 1e9:g} nm).",
                f"* Top cells {', '.join(self.tops)} and phase loads {', '.join(self.loads)}.", ""]
        return "\n".join(head + [line for line in self.outside if line] + self.shared() + self.lines) + "\n"


def mismatch_netlist(netlist, source, seed, path):
    """Write the seed's netlist and return its draws, (path, fins, length, sigma, offset)."""
    for file in (netlist, source):
        if not Path(file).is_file():
            raise BenchError(f"missing file {file}")
    made = MismatchNetlist(netlist, source, seed)
    bodies = subckt_bodies([netlist, source])
    expected = sum(finfet_count(bodies, top) for top in made.tops)
    expected += len(made.loads) * finfet_count(bodies, dco_sweep_module().PHASE_LOAD)
    if len(made.draws) != expected or len({d[0] for d in made.draws}) != expected:
        raise BenchError(f"{len(made.draws)} draws for {expected} FinFETs in the cells and phase loads")
    Path(path).write_text(made.text(netlist))
    return made.draws


# ----------------------------------------------------------------------------
# Mismatch bench: one seed
# ----------------------------------------------------------------------------

def mismatch_ends(bands, sweep):
    """Band nearest each end's target, from the seed's sweep."""
    ends = {}
    for name, n in MODEL_ENDS:
        try:
            band = sweep.preset(bands, n * F_REF)
        except sweep.SweepError as failure:
            raise BenchError(f"no band for N = {n}: {failure}")
        ends[name] = dict(n=n, band=(band["wide"], band["mid"], band["narrow"]))
    return ends


def banded_wides(points):
    """Wide codes whose points vary both mid and narrow."""
    wides = {}
    for wide, mid, narrow, *_ in points:
        wides.setdefault(wide, (set(), set()))
        wides[wide][0].add(mid)
        wides[wide][1].add(narrow)
    return {w for w, (mids, narrows) in wides.items() if len(mids) > 1 and len(narrows) > 1}


def mismatch_seed(corner, seed, tdc_phases):
    """One seed on its own netlist: tuning sweep, calibration with check runs, and the TDC phases
    where they are asked for."""
    folder = corner.run_dir
    result = dict(seed=seed, failure=None, tdc_phases=tdc_phases)
    failures = []
    try:
        sweep = dco_sweep_module()
        netlist = folder / MISMATCH_NETLIST
        draws = mismatch_netlist(corner.netlist, sweep.TDC_SOURCE, seed, netlist)
        (folder / "draws.txt").write_text("# path  fins  L (m)  sigma (V)  delvtrand (V)\n" + "".join(
            f"{p} {n} {length:.3e} {s:.4e} {o:+.4e}\n" for p, n, length, s, o in draws))
        sigmas = [d[3] for d in draws]
        offsets = [d[4] for d in draws]
        result["devices"] = len(draws)
        say(f"seed {seed}: {len(draws)} FinFETs drawn, sigma {min(sigmas) * 1e3:.3f} to {max(sigmas) * 1e3:.3f} mV, "
            f"offsets {min(offsets) * 1e3:+.2f} to {max(offsets) * 1e3:+.2f} mV ({netlist.name}, draws.txt)")
        corner = copy.copy(corner)
        corner.netlist = netlist

        # least overlap and step ratio, as the blocks bench sweeps
        try:
            bands = sweep.sweep(corner)
            found = sweep.range_figures(bands)
            ratios = sweep.step_ratios(bands)
        except sweep.SweepError as failure:
            raise BenchError(f"DCO sweep: {failure}")
        result.update(band_overlap_pct=found["band_overlap_pct"], overlap_pair=list(found["band_overlap_pair"]),
                      range_gap_mhz=found["range_gap_mhz"], narrow_per_mid_min=min(ratios.values()),
                      narrow_per_mid_max=max(ratios.values()))
        wide, mid = found["band_overlap_pair"]
        say(f"seed {seed}: least overlap {found['band_overlap_pct']:.2f} % at wide {wide} mid {mid}/{mid + 1}, gap "
            f"{found['range_gap_mhz']:.1f} MHz, range {found['range_low_ghz']:.3f} to {found['range_high_ghz']:.3f} GHz")
        say(f"seed {seed}: narrow steps per mid step " + ", ".join(
            f"wide {w} mid {m}/{m + 1} {r:.2f}" for (w, m), r in sorted(ratios.items())))

        # the seed's own fit: sweep points, then fine and gain points at the end bands
        model_dir = folder / "model"
        model_dir.mkdir(parents=True, exist_ok=True)
        points = {(w, m, n, sweep.FINE_MID, sweep.GAIN_DEFAULT, sweep.DITHER_MID): f
                  for (w, m, n), f in bands.measured.items()}
        ends = mismatch_ends(bands, sweep)
        checks = CheckRuns(corner, model_dir, ends, points, banded_wides(points))
        checks.take(parallel([checks.run(f"fine_{name}", [(*e["band"], fine, gain, 1) for fine, gain in
                                                          ((MODEL_FINES[0], GAIN_START), (MODEL_FINES[1], GAIN_START),
                                                           (MODEL_FINES[1], 24))], name)
                              for name, e in ends.items()]))
        fit = model_dir / "fit.txt"
        source = [f"mismatch seed {seed} at corner {corner.name}: schematic runs of this seed (dco_sweep, fine_*,",
                  "check_*) on its own netlist, no noise and even TDC phases"]
        checks.converge(fit, lambda: fit_file_text(corner, sorted(points.items()), EVEN_PHASES, QUIET, source), "seed_")

        for name, (error, c, reason, text) in checks.kdco_errors().items():
            if reason:
                failures.append(f"no K_DCO at the {name} end, because {reason}")
                continue
            say(f"seed {seed}: {text}")
            result[f"kdco_error_{name}_pct"] = error
            result[f"gain_{name}"] = c["gain"]
            result[f"codes_{name}"] = [c["wide"], c["mid"], c["narrow"], c["fine"], c["gain"]]
        say(f"seed {seed}: K_DCO check runs, {checks.rounds} round(s), "
            + ("codes agree" if not checks.pending else "codes did not agree"))

        # TDC phase spacing with its real loads at the codes locked on at N = 16, for make
        # mismatch and the seed loop study only, because no row reads it
        high = checks.calibration["high"]
        if tdc_phases == "skip":
            say(f"seed {seed}: no TDC phase run, as the bench was asked")
        elif high:
            lock = (high["wide"], high["mid"], high["narrow"], high["fine"], high["gain"], 1)
            deck = model_dir / "tdc_phase.cir"
            deck.write_text(tdc_phase_deck(corner, model_dir, lock))
            run_ngspice(deck, model_dir / "tdc_phase.log")
            times, waves = read_wave(model_dir / "tdc_phase_wave.txt", PHASES + 1)
            tdc, period, _, cycles = tdc_phase_positions(corner, times, waves)
            steps = [((tdc[(k + 1) % PHASES] - tdc[k]) % 1.0) * period for k in range(PHASES)]
            mean = sum(steps) / PHASES
            result["tdc_spacing_spread_pct"] = 100 * (max(steps) - min(steps)) / mean
            say(f"seed {seed}: TDC steps {min(steps) * 1e12:.2f} to {max(steps) * 1e12:.2f} ps against "
                f"{mean * 1e12:.2f} ps, ring at {1e-9 / period:.4f} GHz over {cycles} cycles (run tdc_phase at wide "
                f"{lock[0]} mid {lock[1]} narrow {lock[2]} fine {lock[3]} G {lock[4]})")
        else:
            failures.append("no TDC phase run, because the calibration did not lock at N = 16")
    except BenchError as failure:
        failures.append(str(failure))
    result["failure"] = "; ".join(failures) or None
    result["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    (folder / MISMATCH_RESULT).write_text(json.dumps(result, indent=1) + "\n")
    if result["failure"]:
        say(f"seed {seed} failed: {result['failure']}")
        return 1
    return 0


# ----------------------------------------------------------------------------
# Mismatch bench: the seeds and their worst
# ----------------------------------------------------------------------------

def phases_run(result):
    """Whether the seed made its TDC phase run; a record without the entry predates the choice
    and always made it."""
    asked = result.get("tdc_phases", "run")
    if asked not in ("run", "skip"):
        raise BenchError(f"seed {result.get('seed')}: tdc_phases reads {asked!r}")
    return asked == "run"


def checked_seed(result, seed, where):
    """A seed's result: every figure a finite number, unless the seed is marked failed. The TDC
    spread is left out only where the seed was asked to skip its phase run."""
    if not isinstance(result, dict) or result.get("seed") != seed or "failure" not in result:
        raise BenchError(f"{where} is not the result of seed {seed}")
    for name in MISMATCH_FIGURES:
        value = result.get(name)
        if value is None and result["failure"]:
            continue
        if name == "tdc_spacing_spread_pct" and not phases_run(result):
            if value is not None:
                raise BenchError(f"{where}: {name} reads {value!r} without a TDC phase run")
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{where}: {name} reads {value!r}")
    return result


def seed_result(path, seed):
    if not Path(path).is_file():
        raise BenchError(f"seed {seed} wrote no {Path(path).name}")
    try:
        result = json.loads(Path(path).read_text())
    except ValueError as garbled:
        raise BenchError(f"seed {seed}: {Path(path).name} is garbled ({garbled})")
    return checked_seed(result, seed, f"seed {seed}: {Path(path).name}")


def worst_over_seeds(results):
    """Least overlap, largest K error of either end, largest TDC spread, and the narrowest and
    widest step ratio, over seeds that all ran. The TDC spread is None where no seed made its
    phase run."""
    if not results:
        raise BenchError("no seed to take the worst of")
    for result in results:
        if result.get("failure"):
            raise BenchError(f"seed {result.get('seed')} failed, so no worst is taken")
        checked_seed(result, result.get("seed"), f"seed {result.get('seed')}")
    phases = {phases_run(r) for r in results}
    if len(phases) != 1:
        raise BenchError("some seeds made their TDC phase runs and some did not, so no worst is taken")
    return dict(band_overlap_pct=min(r["band_overlap_pct"] for r in results),
                kdco_error_low_pct=max(r["kdco_error_low_pct"] for r in results),
                kdco_error_high_pct=max(r["kdco_error_high_pct"] for r in results),
                kdco_error_pct=max(max(r["kdco_error_low_pct"], r["kdco_error_high_pct"]) for r in results),
                tdc_spacing_spread_pct=max(r["tdc_spacing_spread_pct"] for r in results) if phases.pop() else None,
                narrow_per_mid_min=min(r["narrow_per_mid_min"] for r in results),
                narrow_per_mid_max=max(r["narrow_per_mid_max"] for r in results))


def seed_row(r):
    def number(key, digits=2):
        value = r.get(key)
        return "--" if value is None else f"{value:.{digits}f}"
    pair = r.get("overlap_pair")
    ratio = (f"{r['narrow_per_mid_min']:.2f} to {r['narrow_per_mid_max']:.2f}"
             if r.get("narrow_per_mid_min") is not None else "--")
    return dict(seed=str(r["seed"]), overlap=number("band_overlap_pct"),
                pair=f"w{pair[0]} m{pair[1]}/{pair[1] + 1}" if pair else "--",
                low=number("kdco_error_low_pct"), gain_low=str(r.get("gain_low", "--")),
                high=number("kdco_error_high_pct"), gain_high=str(r.get("gain_high", "--")),
                spread=number("tdc_spacing_spread_pct"), ratio=ratio,
                cpu=number("cpu_s", 0), result="failed" if r.get("failure") else "ran")


def bench_mismatch(corner, seeds, tdc_phases):
    """Seeds 1 to seeds side by side, each in its own process and folder, then the worst."""
    say(f"corner: {corner.name}, run folder {corner.run_dir}")
    if not 1 <= seeds <= MISMATCH_MAX:
        raise BenchError(f"{seeds} seeds asked for, 1 to {MISMATCH_MAX} allowed")
    say(f"mismatch: seeds 1 to {seeds}, a threshold offset (delvtrand) on every FinFET of the cells and the phase "
        f"loads, sigma {MISMATCH_SIGMA * 1e3:g} mV for one fin at L = {MISMATCH_LENGTH * 1e9:g} nm, scaled by "
        f"1/sqrt(nfin x L / {MISMATCH_LENGTH * 1e9:g} nm)")
    say(f"mismatch: TDC phase runs {'made' if tdc_phases == 'run' else 'skipped, as no row reads them'}")
    start = time.time()
    workers = min(bench_jobs.count(), seeds)
    share = max(1, bench_jobs.count() // workers)
    say(f"mismatch: {workers} seed(s) side by side, {share} ngspice process(es) each")

    # each seed is a process of its own, so its share goes to it as the project's setting
    def run_seed(seed):
        folder = corner.run_dir / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        for stale in (folder / MISMATCH_RESULT, folder / "seed.log"):
            if stale.exists():
                stale.unlink()
        say(f"seed {seed} started")
        began = time.time()
        environment = dict(os.environ, **{bench_jobs.OWN_SETTING: str(share)})
        with open(folder / "seed.log", "w") as out:
            process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "mismatch-seed", "--seed",
                                        str(seed), "--tdc-phases", tdc_phases], cwd=ROOT, stdout=out,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        say(f"seed {seed} ended with status {code} after {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
            f"{time.time() - began:.0f} s wall")
        return code

    seed_list = list(range(1, seeds + 1))
    with ThreadPoolExecutor(workers) as pool:
        statuses = list(pool.map(run_seed, seed_list))

    results = []
    for seed, status in zip(seed_list, statuses):
        folder = corner.run_dir / f"seed{seed}"
        say("")
        say(f"---------------- seed {seed} ({folder / 'seed.log'}) ----------------")
        log = folder / "seed.log"
        say(log.read_text(errors="replace").rstrip() if log.is_file() else "no log")
        try:
            result = seed_result(folder / MISMATCH_RESULT, seed)
        except BenchError as failure:
            result = dict(seed=seed, failure=str(failure))
        if status != 0 and not result["failure"]:
            result["failure"] = f"the seed's run exited with {status}"
        results.append(result)

    say("")
    say("mismatch seeds (schematic, this run):")
    columns = (("seed", "seed", 4), ("overlap", "overlap %", 9), ("pair", "pair", 10), ("low", "K 3.0 %", 8),
               ("gain_low", "G", 3), ("high", "K 4.0 %", 8), ("gain_high", "G", 3), ("spread", "TDC %", 7),
               ("ratio", "narrow/mid", 15), ("cpu", "CPU s", 6), ("result", "", 6))
    say(" ".join(f"{title:>{width}}" for _, title, width in columns))
    for r in results:
        row = seed_row(r)
        say(" ".join(f"{row[key]:>{width}}" for key, _, width in columns))
    for r in results:
        if r["failure"]:
            say(f"seed {r['seed']} failed: {r['failure']}")
    record = dict(corner=corner.name, date=time.strftime("%Y-%m-%d"), sigma_mv=MISMATCH_SIGMA * 1e3,
                  run_dir=str(corner.run_dir), seeds=results)
    (corner.run_dir / MISMATCH_SEEDS).write_text(json.dumps(record, indent=1) + "\n")
    say(f"mismatch wall time: {time.time() - start:.0f} s")

    failed = [r for r in results if r["failure"]]
    if failed:
        raise BenchError(f"{len(failed)} of {seeds} seeds failed, so the worst is not taken")
    worst = worst_over_seeds(results)
    figure("band_overlap_pct", worst["band_overlap_pct"])
    figure("kdco_error_pct", worst["kdco_error_pct"])
    figure("kdco_error_low_pct", worst["kdco_error_low_pct"])
    figure("kdco_error_high_pct", worst["kdco_error_high_pct"])
    if worst["tdc_spacing_spread_pct"] is None:
        say("TDC step spread: not measured, the seeds made no TDC phase runs")
    else:
        figure("tdc_spacing_spread_pct", worst["tdc_spacing_spread_pct"])
    figure("narrow_per_mid_min", worst["narrow_per_mid_min"])
    figure("narrow_per_mid_max", worst["narrow_per_mid_max"])
    figure("mismatch_seeds", seeds)
    figure("mismatch_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def mismatch_table(path):
    """reStructuredText table of a mismatch run's seeds, from its seeds.json."""
    if not Path(path).is_file():
        raise BenchError(f"missing file {path}")
    try:
        record = json.loads(Path(path).read_text())
        seeds = [checked_seed(r, r.get("seed") if isinstance(r, dict) else None, f"{path}, seed entry")
                 for r in record["seeds"]]
        date, corner = record["date"], record["corner"]
    except (ValueError, KeyError, TypeError) as garbled:
        raise BenchError(f"{path} is garbled ({garbled})")
    if not seeds:
        raise BenchError(f"{path} holds no seed")
    heads = [("Seed", ""), ("Least", "overlap (%)"), ("Band", "pair"), ("K error", "3.0 GHz (%)"), ("G", ""),
             ("K error", "4.0 GHz (%)"), ("G", ""), ("TDC step", "spread (%)"), ("Narrow steps", "per mid step"),
             ("Result", "")]
    keys = ("seed", "overlap", "pair", "low", "gain_low", "high", "gain_high", "spread", "ratio", "result")
    rows = [[seed_row(r)[key] for key in keys] for r in seeds]
    if not any(r.get("failure") for r in seeds):
        worst = worst_over_seeds(seeds)
        rows.append(["worst", f"{worst['band_overlap_pct']:.2f}", "", f"{worst['kdco_error_low_pct']:.2f}", "",
                     f"{worst['kdco_error_high_pct']:.2f}", "",
                     "--" if worst["tdc_spacing_spread_pct"] is None else f"{worst['tdc_spacing_spread_pct']:.2f}",
                     f"{worst['narrow_per_mid_min']:.2f} to {worst['narrow_per_mid_max']:.2f}", ""])
    widths = [max(len(h[0]), len(h[1]), *(len(row[k]) for row in rows)) for k, h in enumerate(heads)]
    rule = "   " + " ".join("=" * w for w in widths)

    def line(cells):
        return ("   " + " ".join(f"{c:<{w}}" for c, w in zip(cells, widths))).rstrip()

    lines = [f".. Generated by scripts/tumvane_bench.py mismatch-table (make mismatch) from the run's "
             f"{Path(path).name}; do not edit.", "",
             f".. table:: {MISMATCH_LABEL}. Mismatch seeds at {corner} (schematic, make mismatch, signoff sim run of "
             f"{date})", "",
             rule, line([h[0] for h in heads]), line([h[1] for h in heads]), rule]
    lines += [line(row) for row in rows] + [rule]
    for r in seeds:
        if r.get("failure"):
            lines += ["", f"Seed {r['seed']} failed: {r['failure']}."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Tumvane command benches")
    parser.add_argument("bench", choices=["blocks", "model", "loop", "mismatch", "mismatch-seed", "mismatch-table"])
    parser.add_argument("--behavioural", nargs="?", const="all", default="",
                        help="run the loop with behavioural blocks (all, or a comma list)")
    parser.add_argument("--codes", help="preset codes wide,mid,narrow,fine,fraction,gain in place of "
                        "the DCO runs, for trial runs")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the behavioural run when no sign-off environment is set")
    parser.add_argument("--seeds", type=int, default=3, help="mismatch: seeds 1 to SEEDS")
    parser.add_argument("--seed", type=int, help="mismatch-seed: the one seed to run")
    parser.add_argument("--tdc-phases", choices=["run", "skip"], default="run",
                        help="mismatch: make each seed's TDC phase run, which no row reads")
    parser.add_argument("--record", help="mismatch-table: seeds.json of a mismatch run")
    parser.add_argument("--out", help="mismatch-table: file to write")
    args = parser.parse_args()

    # one seed of the mismatch bench, in its own process, and the table of a run's seeds
    if args.bench in ("mismatch-seed", "mismatch-table"):
        try:
            if args.bench == "mismatch-table":
                if not args.record or not args.out:
                    raise BenchError("mismatch-table needs --record and --out")
                Path(args.out).write_text(mismatch_table(args.record))
                return 0
            if args.seed is None or args.seed < 1:
                raise BenchError("mismatch-seed needs --seed 1 or more")
            corner = Corner()
            corner.run_dir = corner.run_dir / f"seed{args.seed}"
            corner.run_dir.mkdir(parents=True, exist_ok=True)
            say(bench_jobs.describe())
            return mismatch_seed(corner, args.seed, args.tdc_phases)
        except (BenchError, bench_jobs.JobsError) as failure:
            print(f"tumvane_bench failed: {failure}", file=sys.stderr)
            say(f"FAILED: {failure}")
            return 1

    try:
        codes = None
        if args.codes:
            codes = [int(x) for x in args.codes.split(",")]
            if len(codes) != 6:
                raise BenchError("--codes takes six numbers")
        say(bench_jobs.describe())
        if args.bench == "blocks":
            if args.behavioural:
                raise BenchError("the blocks bench has no behavioural mode")
            bench_blocks(Corner())
            return 0
        if args.bench == "model":
            if args.behavioural or codes:
                raise BenchError("the model bench takes no behavioural blocks or codes")
            bench_model(Corner())
            return 0
        if args.bench == "mismatch":
            if args.behavioural or codes:
                raise BenchError("the mismatch bench takes no behavioural blocks or codes")
            bench_mismatch(Corner(), args.seeds, args.tdc_phases)
            return 0
        if args.behavioural:
            # the dtc has no behavioural model
            chosen = set(BLOCKS) - {"dtc"} if args.behavioural == "all" else set(args.behavioural.split(","))
            unknown = chosen - set(BLOCKS)
            if unknown:
                raise BenchError(f"unknown blocks {sorted(unknown)}")
            corner = Corner() if "SIGNOFF_DIR" in os.environ else Corner(args.corner)
            if chosen != set(BLOCKS) and corner.netlist is None:
                raise BenchError("a mixed run needs SIGNOFF_NETLIST for its transistor blocks")
            bench_behavioural(corner, chosen, codes)
        else:
            bench_loop(Corner(), codes)
    except (BenchError, bench_jobs.JobsError) as failure:
        print(f"tumvane_bench failed: {failure}", file=sys.stderr)
        say(f"FAILED: {failure}")
        # the CPU spent still counts in CI's total
        figure(f"{args.bench}_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
