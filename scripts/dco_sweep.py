#!/usr/bin/env python3
# ============================================================================
# dco_sweep.py   Tuning sweep of the transistor DCO
# ============================================================================
"""Tuning sweep of the transistor DCO, one ngspice deck per wide code.

    dco_sweep.py HEADER NETLIST [-w DIR] [-j JOBS]      sweep, JSON on stdout
    dco_sweep.py HEADER NETLIST --measure W,M,N,F,G,D   frequencies of code sets
    dco_sweep.py --selftest                             known-answer tests

HEADER holds the model include, .temp and the vdd, rscale, cscale and cwire
parameters. NETLIST holds the subcircuits dco and header_bias and the kit cells.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")
DONE_MARK = "dco_sweep_complete"

FINE_MID = 32
GAIN_DEFAULT = 16
DITHER_MID = 1          # one of the three dithered cells on is the zero of the MASH output
NARROW_TOP = 15
MID_TOP = 15

TARGET_LOW = 3.0e9
TARGET_HIGH = 4.0e9
PROBE_LOW = 2.8e9
PROBE_HIGH = 4.2e9

# phase load: 18 sampler D pins and one clock pin of the kit flop
LOAD_F = 10.5e-15
SOURCE_OHM = 100
EDGE_S = 20e-12
MAX_STEP_S = 5e-12

START_S = 9e-9          # supply ramp, bias settle and ring start
SETTLE_S = 1.2e-9       # after a mid, narrow or fine change
SETTLE_WIDE_S = 6e-9    # after a wide change, the header gates recharge
PERIODS = 4             # 0.4 MHz resolution at 3.5 GHz with a 5 ps step
PERIODS_MEASURE = 8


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

def schedule(codes_list, f_min, periods):
    """Start of each step and of its measurement window."""
    steps, time, previous = [], START_S, None
    for codes in codes_list:
        wide_change = previous is not None and codes[0] != previous[0]
        settle = SETTLE_WIDE_S if wide_change else SETTLE_S
        if previous is None:
            settle = 0.0
        window = time + settle
        length = settle + (periods + 1.5) / f_min
        steps.append((time, window))
        time += length
        previous = codes
    return steps, time


def pwl(points):
    text = " ".join(f"{t:.4e} {v}" for t, v in points)
    return f"pwl({text})"


def deck_text(header, netlist, codes_list, title, f_min, periods):
    """One transient that steps through the code sets and measures each."""
    steps, stop = schedule(codes_list, f_min, periods)
    levels = [port_levels(*codes) for codes in codes_list]
    lines = [f"* {title}", f".include {header}", f".include {netlist}", ""]
    lines += ["Vdd      vdd     0    pwl(0 0 1n {vdd})",
              "Ven      en_src  0    pwl(0 0 1.2n 0 1.22n {vdd})",
              f"Ren      en_src  en   {{{SOURCE_OHM}*rscale}}",
              "Xbias    en      vbp  vdd  0  header_bias", ""]
    for port in CODE_PORTS:
        points, current = [(0.0, 0)], levels[0][port]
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
    for i in range(8):
        lines.append(f"Cload{i}   p{i}      0    {{{LOAD_F:.3e}*cscale}}")
    lines += ["", ".control", f"pre_osdi {OSDI}", "set num_threads=1", "option klu",
              "option method=trap", f"tran 1p {stop:.4e} 0 {MAX_STEP_S:.1e} uic"]
    for k, (_, window) in enumerate(steps):
        lines.append(f"meas tran ta{k} when v(p0)={{vdd/2}} rise=1 td={window:.4e}")
        lines.append(f"meas tran tb{k} when v(p0)={{vdd/2}} rise={periods + 1} td={window:.4e}")
        lines.append(f"let fq{k} = {periods}/(tb{k}-ta{k})")
        lines.append(f"echo \"sweep_f{k} = $&fq{k}\"")
    lines += ["rusage all", f"echo {DONE_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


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

def parse_log(text, count, name="deck"):
    """Frequencies and CPU seconds from an ngspice log. Raise on any doubt."""
    if DONE_MARK not in text:
        raise SweepError(f"ngspice stopped before the end of {name}")
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "simulation interrupted" in low or re.search(r"\bmeas.*failed", low):
            raise SweepError(f"{name}: ngspice reported '{line.strip()}'")
    values = []
    for k in range(count):
        found = re.findall(rf"^sweep_f{k} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1:
            raise SweepError(f"{name}: no frequency for step {k}")
        value = float(found[0])
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"{name}: frequency {value} at step {k}")
        values.append(value)
    cpu = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not cpu:
        raise SweepError(f"{name}: no analysis time")
    return values, float(cpu[-1])


def run_deck(path, count):
    """Run one deck; return (frequencies in Hz, CPU seconds)."""
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not installed")
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if status.returncode != 0:
        raise SweepError(f"ngspice exited with {status.returncode} on {path}")
    return parse_log(log.read_text(errors="replace"), count, str(path))


def simulate(header, netlist, workdir, name, codes_list, f_min, periods=PERIODS):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SweepError(f"missing file {path}")
    vdd = header_vdd(header)
    text = deck_text(header, netlist, codes_list, f"dco sweep {name}", f_min, periods)
    deck = workdir / f"{name}.sp"
    deck.write_text(fix_meas_params(text, vdd))
    return run_deck(deck, len(codes_list))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

class Bands(list):
    """Band list that also carries the probes and the CPU time of the sweep."""
    probes = None
    cpu_s = 0.0


def crossing(low, high, lower=TARGET_LOW, upper=TARGET_HIGH):
    return high >= lower and low <= upper


def probe_wide(header, netlist, workdir, wide):
    codes = [(wide, 0, 0), (wide, MID_TOP, NARROW_TOP)]
    (low, high), cpu = simulate(header, netlist, workdir, f"probe_w{wide}", codes, 1.0e9)
    return dict(wide=wide, f_low=low, f_high=high), cpu


def estimate(probe, mid, narrow):
    """Frequency of a code from the two probes; the period is close to linear in the load."""
    period_low, period_high = 1 / probe["f_low"], 1 / probe["f_high"]
    share = (mid + narrow / 10) / (MID_TOP + NARROW_TOP / 10)
    return 1 / (period_low + (period_high - period_low) * share)


def guess_mids(probe):
    """Mid codes whose band may reach 2.8 to 4.2 GHz, with a code of margin."""
    low, high = probe["f_low"], probe["f_high"]
    if not crossing(low, high, PROBE_LOW, PROBE_HIGH):
        return []
    chosen = [mid for mid in range(MID_TOP + 1)
              if crossing(estimate(probe, mid, 0), estimate(probe, mid, NARROW_TOP), PROBE_LOW, PROBE_HIGH)]
    if not chosen:
        return []
    return list(range(max(0, chosen[0] - 1), min(MID_TOP, chosen[-1] + 1) + 1))


def sweep_wide(header, netlist, workdir, probe):
    wide = probe["wide"]
    mids = guess_mids(probe)
    bands, cpu = [], 0.0
    while mids:
        codes = []
        for mid in mids:
            codes += [(wide, mid, 0), (wide, mid, NARROW_TOP)]
        tag = f"bands_w{wide}_m{mids[0]}"
        slowest = min(estimate(probe, mid, 0) for mid in mids)
        values, used = simulate(header, netlist, workdir, tag, codes, max(1.2e9, 0.8 * slowest))
        cpu += used
        for index, mid in enumerate(mids):
            bands.append(dict(wide=wide, mid=mid, f_low=values[2 * index], f_high=values[2 * index + 1]))
        bands.sort(key=lambda band: band["mid"])
        done = {band["mid"] for band in bands}
        # a band at the edge of the guess that still reaches the range takes its neighbour too
        extra = []
        first, last = bands[0], bands[-1]
        if first["mid"] > 0 and first["f_low"] > PROBE_LOW and crossing(first["f_low"], first["f_high"]):
            extra.append(first["mid"] - 1)
        if last["mid"] < MID_TOP and last["f_high"] < PROBE_HIGH and crossing(last["f_low"], last["f_high"]):
            extra.append(last["mid"] + 1)
        mids = [mid for mid in extra if mid not in done]
    return bands, cpu


def unpack(header, netlist, workdir):
    """Take either paths or a corner object with header, netlist and run_dir."""
    if netlist is None and hasattr(header, "header"):
        corner = header
        return corner.header, corner.netlist, Path(corner.run_dir) / "dco_sweep"
    if netlist is None:
        raise SweepError("no netlist given")
    return header, netlist, workdir or "dco_sweep"


def sweep(header, netlist=None, workdir=None, jobs=2, wides=range(8)):
    """Bands (wide, mid) with f at narrow 0 and 15, mid fine code, in Hz."""
    header, netlist, workdir = unpack(header, netlist, workdir)
    jobs = max(1, int(jobs))
    wides = sorted(set(int(wide) for wide in wides))
    if not wides or wides[0] < 0 or wides[-1] > 7:
        raise SweepError(f"wide codes {wides} outside 0..7")
    result = Bands()
    with ThreadPoolExecutor(jobs) as pool:
        probes = list(pool.map(lambda wide: probe_wide(header, netlist, workdir, wide), wides))
        result.probes = [probe for probe, _ in probes]
        result.cpu_s = sum(cpu for _, cpu in probes)
        swept = list(pool.map(lambda probe: sweep_wide(header, netlist, workdir, probe), result.probes))
    for bands, cpu in swept:
        result.extend(bands)
        result.cpu_s += cpu
    return result


def measure(header, netlist, workdir, codes_list, f_min=1.5e9):
    """Frequency in Hz of each (wide, mid, narrow, fine, gain, dither count)."""
    codes_list = [tuple(codes) for codes in codes_list]
    for codes in codes_list:
        if len(codes) != 6:
            raise SweepError(f"code set {codes} needs wide, mid, narrow, fine, gain, dither")
    values, _ = simulate(header, netlist, workdir, "measure", codes_list, f_min, PERIODS_MEASURE)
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


def range_figures(bands):
    check_bands(bands)
    points = [f for band in bands for f in (band["f_low"], band["f_high"])]
    for probe in getattr(bands, "probes", None) or []:
        points += [probe["f_low"], probe["f_high"]]
    spans = sorted((min(b["f_low"], b["f_high"]), max(b["f_low"], b["f_high"])) for b in bands)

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

    overlap = None
    index = {(b["wide"], b["mid"]): b for b in bands}
    for (wide, mid), lower in index.items():
        upper = index.get((wide, mid + 1))
        if upper is None:
            continue
        if not (crossing(lower["f_low"], lower["f_high"]) and crossing(upper["f_low"], upper["f_high"])):
            continue
        span = lower["f_high"] - lower["f_low"]
        if span <= 0:
            raise SweepError(f"band w{wide} m{mid} does not rise with the narrow code")
        value = 100 * (lower["f_high"] - upper["f_low"]) / span
        overlap = value if overlap is None else min(overlap, value)
    if overlap is None:
        raise SweepError("no pair of adjacent bands reaches 3.0 to 4.0 GHz")

    figures = dict(range_low_ghz=min(points) / 1e9, range_high_ghz=max(points) / 1e9,
                   range_gap_mhz=gap / 1e6, band_overlap_pct=overlap)
    if getattr(bands, "cpu_s", None):
        figures["cpu_s"] = bands.cpu_s
    return figures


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

    # log reading
    good = "sweep_f0 = 3.5e9\nsweep_f1 = 3.6e9\nTotal analysis time (seconds) = 12.5\n" + DONE_MARK
    values, cpu = parse_log(good, 2)
    assert values == [3.5e9, 3.6e9] and cpu == 12.5
    expect_error(lambda: parse_log(good.replace("sweep_f1 = 3.6e9", "sweep_f1 = $&fq1"), 2), "garbled value")
    expect_error(lambda: parse_log(good.replace(DONE_MARK, ""), 2), "log without its end mark")
    expect_error(lambda: parse_log("Error: measure ta0 failed\n" + good, 2), "ngspice error")
    expect_error(lambda: parse_log(good, 3), "missing step")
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
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--wides", default="0,1,2,3,4,5,6,7", help="wide codes to sweep")
    parser.add_argument("--measure", nargs="+", metavar="W,M,N,F,G,D")
    args = parser.parse_args(argv)
    try:
        if args.measure:
            codes = [tuple(int(x) for x in text.split(",")) for text in args.measure]
            values = measure(args.header, args.netlist, args.workdir, codes)
            print(json.dumps([dict(codes=c, f_hz=v) for c, v in zip(codes, values)], indent=1))
            return 0
        wides = [int(text) for text in args.wides.split(",")]
        bands = sweep(args.header, args.netlist, args.workdir, args.jobs, wides)
        print(json.dumps(dict(probes=bands.probes, bands=list(bands), cpu_s=bands.cpu_s,
                              figures=range_figures(bands)), indent=1))
    except (SweepError, ValueError) as problem:
        print(f"dco_sweep: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
