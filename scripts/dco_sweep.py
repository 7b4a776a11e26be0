#!/usr/bin/env python3
# ============================================================================
# dco_sweep.py   Tuning sweep of the transistor DCO
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench_jobs

OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")
TDC_SOURCE = Path(__file__).resolve().parent.parent / "spice" / "tdc.sp"
DONE_MARK = "dco_sweep_complete"

FINE_MID      = 32
GAIN_DEFAULT  = 16
DITHER_MID    = 1           # one of the three dithered cells on is the zero of the MASH output
NARROW_TOP    = 15
MID_TOP       = 15
WIDE_TOP      = 7

TARGET_LOW    = 3.0e9
TARGET_HIGH   = 4.0e9

# Every ring phase carries the TDC's and the divider's input stages, with what
# they drive, as one subcircuit of the TDC netlist.
PHASE_LOAD    = "tdc_phase_load"
SOURCE_OHM    = 100
EDGE_S        = 20e-12
MAX_STEP_S    = 5e-12

# A deck starts from an operating point, so the bias is settled at time zero and the
# ring is released at 1.2 ns. At wide 4, mid 8, narrow 8 with the phase loads, three
# periods read from 3.5 ns are within 0.12 MHz of thirty read from 10 ns at ss, and
# within the 5 MHz scatter of three-period readings at ff, as at 5 ns (schematic,
# scratch DCO runs, 2026-12-21). The wide settle dates from a bias that recovered
# 20 MHz low after 6 ns and within 1 MHz after 11 ns from the kick of a wide step, and
# has not been measured on the filtered bias.
START_S       = 3.5e-9
SETTLE_WIDE_S = 11e-9
SETTLE_S      = 1.2e-9      # after a fine, gain or dither change
SETTLE_MIN_S  = 0.4e-9

# Each mid line has a driver sized to its load. At wide 3, mid 7 to 8 and 8 to 7 both
# read within 1 MHz of the settled value 0.7 ns after the change at tt and ss
# (schematic, scratch DCO runs, 2026-12-21). The waits below date from a single kit
# INVx1 on each line and are kept, since they cost under 2 ns a mid step. The other
# lines wait in proportion to their load, a narrow bit a tenth of the mid bit.
SETTLE_BIT_SET_S   = 1.6e-9
SETTLE_BIT_CLEAR_S = 4.5e-9

PERIODS         = 3         # about 0.5 MHz resolution at 3.5 GHz with a 5 ps step

# ngspice can end a run one rounding error short of its stop time and then abort on a
# step of about 1e-23 s (probe deck of wide 1 at tt, stop 6.3125 ns, 2026-12-21). Such
# a run is made once more with its stop moved 1 ps later.
STOP_NUDGE_S    = 1e-12
PERIODS_MEASURE = 8

# Limits of one sweep, by count. With the temperature-compensated bias, wide codes 3
# to 7 serve the range at ss (125 C), and the sweep there took 52 points before its
# final pass (schematic, scratch blocks run, 2026-12-21). A wide step waits 11 ns and
# a fresh deck 3.5 ns, so each wide code has its own deck: eight probe decks and a deck
# for each wide code in each of the three band passes. The CPU plan takes the
# measured cost of a DCO deck with its header bias, 15 ms a time point, and 30 % more
# for the phase loads, which a deck of nine band points at tt took with the loads
# against a 10.5 fF capacitor on each phase (126 and 97 s, run side by side,
# 2026-12-21).
MAX_POINTS      = 64
MAX_DECKS       = 24
CPU_PER_POINT_S = 20e-3
CPU_BUDGET_S    = 900.0


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def port_levels(wide, mid, narrow, fine=FINE_MID, gain=GAIN_DEFAULT, dith=DITHER_MID):
    """Logic level of every code port of the dco, as the logic decodes it."""
    checks = ((wide, 7), (mid, 15), (narrow, 15), (fine, 63), (gain, 31), (dith, 3))
    for value, top in checks:
        if not isinstance(value, int) or not 0 <= value <= top:
            raise SweepError(f"code {value} outside 0..{top}")
    levels = {}
    for i in range(3):
        levels[f"w{i}"] = wide >> i & 1
    for i in range(4):
        levels[f"m{i}"] = mid >> i & 1
    for i in range(4):
        levels[f"n{i}"] = narrow >> i & 1
    for i in range(6):
        for j in range(5):
            on = (gain >> j & 1) and (fine >> i & 1) if gain >> j & 1 else i == 5
            levels[f"f{5 * i + j}"] = int(bool(on))
    for k in range(3):
        for j in range(5):
            on = dith > k if gain >> j & 1 else k == 0
            levels[f"d{5 * k + j}"] = int(bool(on))
    return levels


CODE_PORTS = list(port_levels(0, 0, 0))
DCO_PORTS = (["en", "vbp"] + CODE_PORTS + [f"p{i}" for i in range(8)] + ["vdd", "vss"])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def settle_time(previous, codes, settle_wide=SETTLE_WIDE_S):
    """Wait after a change of code set, from the load on each line that moves."""
    if previous is None:
        return 0.0
    if codes[0] != previous[0]:
        return settle_wide
    wait = SETTLE_MIN_S
    for index, scale in ((1, 8.0), (2, 80.0)):
        for bit in range(4):
            before, after = previous[index] >> bit & 1, codes[index] >> bit & 1
            if before != after:
                full = SETTLE_BIT_SET_S if after else SETTLE_BIT_CLEAR_S
                wait = max(wait, full * (1 << bit) / scale)
    if tuple(codes[3:]) != tuple(previous[3:]):
        wait = max(wait, SETTLE_S)
    return wait


def schedule(codes_list, f_low, periods, settle_wide=SETTLE_WIDE_S):
    """Start of each code set and of its window, and the end of the run."""
    if isinstance(f_low, (int, float)):
        f_low = [f_low] * len(codes_list)
    if len(f_low) != len(codes_list) or min(f_low) <= 0:
        raise SweepError("each code set needs a positive lowest frequency")
    steps, time, previous = [], START_S, None
    for codes, frequency in zip(codes_list, f_low):
        window = time + settle_time(previous, codes, settle_wide)
        steps.append((time, window))
        time = window + (periods + 1.5) / frequency
        previous = codes
    return steps, time


def pwl(points):
    text = " ".join(f"{t:.4e} {v}" for t, v in points)
    return f"pwl({text})"


def release_lines():
    """Supply, the ring's hold and release, and the bias enable and bypass, each through its source."""
    return ["Vdd      vdd     0    {vdd}",
            "Ven      en_src  0    pwl(0 {vdd} 0.5n {vdd} 0.52n 0 1.2n 0 1.22n {vdd})",
            f"Ren      en_src  en   {{{SOURCE_OHM}*rscale}}",
            "Vbias    bias_src 0   {vdd}",
            f"Rbias    bias_src bias_en {{{SOURCE_OHM}*rscale}}",
            "Vbypass  bypass_src 0 {vdd}",
            f"Rbypass  bypass_src bypass {{{SOURCE_OHM}*rscale}}"]


def subckt_blocks(text):
    """Each subcircuit of a netlist as its name and its lines, .subckt to .ends."""
    blocks, name = {}, None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if keyword == ".ends":
                name = None
    return blocks


def phase_loads():
    """Names of the loads of their own that a netlist can give each phase (mismatch)."""
    return [f"{PHASE_LOAD}_{i}" for i in range(8)]


def phase_load_lines(netlist, supply="vdd", source=TDC_SOURCE):
    """The real next stages on every ring phase.

    The sign-off netlist holds a cell's own hierarchy only, which leaves out the
    phase load, so each subcircuit of the TDC source that the netlist lacks is
    written into the deck. A subcircuit the netlist has is never replaced. A
    netlist that gives each phase a load of its own, as the mismatch bench's
    does, has those loads used instead."""
    have = subckt_blocks(Path(netlist).read_text(errors="replace"))
    own = [name for name in phase_loads() if name in have]
    if own:
        if len(own) != 8:
            raise SweepError(f"{netlist} has loads of their own for {len(own)} phases, not all eight")
        return [f"Xload{i}   p{i}      {supply}  0    {name}" for i, name in enumerate(own)]
    lines = []
    if PHASE_LOAD not in have:
        if not Path(source).is_file():
            raise SweepError(f"missing file {source}")
        found = subckt_blocks(Path(source).read_text(errors="replace"))
        if PHASE_LOAD not in found:
            raise SweepError(f"neither {netlist} nor {source} has subckt {PHASE_LOAD}, the load of one ring phase")
        lines = [line for name, block in found.items() if name not in have for line in block]
    return lines + [f"Xload{i}   p{i}      {supply}  0    {PHASE_LOAD}" for i in range(8)]


def deck_text(header, netlist, codes_list, title, f_low, periods, settle_wide=SETTLE_WIDE_S):
    """One transient that steps through the code sets and measures each."""
    steps, stop = schedule(codes_list, f_low, periods, settle_wide)
    levels = [port_levels(*codes) for codes in codes_list]
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ""]
    # The deck starts from an operating point with the bias and the ring enabled,
    # so vbp is settled on the filter capacitor at once, where a cold start takes
    # 0.26 to 1.37 us (schematic, header_bias noise bench at ff and ss). The ring
    # is then held for 0.7 ns and released, to start as in use.
    lines += release_lines() + ["Xbias    bias_en bypass vbp  vdd  0  header_bias", ""]
    for port in CODE_PORTS:
        current = levels[0][port]
        points = [(0.0, "{vdd}" if current else 0)]
        for (start, _), state in zip(steps[1:], levels[1:]):
            if state[port] != current:
                old = "{vdd}" if current else 0
                new = "{vdd}" if state[port] else 0
                points += [(start, old), (start + EDGE_S, new)]
                current = state[port]
        lines.append(f"V{port:<7} {port}_src 0    {pwl(points)}")
        lines.append(f"R{port:<7} {port}_src {port} {{{SOURCE_OHM}*rscale}}")
    lines.append("")
    ports = " ".join(p if p != "vss" else "0" for p in DCO_PORTS)
    lines.append(f"Xdco     {ports} dco")
    lines += phase_load_lines(netlist)
    lines += ["", ".control", f"pre_osdi {OSDI}", "set num_threads=1", "option klu",
              "option method=trap", f"tran 1p {stop:.4e} 0 {MAX_STEP_S:.1e}"]
    for k, (_, window) in enumerate(steps):
        lines.append(f"meas tran ta{k} when v(p0)={{vdd/2}} rise=1 td={window:.4e}")
        lines.append(f"meas tran tc{k} when v(p0)={{vdd/2}} rise=2 td={window:.4e}")
        lines.append(f"meas tran tb{k} when v(p0)={{vdd/2}} rise={periods + 1} td={window:.4e}")
        lines.append(f"let fq{k} = {periods}/(tb{k}-ta{k})")
        lines.append(f"echo \"sweep_f{k} = $&fq{k}\"")
        lines.append(f"echo \"sweep_t{k} = $&tb{k}\"")
        lines.append(f"echo \"sweep_a{k} = $&ta{k}\"")
        lines.append(f"echo \"sweep_c{k} = $&tc{k}\"")
    lines += ["rusage all", f"echo {DONE_MARK}", ".endc", ".end", ""]
    return "\n".join(lines), steps, stop


def fix_meas_params(text, vdd):
    # meas takes no brace expressions, so the threshold is written as a number
    return text.replace("{vdd/2}", f"{vdd / 2:.6g}")


def header_vdd(header):
    found = re.findall(r"^\s*\.param\s+.*?\bvdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise SweepError(f"{header}: no .param vdd")
    return float(found[-1])


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def log_number(text, name, name_of_deck):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SweepError(f"{name_of_deck}: no single value of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"{name_of_deck}: {name} reads '{found[0]}'")
    if not math.isfinite(value) or value <= 0:
        raise SweepError(f"{name_of_deck}: {name} = {value}")
    return value


def parse_log(text, count, name="deck"):
    """Frequencies and window ends from an ngspice log. Raise on any doubt."""
    if DONE_MARK not in text:
        raise SweepError(f"ngspice stopped before the end of {name}")
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "simulation interrupted" in low or re.search(r"\bmeas.*failed", low):
            raise SweepError(f"{name}: ngspice reported '{line.strip()}'")
    values = [log_number(text, f"sweep_f{k}", name) for k in range(count)]
    ends = [log_number(text, f"sweep_t{k}", name) for k in range(count)]
    return values, ends


def first_edges(text, count, name="deck"):
    """Times of the first and second rising edge that each window reads."""
    return ([log_number(text, f"sweep_a{k}", name) for k in range(count)],
            [log_number(text, f"sweep_c{k}", name) for k in range(count)])


# ngspice's meas (ngspice 45, com_measure_when) counts a rising crossing that falls between
# the first two time points after td, but times it from the next two points, both above the
# level, so the edge reads early: by 108 ps in a band deck of seed 6 of the mismatch bench,
# and by 4.7 ps in one of seed 8 (make mismatch run of 2026-12-22). Later crossings read
# right. A window's first edge is therefore taken only when it reads two maximum steps or
# more after the window's start, and otherwise the window is read from its second edge, over
# one period fewer.
def window_frequencies(steps, values, ends, firsts, seconds, periods, name="deck", guard=2 * MAX_STEP_S):
    """Frequencies with each window's first edge checked against its start."""
    found = list(values)
    for k, ((_, window), end, first, second) in enumerate(zip(steps, ends, firsts, seconds)):
        start = float(f"{window:.4e}")            # td as the deck writes it
        if first >= start + guard:
            continue
        if not start + guard <= second < end or periods < 2:
            raise SweepError(f"{name}: window {k} reads its edges at {first:.4e} and {second:.4e} s, "
                             f"too near its start at {start:.4e} s")
        found[k] = (periods - 1) / (end - second)
        print(f"dco sweep: {name}, window {k}: first edge read at {first:.4e} s, before or within "
              f"{guard * 1e12:g} ps after the window's start at {start:.4e} s, so {found[k] / 1e9:.5f} GHz is "
              f"read over the {periods - 1} periods from the second edge", flush=True)
    return found


def check_windows(steps, stop, ends, name="deck"):
    """Every measurement must end before the next code set is applied."""
    for k, ((_, window), end) in enumerate(zip(steps, ends)):
        limit = steps[k + 1][0] if k + 1 < len(steps) else stop
        if not window < end <= limit:
            raise SweepError(f"{name}: window {k} ends at {end:.4e} s, outside {window:.4e} to {limit:.4e} s")


def run_deck(path):
    """Run one deck in its own folder; return the log, the CPU seconds and the exit status."""
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not installed")
    log = path.with_suffix(".log")
    with bench_jobs.slot(), open(log, "w") as out:
        print(f"dco sweep: ngspice run {path.stem} started", flush=True)
        start = time.time()
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"dco sweep: ngspice run {path.stem} ended after {cpu:.0f} s CPU, {time.time() - start:.0f} s wall",
          flush=True)
    return log.read_text(errors="replace"), cpu, os.waitstatus_to_exitcode(status)


def remainder_abort(text, stop):
    """True if ngspice gave up on a step within STOP_NUDGE_S of the stop time, and nowhere else."""
    found = re.findall(r"Timestep too small; time = ([0-9.eE+-]+),", text)
    return len(found) == 1 and abs(float(found[0]) - stop) < STOP_NUDGE_S


class Budget:
    """Points, decks and planned CPU of one sweep, claimed before each run."""

    def __init__(self):
        self.points, self.decks, self.cpu_plan = 0, 0, 0.0

    def claim(self, name, count, stop):
        cost = stop / MAX_STEP_S * CPU_PER_POINT_S
        if self.points + count > MAX_POINTS:
            raise SweepError(f"{name}: {self.points + count} frequency points, over the {MAX_POINTS} of a sweep")
        if self.decks + 1 > MAX_DECKS:
            raise SweepError(f"{name}: deck {self.decks + 1}, over the {MAX_DECKS} of a sweep")
        if self.cpu_plan + cost > CPU_BUDGET_S:
            raise SweepError(f"{name}: planned CPU {self.cpu_plan + cost:.0f} s, over {CPU_BUDGET_S:.0f} s")
        self.points += count
        self.decks += 1
        self.cpu_plan += cost


class Deck:
    def __init__(self, header, netlist, workdir, name, codes_list, f_low, periods=PERIODS,
                 settle_wide=SETTLE_WIDE_S):
        workdir = Path(workdir) / name
        workdir.mkdir(parents=True, exist_ok=True)
        header, netlist = Path(header).resolve(), Path(netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise SweepError(f"missing file {path}")
        self.name, self.codes_list, self.periods = name, list(codes_list), periods
        text, self.steps, self.stop = deck_text(header, netlist, self.codes_list, f"dco sweep {name}",
                                                f_low, periods, settle_wide)
        self.path = workdir / f"{name}.sp"
        self.path.write_text(fix_meas_params(text, header_vdd(header)))

    def run(self):
        text, cpu, status = run_deck(self.path)
        if status != 0 and remainder_abort(text, self.stop):
            self.path.with_suffix(".log").rename(self.path.with_suffix(".remainder.log"))
            lines = self.path.read_text().splitlines()
            tran = [k for k, line in enumerate(lines) if line.startswith("tran 1p ")]
            if len(tran) != 1:
                raise SweepError(f"{self.path}: no single tran line to move")
            lines[tran[0]] = f"tran 1p {self.stop + STOP_NUDGE_S:.4e} 0 {MAX_STEP_S:.1e}"
            self.path.write_text("\n".join(lines) + "\n")
            text, again, status = run_deck(self.path)
            cpu += again
        if status != 0:
            raise SweepError(f"ngspice exited with {status} on {self.path}")
        values, ends = parse_log(text, len(self.codes_list), str(self.path))
        check_windows(self.steps, self.stop, ends, str(self.path))
        firsts, seconds = first_edges(text, len(self.codes_list), str(self.path))
        return window_frequencies(self.steps, values, ends, firsts, seconds, self.periods, str(self.path)), cpu


def wide_groups(codes_list, f_low):
    """Runs of consecutive code sets on one wide code, each with its planned lowest frequencies."""
    if isinstance(f_low, (int, float)):
        f_low = [f_low] * len(codes_list)
    groups = []
    for codes, frequency in zip(codes_list, f_low):
        if groups and groups[-1][0][-1][0] == codes[0]:
            groups[-1][0].append(codes)
            groups[-1][1].append(frequency)
        else:
            groups.append(([codes], [frequency]))
    return groups


def simulate(header, netlist, workdir, name, codes_list, f_low, periods=PERIODS, settle_wide=SETTLE_WIDE_S):
    """Frequencies and CPU seconds of the code sets, in one deck or, where a wide step waits
    longer than a fresh start, in one deck a wide code."""
    groups = wide_groups(codes_list, f_low)
    if settle_wide <= START_S or len(groups) == 1:
        return Deck(header, netlist, workdir, name, codes_list, f_low, periods, settle_wide).run()
    values, cpu = [], 0.0
    for codes, floors in groups:
        found, used = Deck(header, netlist, workdir, f"{name}_w{codes[0][0]}", codes, floors, periods,
                           settle_wide).run()
        values += found
        cpu += used
    return values, cpu


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
# Only the bands that the band search can land in for a 3.0 to 4.0 GHz target are
# swept. The search takes the wide code with the nearest centre (mid 8, narrow 8),
# then the mid code with the nearest centre, so a band is needed when the targets
# nearest its centre meet the interval that its wide code serves. A band that only
# overlaps that interval is never chosen and is left out, and no band of margin is
# swept, because a fit of the measured bands checks the plan and adds what it
# missed. At ss the wide steps are 2 to 7 mid steps apart, and a wider set would
# cost 50 points or more.

# (w, 7, 15) lies next to the centre and is the top of a band that the sweep keeps.
# Every wide code is probed: at ss the temperature-compensated bias centres wide 6
# below 4.0 GHz, and a pass that found each missing wide code in turn ran out of
# passes there (schematic, scratch blocks run, 2026-12-21).
PROBE_MID   = 7
PROBE_WIDES = 8
PROBE_FLOOR = (1.2e9, 1.6e9, 2.4e9)     # lowest frequency planned: wide 0 at mid 0, wide 0 and 1, above
PLAN_MARGIN = 0.93                      # planned frequency of a band point against its estimate
PLAN_REACH  = 3e-3                      # the plan also takes mid codes this close to a target interval


class Bands(list):
    """Band list that also carries the probe, the target intervals, every point measured and
    the cost."""
    probes = None
    targets = None
    measured = None
    cpu_s = 0.0
    points = 0
    decks = 0


def crossing(low, high, lower=TARGET_LOW, upper=TARGET_HIGH):
    return high >= lower and low <= upper


def load_index(mid, narrow):
    # a mid LSB is 20 fins a node and a narrow LSB 2, all of one device
    return 10 * mid + narrow


class PeriodLine:
    """Period of one wide code, linear in the load index."""

    def __init__(self, points):
        points = [(load_index(m, n), 1 / f) for (m, n), f in points.items()]
        if len({x for x, _ in points}) < 2:
            raise SweepError("a period line needs two load indices")
        count = len(points)
        mean_x = sum(x for x, _ in points) / count
        mean_p = sum(p for _, p in points) / count
        spread = sum((x - mean_x) ** 2 for x, _ in points)
        self.slope = sum((x - mean_x) * (p - mean_p) for x, p in points) / spread
        self.offset = mean_p - self.slope * mean_x
        if self.slope >= 0:
            raise SweepError("the period does not fall with the code")

    def frequency(self, mid, narrow):
        return 1 / (self.offset + self.slope * load_index(mid, narrow))

    @classmethod
    def through(cls, mid, narrow, f, relative_slope):
        line = cls.__new__(cls)
        period = 1 / f
        line.slope = -relative_slope * period
        line.offset = period - line.slope * load_index(mid, narrow)
        return line


def target_intervals(centres):
    """Targets that each wide serves, clipped to 3.0 to 4.0 GHz."""
    wides = sorted(centres)
    if wides != list(range(len(wides))) or any(centres[w] >= centres[w + 1] for w in wides[:-1]):
        raise SweepError(f"wide centres do not rise with the code: {centres}")
    intervals = {}
    for w in wides:
        low = TARGET_LOW if w == 0 else max(TARGET_LOW, (centres[w - 1] + centres[w]) / 2)
        high = TARGET_HIGH if w == wides[-1] else min(TARGET_HIGH, (centres[w] + centres[w + 1]) / 2)
        if low < high:
            intervals[w] = (low, high)
    return intervals


def search_mids(line, low, high, reach=0.0):
    """Mid codes whose interval of nearest targets meets low to high, widened by reach."""
    low, high = low * (1 - reach), high * (1 + reach)
    centres = [line.frequency(m, 8) for m in range(MID_TOP + 1)]
    chosen = []
    for m in range(MID_TOP + 1):
        below = (centres[m - 1] + centres[m]) / 2 if m else 0.0
        above = (centres[m] + centres[m + 1]) / 2 if m < MID_TOP else math.inf
        if above >= low and below <= high:
            chosen.append(m)
    return chosen


def probe_codes():
    return ([(0, 0, 0)] + [(w, PROBE_MID, NARROW_TOP) for w in range(PROBE_WIDES)]
            + [(WIDE_TOP, MID_TOP, NARROW_TOP)])


def probe_floor(codes):
    if codes == (0, 0, 0):
        return PROBE_FLOOR[0]
    return PROBE_FLOOR[1] if codes[0] <= 1 else PROBE_FLOOR[2]


def period_lines(found):
    """Period line of each wide code that has a point away from the range ends."""
    ends = {(0, 0, 0), (WIDE_TOP, MID_TOP, NARROW_TOP)}
    top = (PROBE_MID, NARROW_TOP)

    # the relative slope of wide 0 stands in for a wide with one point only
    low_end = PeriodLine({(0, 0): found[(0, 0, 0)], top: found[(0,) + top]})
    relative = -low_end.slope / (low_end.offset + low_end.slope * load_index(*top))
    lines = {}
    for w in range(WIDE_TOP + 1):
        points = {c[1:]: f for c, f in found.items() if c[0] == w and c not in ends}
        if len({load_index(*k) for k in points}) >= 2:
            lines[w] = PeriodLine(points)
        elif (w,) + top in found:
            lines[w] = PeriodLine.through(*top, found[(w,) + top], relative)
    return lines


def needed_bands(lines, reach=0.0):
    """Target intervals, the bands that the search can land in, and a probe still missing."""
    known = sorted(lines)
    if known != list(range(len(known))):
        raise SweepError(f"wide codes {known} are not probed from 0 up")
    centres = {w: lines[w].frequency(8, 8) for w in known}
    targets = target_intervals(centres)
    wanted = {(w, m) for w, (low, high) in targets.items() for m in search_mids(lines[w], low, high, reach)}

    # the last wide code probed serves up to 4.0 GHz only until its neighbour is known
    missing = []
    if known[-1] < WIDE_TOP and centres[known[-1]] <= TARGET_HIGH:
        missing.append((known[-1] + 1, PROBE_MID, NARROW_TOP))
    return targets, wanted, missing


def band_decks(header, netlist, workdir, codes, lines, tag):
    """A deck for each wide code of the codes."""
    codes = sorted(codes)
    f_low = [PLAN_MARGIN * (lines.get(w) or lines[max(lines)]).frequency(m, n) for w, m, n in codes]
    return [Deck(header, netlist, workdir, f"{tag}_w{group[0][0]}", group, floors)
            for group, floors in wide_groups(codes, f_low)]


def run_all(decks, budget, jobs):
    for deck in decks:
        budget.claim(deck.name, len(deck.codes_list), deck.stop)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda deck: deck.run(), decks))
    found, cpu = {}, 0.0
    for deck, (values, used) in zip(decks, results):
        found.update(zip(deck.codes_list, values))
        cpu += used
    return found, cpu


def missing_probes(found, probe):
    return [(w, PROBE_MID, NARROW_TOP) for w in range(PROBE_WIDES, WIDE_TOP + 1)
            if (w, PROBE_MID, NARROW_TOP) in found and (w, PROBE_MID, NARROW_TOP) not in probe]


def unpack(header, netlist, workdir):
    """Take either paths or a corner object with header, netlist and run_dir."""
    if netlist is None and hasattr(header, "header"):
        corner = header
        return corner.header, corner.netlist, Path(corner.run_dir) / "dco_sweep"
    if netlist is None:
        raise SweepError("no netlist given")
    return header, netlist, workdir or "dco_sweep"


def sweep(header, netlist=None, workdir=None, jobs=None):
    """Bands (wide, mid) with f at narrow 0 and 15, mid fine code, in Hz."""
    header, netlist, workdir = unpack(header, netlist, workdir)
    try:
        limit = bench_jobs.count()
    except bench_jobs.JobsError as problem:
        raise SweepError(str(problem))
    jobs = limit if jobs is None else max(1, min(int(jobs), limit))
    budget = Budget()

    # probe: both ends of the range and one point next to each wide centre, a deck a wide code
    probe = probe_codes()
    decks = [Deck(header, netlist, workdir, f"probe_w{codes[0][0]}", codes, floors)
             for codes, floors in wide_groups(probe, [probe_floor(c) for c in probe])]
    found, cpu = run_all(decks, budget, jobs)

    # bands of the plan, then checks against a fit of what was measured
    for tag in ("bands", "check", "final"):
        lines = period_lines(found)
        targets, needed, missing = needed_bands(lines)
        if tag == "bands":
            _, planned, _ = needed_bands(lines, PLAN_REACH)
            needed = needed | planned
        codes = sorted(missing + [(w, m, n) for w, m in needed for n in (0, NARROW_TOP)
                                  if (w, m, n) not in found])
        if not codes:
            break
        more, used = run_all(band_decks(header, netlist, workdir, codes, lines, tag), budget, jobs)
        found.update(more)
        cpu += used
    else:
        lines = period_lines(found)
        targets, needed, missing = needed_bands(lines)
        if missing or any((w, m, n) not in found for w, m in needed for n in (0, NARROW_TOP)):
            raise SweepError("the bands that the search can reach were still not all measured")

    result = Bands()
    for w, m in sorted({(c[0], c[1]) for c in found}):
        if (w, m, 0) in found and (w, m, NARROW_TOP) in found and (w, m) in needed:
            result.append(dict(wide=w, mid=m, f_low=found[(w, m, 0)], f_high=found[(w, m, NARROW_TOP)]))
    result.probes = [dict(codes=list(c), f_hz=found[c]) for c in probe + missing_probes(found, probe)]
    result.targets = targets
    result.measured = dict(found)
    result.cpu_s, result.points, result.decks = cpu, budget.points, budget.decks
    for w, (low, high) in sorted(targets.items()):
        mids = [b["mid"] for b in result if b["wide"] == w]
        print(f"dco sweep: wide {w} serves {low / 1e9:.3f} to {high / 1e9:.3f} GHz, mid {mids[0]} to {mids[-1]}"
              if mids else f"dco sweep: wide {w} serves {low / 1e9:.3f} to {high / 1e9:.3f} GHz, no band", flush=True)
    print(f"dco sweep: {budget.points} points in {budget.decks} decks, {budget.cpu_plan:.0f} s CPU planned,"
          f" {cpu:.0f} s used", flush=True)
    record = dict(probes=result.probes, bands=list(result), targets={w: list(s) for w, s in targets.items()},
                  points=result.points, decks=result.decks, cpu_s=result.cpu_s)
    (Path(workdir) / "sweep.json").write_text(json.dumps(record, indent=1))
    return result


def measure(header, netlist, workdir, codes_list, f_min=1.5e9, periods=PERIODS_MEASURE,
            settle_wide=SETTLE_WIDE_S):
    """Frequency in Hz of each (wide, mid, narrow, fine, gain, dither count)."""
    codes_list = [tuple(codes) for codes in codes_list]
    for codes in codes_list:
        if len(codes) != 6:
            raise SweepError(f"code set {codes} needs wide, mid, narrow, fine, gain, dither")
    values, _ = simulate(header, netlist, workdir, "measure", codes_list, f_min, periods, settle_wide)
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def check_bands(bands):
    if not bands:
        raise SweepError("no band reaches the range")
    for band in bands:
        for key in ("wide", "mid", "f_low", "f_high"):
            if key not in band:
                raise SweepError(f"band without {key}: {band}")
        if not (math.isfinite(band["f_low"]) and math.isfinite(band["f_high"])):
            raise SweepError(f"band without a finite frequency: {band}")


def check_targets(targets):
    """Target intervals must tile 3.0 to 4.0 GHz in order of the wide code."""
    reach = TARGET_LOW
    for w in sorted(targets):
        low, high = targets[w]
        if not (math.isfinite(low) and math.isfinite(high)) or abs(low - reach) > 1.0 or high <= low:
            raise SweepError(f"target intervals do not tile 3.0 to 4.0 GHz at wide {w}: {targets}")
        reach = high
    if abs(reach - TARGET_HIGH) > 1.0:
        raise SweepError(f"target intervals end at {reach / 1e9:.4f} GHz")


def range_figures(bands):
    check_bands(bands)
    points = [f for band in bands for f in (band["f_low"], band["f_high"])]
    for probe in getattr(bands, "probes", None) or []:
        points.append(probe["f_hz"])

    # a band counts only for the targets that send the search to its wide code
    targets = getattr(bands, "targets", None)
    if targets is not None:
        check_targets(targets)
    spans = []
    for b in bands:
        low, high = min(b["f_low"], b["f_high"]), max(b["f_low"], b["f_high"])
        if targets is not None:
            if b["wide"] not in targets:
                continue
            low, high = max(low, targets[b["wide"]][0]), min(high, targets[b["wide"]][1])
            if low > high:
                continue
        spans.append((low, high))
    spans.sort()

    gap, reach = 0.0, TARGET_LOW
    for low, high in spans:
        if high < TARGET_LOW:
            continue
        if low > reach:
            gap = max(gap, min(low, TARGET_HIGH) - reach)
        reach = max(reach, high)
        if reach >= TARGET_HIGH:
            break
    gap = max(gap, TARGET_HIGH - reach) if reach < TARGET_HIGH else gap

    overlap, pair = None, None
    for (wide, mid), lower, upper in band_pairs(bands):
        span = lower["f_high"] - lower["f_low"]
        value = 100 * (lower["f_high"] - upper["f_low"]) / span
        if overlap is None or value < overlap:
            overlap, pair = value, (wide, mid)

    figures = dict(range_low_ghz=min(points) / 1e9, range_high_ghz=max(points) / 1e9,
                   range_gap_mhz=gap / 1e6, band_overlap_pct=overlap, band_overlap_pair=pair)
    if getattr(bands, "cpu_s", None):
        figures["cpu_s"] = bands.cpu_s
    return figures


def band_pairs(bands):
    """Adjacent bands of one wide code that both reach 3.0 to 4.0 GHz, as (wide, lower mid),
    lower band and upper band."""
    pairs = []
    index = {(b["wide"], b["mid"]): b for b in bands}
    for (wide, mid), lower in sorted(index.items()):
        upper = index.get((wide, mid + 1))
        if upper is None:
            continue
        if not (crossing(lower["f_low"], lower["f_high"]) and crossing(upper["f_low"], upper["f_high"])):
            continue
        for band, code in ((lower, mid), (upper, mid + 1)):
            if band["f_high"] <= band["f_low"]:
                raise SweepError(f"band w{wide} m{code} does not rise with the narrow code")
        pairs.append(((wide, mid), lower, upper))
    if not pairs:
        raise SweepError("no pair of adjacent bands reaches 3.0 to 4.0 GHz")
    return pairs


def step_ratios(bands):
    """Mid step counted in narrow steps for each pair of adjacent bands that reach the range:
    the mid step at narrow 0 and 15, over the narrow step of the two bands, each a mean."""
    check_bands(bands)
    ratios = {}
    for pair, lower, upper in band_pairs(bands):
        narrow = ((lower["f_high"] - lower["f_low"]) + (upper["f_high"] - upper["f_low"])) / (2 * NARROW_TOP)
        mid = ((upper["f_low"] - lower["f_low"]) + (upper["f_high"] - lower["f_high"])) / 2
        ratios[pair] = mid / narrow
    return ratios


def preset(bands, target_hz, gain=GAIN_DEFAULT):
    """(wide, mid, narrow) with the target nearest the band centre, fine at mid."""
    if not hasattr(bands, "__iter__") or (bands and not isinstance(bands[0], dict)):
        raise SweepError("preset needs the bands of a sweep")
    check_bands(bands)
    best = None
    for band in bands:
        low, high = band["f_low"], band["f_high"]
        if not low <= target_hz <= high:
            continue
        distance = abs(target_hz - (low + high) / 2) / (high - low)
        if best is None or distance < best[0]:
            best = (distance, band)
    if best is None:
        raise SweepError(f"no band holds {target_hz / 1e9:.4f} GHz")
    band = best[1]
    narrow = round(NARROW_TOP * (target_hz - band["f_low"]) / (band["f_high"] - band["f_low"]))
    narrow = max(0, min(NARROW_TOP, narrow))
    estimate = band["f_low"] + (band["f_high"] - band["f_low"]) * narrow / NARROW_TOP
    return dict(wide=band["wide"], mid=band["mid"], narrow=narrow, fine=FINE_MID, gain=gain,
                frequency=estimate)


# ----------------------------------------------------------------------------
# Known-answer tests
# ----------------------------------------------------------------------------

def expect_error(call, what):
    try:
        call()
    except SweepError:
        return
    raise AssertionError(f"{what} was accepted")


def band(wide, mid, low_ghz, high_ghz):
    return dict(wide=wide, mid=mid, f_low=low_ghz * 1e9, f_high=high_ghz * 1e9)


def selftest():
    # one deck a wide code, in order
    groups = wide_groups([(0, 0, 0), (0, 7, 15), (1, 7, 15), (7, 15, 15)], [1.0, 2.0, 3.0, 4.0])
    assert groups == [([(0, 0, 0), (0, 7, 15)], [1.0, 2.0]), ([(1, 7, 15)], [3.0]), ([(7, 15, 15)], [4.0])]

    # decoding: gain 16 enables column 4 only, the others hold mid fine code
    levels = port_levels(2, 9, 6, fine=0b101010, gain=16, dith=2)
    assert [levels[f"w{i}"] for i in range(3)] == [0, 1, 0]
    assert [levels[f"m{i}"] for i in range(4)] == [1, 0, 0, 1]
    assert [levels[f"n{i}"] for i in range(4)] == [0, 1, 1, 0]
    assert [levels[f"f{5 * i + 4}"] for i in range(6)] == [0, 1, 0, 1, 0, 1]
    assert all(levels[f"f{5 * i + j}"] == (i == 5) for i in range(6) for j in range(4))
    assert [levels[f"d{5 * k + 4}"] for k in range(3)] == [1, 1, 0]
    assert all(levels[f"d{5 * k + j}"] == (k == 0) for k in range(3) for j in range(4))
    assert CODE_PORTS[:8] == ["w0", "w1", "w2", "m0", "m1", "m2", "m3", "n0"]
    expect_error(lambda: port_levels(8, 0, 0), "wide code 8")
    expect_error(lambda: port_levels(0, 0, 0, gain=32), "gain 32")

    # range: two bands of one wide code, overlap 40 % and 25 %, the worst is taken
    # in either order of the list
    bands = [band(3, 4, 2.90, 3.40), band(3, 5, 3.20, 3.70), band(3, 6, 3.575, 4.10)]
    for order in (bands, bands[::-1]):
        figures = range_figures(order)
        assert abs(figures["band_overlap_pct"] - 25.0) < 1e-9, figures
        assert figures["range_gap_mhz"] == 0.0
        assert abs(figures["range_low_ghz"] - 2.90) < 1e-12
        assert abs(figures["range_high_ghz"] - 4.10) < 1e-12

    # a hole from 3.40 to 3.50 GHz and a top short of 4.0 GHz by 150 MHz
    holed = [band(2, 4, 2.90, 3.40), band(2, 5, 3.50, 3.85)]
    figures = range_figures(holed)
    assert abs(figures["range_gap_mhz"] - 150.0) < 1e-6, figures
    assert abs(figures["band_overlap_pct"] - (-20.0)) < 1e-9, figures

    # a band that falls with the narrow code, a missing key and no bands all fail
    expect_error(lambda: range_figures([band(3, 4, 3.4, 3.2), band(3, 5, 3.3, 3.6)]), "falling band")
    expect_error(lambda: range_figures([dict(wide=3, mid=4, f_low=3e9)]), "band without f_high")
    expect_error(lambda: range_figures([]), "empty sweep")

    # preset: 3.33 GHz lies in bands m4 and m5, nearer the centre of m5
    found = preset(bands, 3.33e9)
    assert (found["wide"], found["mid"], found["fine"]) == (3, 5, FINE_MID), found
    assert found["narrow"] == 4, found
    expect_error(lambda: preset(bands, 5.0e9), "target outside every band")

    # per-wide targets: wide 3 reaches 3.45 GHz, but the search sends 3.5 to 3.6 GHz
    # to wide 2, whose bands stop at 3.5 GHz
    split_bands = [band(2, 4, 3.00, 3.30), band(2, 5, 3.20, 3.50), band(3, 4, 3.45, 3.75),
                   band(3, 5, 3.68, 4.05)]
    for order in (split_bands, split_bands[::-1]):
        listed = Bands(order)
        listed.targets = {2: (3.0e9, 3.6e9), 3: (3.6e9, 4.0e9)}
        figures = range_figures(listed)
        assert abs(figures["range_gap_mhz"] - 100.0) < 1e-6, figures
        assert abs(figures["band_overlap_pct"] - 70 / 3) < 1e-9, figures
    assert range_figures(split_bands)["range_gap_mhz"] == 0.0
    listed.targets = {2: (3.0e9, 3.5e9), 3: (3.6e9, 4.0e9)}
    expect_error(lambda: range_figures(listed), "target intervals with a hole")

    # targets: midpoints between centres, clipped to 3.0 to 4.0 GHz
    intervals = target_intervals({0: 2.6e9, 1: 3.2e9, 2: 3.6e9, 3: 4.4e9})
    assert sorted(intervals) == [1, 2], intervals
    assert abs(intervals[1][1] - 3.4e9) < 1 and abs(intervals[2][0] - 3.4e9) < 1
    assert intervals[1][0] == TARGET_LOW and intervals[2][1] == TARGET_HIGH
    expect_error(lambda: target_intervals({0: 3.2e9, 1: 3.1e9}), "falling centres")

    # search: period 300 ps at load index 0, falling 1 ps a step, centres at 10 m + 8
    line = PeriodLine({(0, 0): 1 / 300e-12, (1, 0): 1 / 290e-12})
    assert abs(line.frequency(2, 5) - 1 / 275e-12) < 1e3
    low, high = 1 / 242e-12, 1 / 221e-12
    assert search_mids(line, low, high) == [5, 6, 7], search_mids(line, low, high)
    expect_error(lambda: PeriodLine({(1, 0): 3e9, (2, 0): 2.9e9}), "period rising with the code")

    # waits: a set bit pulls its line down faster than a cleared one is charged
    assert abs(settle_time((3, 7, 8), (3, 8, 8)) - SETTLE_BIT_CLEAR_S / 2) < 1e-15
    assert abs(settle_time((3, 8, 8), (3, 7, 8)) - SETTLE_BIT_CLEAR_S) < 1e-15
    assert abs(settle_time((3, 0, 0), (3, 8, 0)) - SETTLE_BIT_SET_S) < 1e-15
    assert settle_time((3, 8, 0), (3, 8, 15)) == SETTLE_MIN_S
    assert settle_time((2, 8, 15), (3, 8, 15)) == SETTLE_WIDE_S
    steps, stop = schedule([(3, 7, 8), (3, 8, 8)], 2e9, 4)
    assert steps[0] == (START_S, START_S) and abs(steps[1][0] - (START_S + 2.75e-9)) < 1e-15
    assert abs(stop - (steps[1][1] + 2.75e-9)) < 1e-15
    expect_error(lambda: schedule([(3, 7, 8)], [0.0], 4), "zero frequency")

    # limits by count, claimed before a run
    budget = Budget()
    budget.claim("first", 30, 50e-9)
    expect_error(lambda: budget.claim("second", MAX_POINTS - 29, 10e-9), "too many points")
    expect_error(lambda: budget.claim("third", 1, CPU_BUDGET_S / CPU_PER_POINT_S * MAX_STEP_S), "CPU plan")

    # log reading and windows
    good = ("sweep_f0 = 3.5e9\nsweep_t0 = 2.2e-8\nsweep_f1 = 3.6e9\nsweep_t1 = 2.5e-8\n"
            "Total analysis time (seconds) = 12.5\n" + DONE_MARK)
    values, ends = parse_log(good, 2)
    assert values == [3.5e9, 3.6e9] and ends == [2.2e-8, 2.5e-8]
    expect_error(lambda: parse_log(good.replace("sweep_f1 = 3.6e9", "sweep_f1 = $&fq1"), 2), "garbled value")
    expect_error(lambda: parse_log(good.replace(DONE_MARK, ""), 2), "log without its end mark")
    expect_error(lambda: parse_log("Error: measure ta0 failed\n" + good, 2), "ngspice error")
    expect_error(lambda: parse_log(good, 3), "missing step")
    expect_error(lambda: parse_log(good + "\nsweep_f0 = 3.4e9", 2), "repeated value")
    # a first edge read before its window, or within two maximum steps after its start, is
    # replaced by the second edge, one period fewer
    firsts, seconds = first_edges(good + "\nsweep_a0 = 2.01e-8\nsweep_c0 = 2.05e-8\nsweep_a1 = 2.35e-8\n"
                                  "sweep_c1 = 2.42e-8\n", 2)
    assert firsts == [2.01e-8, 2.35e-8] and seconds == [2.05e-8, 2.42e-8]
    steps = [(19e-9, 20e-9), (23e-9, 24e-9)]
    found = window_frequencies(steps, values, ends, firsts, seconds, 3)
    assert found[0] == values[0] and abs(found[1] - 2 / (2.5e-8 - 2.42e-8)) < 1e-3, found
    near = window_frequencies(steps, values, ends, [2.0009e-8, 2.4011e-8], seconds, 3)
    assert abs(near[0] - 2 / (2.2e-8 - 2.05e-8)) < 1e-3 and near[1] == values[1], near
    expect_error(lambda: window_frequencies(steps, values, ends, firsts, [2.05e-8, 2.39e-8], 3),
                 "second edge before the window")
    expect_error(lambda: first_edges(good + "\nsweep_a0 = 2.01e-8\nsweep_c0 = 2.05e-8\n", 2), "missing edge time")
    check_windows([(20e-9, 20e-9), (23e-9, 24e-9)], 27e-9, [22e-9, 26e-9])
    expect_error(lambda: check_windows([(20e-9, 20e-9), (23e-9, 24e-9)], 27e-9, [23.5e-9, 26e-9]),
                 "window past the next code set")
    # an abort on a remainder step at the stop time, and only there, is run again
    abort = "doAnalyses: TRAN:  Timestep too small; time = 6.3125e-09, timestep = 6.25e-24: trouble\n"
    assert remainder_abort(abort, 6.3125e-9)
    assert not remainder_abort(abort, 7.0e-9)
    assert not remainder_abort(abort + abort.replace("6.3125e-09", "5.1e-09"), 6.3125e-9)
    assert not remainder_abort(good, 6.3125e-9)

    # phase loads: the netlist's own, else the TDC source's, else a failure
    with tempfile.TemporaryDirectory() as folder:
        netlist, source = Path(folder) / "cells.spice", Path(folder) / "tdc.sp"
        netlist.write_text(".subckt tdc_ramp p ramp vdd vss\n.ends tdc_ramp\n")
        source.write_text(".subckt tdc_ramp p ramp vdd vss\nNx ramp p vss vss nmos_lvt\n.ends tdc_ramp\n")
        expect_error(lambda: phase_load_lines(netlist, source=source), "no phase load anywhere")
        expect_error(lambda: phase_load_lines(netlist, source=Path(folder) / "none.sp"), "missing TDC source")
        source.write_text(source.read_text() + f".subckt {PHASE_LOAD} p vdd vss\nXr p r vdd vss tdc_ramp\n"
                          f"+ \n.ends {PHASE_LOAD}\n")
        lines = phase_load_lines(netlist, source=source)
        assert lines[0] == f".subckt {PHASE_LOAD} p vdd vss" and lines[3] == f".ends {PHASE_LOAD}", lines
        assert len(lines) == 12 and all(line.split()[1] == f"p{i}" for i, line in enumerate(lines[4:])), lines
        netlist.write_text(netlist.read_text() + f".SUBCKT {PHASE_LOAD.upper()} p vdd vss\n.ends\n")
        assert len(phase_load_lines(netlist, source=source)) == 8

        # a load of its own on each phase, and a netlist that gives only some phases one fails
        shared = netlist.read_text()
        netlist.write_text(shared + "".join(f".subckt {PHASE_LOAD}_{i} p vdd vss\n.ends\n" for i in range(8)))
        lines = phase_load_lines(netlist, source=source)
        assert [line.split()[1:] for line in lines] == [[f"p{i}", "vdd", "0", f"{PHASE_LOAD}_{i}"]
                                                       for i in range(8)], lines
        netlist.write_text(shared + "".join(f".subckt {PHASE_LOAD}_{i} p vdd vss\n.ends\n" for i in (0, 1, 2)))
        expect_error(lambda: phase_load_lines(netlist, source=source), "loads of their own on three phases")
    print("dco_sweep selftest: all checks passed")
    return 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv == ["--selftest"]:
        return selftest()
    parser = argparse.ArgumentParser(description="Tuning sweep of the transistor DCO")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("-w", "--workdir", default="dco_sweep")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs side by side (default: TUMVANE_JOBS, "
                        "or the share that signoff passes, or the cores)")
    parser.add_argument("--measure", nargs="+", metavar="W,M,N,F,G,D")
    args = parser.parse_args(argv)
    try:
        if args.measure:
            codes = [tuple(int(x) for x in text.split(",")) for text in args.measure]
            values = measure(args.header, args.netlist, args.workdir, codes)
            print(json.dumps([dict(codes=c, f_hz=v) for c, v in zip(codes, values)], indent=1))
            return 0
        bands = sweep(args.header, args.netlist, args.workdir, args.jobs)
        print(json.dumps(dict(probes=bands.probes, bands=list(bands), cpu_s=bands.cpu_s,
                              points=bands.points, decks=bands.decks,
                              targets={w: list(span) for w, span in bands.targets.items()},
                              figures=range_figures(bands)), indent=1))
    except (SweepError, bench_jobs.JobsError, ValueError) as problem:
        print(f"dco_sweep: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
