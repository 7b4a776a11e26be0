#!/usr/bin/env python3
# ============================================================================
# wire_study.py   Netlists and tables of the DCO's wire-load study
# ============================================================================

import argparse
import datetime
import json
import math
import re
import shutil
import sys
import textwrap
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]
NOMINAL_F = 0.15e-15
DOUBLED_F = 0.3e-15
MARKER = ".. drawn-load"
RING_NODES = [f"{side}{stage}" for stage in range(4) for side in ("x", "xb")]
LOCAL_LOAD = "{cwire*cscale}"
WIDTH = 115
TABLES = ("10a", "10c")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([a-z][a-z0-9_]*) = ({NUMBER})\s*$", re.M)
CWIRE = re.compile(rf"^\.param cwire=({NUMBER})\s*$", re.M)
FAILED = re.compile(r"^tumvane_bench failed: (.*)$", re.M)
ANALYSIS = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})\s*$", re.M)
RING_LOAD = re.compile(rf"^\{{({NUMBER})\*cscale\}}$")

# ----------------------------------------------------------------------------
# Rows: figure, bench, label, limit sense, limit, limit as printed, decimals
# ----------------------------------------------------------------------------

RANGE_ROWS = [
    ("range_low_ghz",    "blocks", "Lowest frequency of any code (GHz)",  "max", 3.0,  "3.0 or less", 3),
    ("range_high_ghz",   "blocks", "Highest frequency of any code (GHz)", "min", 4.0,  "4.0 or more", 3),
    ("range_gap_mhz",    "blocks", "Widest gap in 3.0 to 4.0 GHz (MHz)",  "max", 0.0,  "0",           1),
    ("band_overlap_pct", "blocks", "Least overlap of adjacent bands (%)", "min", 20.0, "20 or more",  2),
]

# the dco power is held to the plan's block budget, the dtc span and the bias line to
# the project's own rows
STUDY_ROWS = RANGE_ROWS + [
    ("kdco_error_low_pct",  "model", "K_DCO error after calibration, 3.0 GHz (%)", "max", 15.0, "15 or less",  2),
    ("kdco_error_high_pct", "model", "K_DCO error after calibration, 4.0 GHz (%)", "max", 15.0, "15 or less",  2),
    ("dco_power_mw",        "dco",   "DCO power, wide 3 mid 8 narrow 8 (mW)",      "max", 6.0,  "6 (budget)",  3),
    ("dtc_span_error_pct",  "model", "dtc span after the logic's trim (%)",        "max", 5.0,  "5 or less",   2),
    ("jitter_tdc_ps",       "model", "Jitter line, TDC quantization (ps)",         None,  None, "--",          3),
    ("jitter_ring_ps",      "model", "Jitter line, ring devices (ps)",             None,  None, "--",          3),
    ("jitter_bias_ps",      "model", "Jitter line, header bias (ps)",              "max", 1.0,  "1.0 or less", 3),
    ("jitter_dither_ps",    "model", "Jitter line, MASH dither (ps)",              None,  None, "--",          3),
    ("jitter_ref_ps",       "model", "Jitter line, reference receiver (ps)",       None,  None, "--",          3),
    ("jitter_dtc_ps",       "model", "Jitter line, dtc devices (ps)",              None,  None, "--",          3),
    ("jitter_span_ps",      "model", "Jitter line, dtc span residual (ps)",        None,  None, "--",          3),
    ("jitter_ps",           "model", "Jitter, root sum of the lines (ps)",         "max", 5.0,  "under 5",     3),
]


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Run:
    """One bench at one corner and load, read from the bench's own log."""

    def __init__(self, bench, log, load_file, label):
        self.bench, self.log, self.label = bench, log, label
        self.what = f"{bench} bench"
        if not log.is_file():
            raise StudyError(f"missing log {log}")
        text = log.read_text(errors="replace")
        self.figures = {name: float(value) for name, value in FIGURE.findall(text)}
        self.failure = None

        # a command bench prints its CPU figure even when it fails, so its failure line decides
        if bench == "dco":
            if not ANALYSIS.search(text):
                self.failure = "ngspice did not reach the end of the deck"
            elif "dco_power_mw" not in self.figures:
                self.failure = "no dco_power_mw in the log"
        else:
            failed = FAILED.search(text)
            if failed:
                self.failure = failed.group(1).strip()
            elif f"{bench}_cpu_s" not in self.figures:
                self.failure = f"no {bench}_cpu_s in the log"

        loads = CWIRE.findall(load_file.read_text(errors="replace")) if load_file.is_file() else []
        if not loads:
            raise StudyError(f"no wire load in {load_file}")
        self.cwire = float(loads[0])

    def value(self, name):
        if self.failure:
            return None
        if name not in self.figures:
            raise StudyError(f"no figure {name} in {self.log}")
        return self.figures[name]


def only(paths, what):
    paths = sorted(paths)
    if len(paths) != 1:
        raise StudyError(f"{len(paths)} logs found for {what}, expected one")
    return paths[0]


def bench_run(folder, bench, label):
    """A signoff sim run folder holding one bench at one corner."""
    name = "run.log" if bench == "dco" else "command.log"
    log = only(folder.glob(f"spec/{bench}/*/{name}"), folder)
    load_file = log.parent / ("run.sp" if bench == "dco" else "header.spice")
    return Run(bench, log, load_file, label)


def nominal_run(folder, bench, corner, label):
    """A bench of a sign-off run at one corner, at the corner's own load."""
    log = folder / "spec" / bench / corner / "command.log"
    return Run(bench, log, log.parent / "header.spice", label)


def run_date(path):
    stamp = path.stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def check_load(run, expected):
    if abs(run.cwire - expected) > 1e-3 * expected:
        raise StudyError(f"{run.log} ran at cwire {run.cwire:g}, expected {expected:g}")


# ----------------------------------------------------------------------------
# Drawn ring node
# ----------------------------------------------------------------------------

def ring_lines(lines, path):
    """Line index and words of each wire load on the ring's eight nodes in subckt dco."""
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "dco"]]
    if len(starts) != 1:
        raise StudyError(f"{path} has {len(starts)} subckt dco, expected one")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].lower().split()[:2] == [".ends", "dco"]]
    if not ends:
        raise StudyError(f"{path}: subckt dco has no .ends")

    wanted = {f"cw_{node}": node for node in RING_NODES}
    found = {}
    for k in range(starts[0] + 1, ends[0]):
        words = lines[k].split()
        if not words or words[0].lower() not in wanted:
            continue
        node = wanted[words[0].lower()]
        if node in found:
            raise StudyError(f"{path}: two wire loads on ring node {node}")
        if len(words) != 4 or words[1] != node or words[2] != "vss":
            raise StudyError(f"{path}: unexpected wire load line '{lines[k].strip()}'")
        found[node] = (k, words)
    missing = [node for node in RING_NODES if node not in found]
    if missing:
        raise StudyError(f"{path}: no wire load line on ring nodes {' '.join(missing)}")
    return found


def header_load(path):
    loads = CWIRE.findall(path.read_text(errors="replace")) if path.is_file() else []
    if not loads:
        raise StudyError(f"no wire load in {path}")
    return float(loads[0])


def write_drawn_netlist(nominal_folder, corner, farads, folder):
    """Copy a sign-off run's blocks netlist and header with the ring nodes' load set to farads."""
    source = nominal_folder / "spec" / "blocks" / corner
    cells, header = source / "cells.spice", source / "header.spice"
    if not cells.is_file():
        raise StudyError(f"missing netlist {cells}")
    if abs(header_load(header) - NOMINAL_F) > 1e-3 * NOMINAL_F:
        raise StudyError(f"{header} is not at the specification's wire load")

    lines = cells.read_text(errors="replace").splitlines()
    for node, (k, words) in ring_lines(lines, cells).items():
        if words[3] != LOCAL_LOAD:
            raise StudyError(f"{cells}: ring node {node} carries {words[3]}, not {LOCAL_LOAD}")
        lines[k] = lines[k].replace(LOCAL_LOAD, f"{{{farads:g}*cscale}}")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(f"* Written by scripts/wire_study.py from {cells}, ring nodes x0 to xb3 "
                                        f"at {farads:g} F\n" + "\n".join(lines) + "\n")
    shutil.copyfile(header, folder / "header.spice")


class SweepRun:
    """The tuning sweep on a drawn-load netlist at one corner, read from its log and its decks."""

    bench = what = "tuning sweep"

    def __init__(self, folder, label):
        self.folder, self.label = folder, label
        self.log, status = folder.with_suffix(".log"), folder.with_suffix(".rc")
        for path in (self.log, status):
            if not path.is_file():
                raise StudyError(f"missing {path}")
        text = status.read_text().strip()
        if not re.fullmatch(r"-?\d+", text):
            raise StudyError(f"{status} holds no exit status")
        self.status = int(text)

        # the load that the sweep saw: the ring nodes in its netlist, every other net at the header's
        netlist, header = folder / "cells.spice", folder / "header.spice"
        if abs(header_load(header) - NOMINAL_F) > 1e-3 * NOMINAL_F:
            raise StudyError(f"{header} is not at the specification's wire load")
        lines = netlist.read_text(errors="replace").splitlines()
        loads = set()
        for node, (_, words) in ring_lines(lines, netlist).items():
            value = RING_LOAD.match(words[3])
            if not value:
                raise StudyError(f"{netlist}: ring node {node} carries {words[3]}, not a fixed load")
            loads.add(float(value.group(1)))
        if len(loads) != 1:
            raise StudyError(f"{netlist}: the ring nodes carry {len(loads)} different loads")
        self.cwire = loads.pop()
        self.check_decks(header, netlist)

        self.failure, self.figures = None, {}
        output = self.log.read_text(errors="replace")
        if self.status != 0:
            reasons = [line for line in output.splitlines() if line.startswith("dco_sweep: ")]
            self.failure = reasons[-1][len("dco_sweep: "):] if reasons else f"exit status {self.status}"
        else:
            self.figures = sweep_figures(output, self.log)

    def check_decks(self, header, netlist):
        decks = sorted((self.folder / "dco_sweep").glob("*/*.sp"))
        if not decks:
            raise StudyError(f"no sweep decks in {self.folder / 'dco_sweep'}")
        wanted = [str(header.resolve()), str(netlist.resolve())]
        for deck in decks:
            included = [line.split(None, 1)[1].strip() for line in deck.read_text(errors="replace").splitlines()
                        if line.startswith(".include ")]
            if included != wanted:
                raise StudyError(f"{deck} includes {included}, not the run's header and netlist")

    def value(self, name):
        return None if self.failure else self.figures[name]


def sweep_figures(output, log):
    """The range figures from the sweep's JSON, after its progress lines."""
    lines = output.splitlines()
    if "{" not in lines or "}" not in lines:
        raise StudyError(f"no JSON record in {log}")
    start, end = lines.index("{"), len(lines) - 1 - lines[::-1].index("}")
    if any(not line.startswith("dco sweep: ") for line in lines[:start]) or any(lines[end + 1:]):
        raise StudyError(f"{log} holds lines outside the sweep's progress and its JSON record")
    try:
        record = json.loads("\n".join(lines[start:end + 1]))
    except json.JSONDecodeError as problem:
        raise StudyError(f"garbled JSON record in {log}: {problem}")

    figures = record.get("figures") if isinstance(record, dict) else None
    if not isinstance(figures, dict) or not record.get("bands"):
        raise StudyError(f"{log}: the JSON record has no bands or no figures")
    for name, *_ in RANGE_ROWS:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{log}: no finite {name} in the JSON record")
    return {name: float(figures[name]) for name, *_ in RANGE_ROWS}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def margin(sense, limit, value):
    if sense is None or value is None:
        return None
    return value - limit if sense == "min" else limit - value


def cell(value, decimals, signed=False):
    if value is None:
        return "failed"
    if signed and round(value, decimals) == 0:
        return "0"
    return f"{value:+.{decimals}f}" if signed else f"{value:.{decimals}f}"


def table_lines(number, caption, rows, runs, loads):
    """A simple table of each row at both loads of the pair, corner by corner."""
    title, subtitle = ["Figure", "Limit"], ["", ""]
    for corner in CORNERS:
        title += [corner, corner, corner]
        subtitle += [loads[0], loads[1], "change"]
    body = []
    for name, bench, label, sense, limit, printed, decimals in rows:
        values, margins = [], []
        for corner in CORNERS:
            before = runs[(loads[0], corner, bench)].value(name)
            after = runs[(loads[1], corner, bench)].value(name)
            change = None if before is None or after is None else after - before
            values += [cell(before, decimals), cell(after, decimals), cell(change, decimals, True)]
            spare = [margin(sense, limit, before), margin(sense, limit, after)]
            moved = None if None in spare else spare[1] - spare[0]
            margins += [cell(spare[0], decimals), cell(spare[1], decimals), cell(moved, decimals, True)]
        body.append([label, printed] + values)
        if sense is not None:
            body.append(["Margin to the limit", ""] + margins)

    widths = [max(len(row[i]) for row in [title, subtitle] + body) for i in range(len(title))]
    rule = "   " + " ".join("=" * width for width in widths)
    lines = [f".. table:: Table {number}. {caption}", "", rule]
    for row in [title, subtitle, None] + body + [None]:
        if row is None:
            lines.append(rule)
        else:
            lines.append("   " + " ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return lines


def failure_notes(runs, runs_folder):
    notes = []
    for (load, corner, bench), run in sorted(runs.items(), key=lambda item: CORNERS.index(item[0][1])):
        if run.failure:
            log = run.log.relative_to(runs_folder) if run.log.is_relative_to(runs_folder) else run.log
            reason = re.sub(r"\S*/(\S+)", r"\1", run.failure)
            notes.append(f"The {run.what} at {corner} and {load} gave no figures: {reason} "
                         f"(its log ``{log}`` of make wire-study).")
    return notes


def wrap(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False)


def load_text(farads):
    return f"{farads * 1e15:g} fF"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(runs_folder, nominal_folder, nominal_label):
    runs = {}
    nominal, doubled = load_text(NOMINAL_F), load_text(DOUBLED_F)
    for corner in CORNERS:
        for bench in ("blocks", "model"):
            run = nominal_run(nominal_folder, bench, corner, nominal_label)
            check_load(run, NOMINAL_F)
            runs[(nominal, corner, bench)] = run
            run = bench_run(runs_folder / "doubled" / corner / bench, bench, "make wire-study")
            check_load(run, DOUBLED_F)
            runs[(doubled, corner, bench)] = run
        for load, folder, farads in ((nominal, "nominal", NOMINAL_F), (doubled, "doubled", DOUBLED_F)):
            run = bench_run(runs_folder / folder / corner / "dco", "dco", "make wire-study")
            check_load(run, farads)
            runs[(load, corner, "dco")] = run

    # the drawn load is whatever the netlist copies carry, the same at every corner
    drawn_runs = {corner: SweepRun(runs_folder / "drawn" / corner / "sweep", "make wire-study")
                  for corner in CORNERS}
    for run in drawn_runs.values():
        check_load(run, drawn_runs["tt"].cwire)
    drawn = load_text(drawn_runs["tt"].cwire)
    if drawn in (nominal, doubled):
        raise StudyError(f"the drawn-load runs ran at {drawn}, a load that the study already has")
    for corner, run in drawn_runs.items():
        runs[(drawn, corner, "blocks")] = run

    made = [run.log for run in runs.values() if run.label == "make wire-study"]
    dates = sorted({run_date(log) for log in made})
    when = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    study_caption = (f"DCO margins at {nominal} (schematic) and at {doubled} (schematic, wire loads doubled) "
                     f"on every local net")
    drawn_caption = (f"Range and overlap at {nominal} on every local net and at {drawn} on the ring's eight "
                     f"nodes (schematic, drawn-node estimate)")
    study_runs = (f"The blocks and model figures at {nominal} come from the {nominal_label}, and the dco bench's "
                  f"at {nominal} and every figure at {doubled} from make wire-study ({when}). The jitter lines are "
                  f"a model estimate from the model bench's schematic runs at each load.")
    drawn_dates = sorted({run_date(run.log) for run in drawn_runs.values()})
    drawn_when = drawn_dates[0] if len(drawn_dates) == 1 else f"{drawn_dates[0]} to {drawn_dates[-1]}"
    drawn_text = (f"The figures at {drawn} come from the blocks bench's tuning sweep, run by make wire-study "
                  f"({drawn_when}) on a copy of the netlist of the {nominal_label}, in which the ring nodes' "
                  f"load is raised. Those at {nominal} come from the blocks bench of that run.")

    lines = [".. Generated by scripts/wire_study.py (make wire-study) from the runs that it names. "
             "Regenerate it, do not edit it.", ""]
    lines += table_lines(TABLES[0], study_caption, STUDY_ROWS, runs, (nominal, doubled))
    lines += [""] + wrap(study_runs) + ["", MARKER, ""]
    lines += table_lines(TABLES[1], drawn_caption, RANGE_ROWS, runs, (nominal, drawn))
    lines += [""] + wrap(drawn_text)
    for note in failure_notes(runs, runs_folder):
        lines += [""] + wrap(note)
    return "\n".join(lines) + "\n", runs


def run_costs(runs_folder):
    """Wall and CPU time of each run that make wire-study kept."""
    rows = []
    for time_file in sorted(runs_folder.glob("*/*/*.time")):
        text = time_file.read_text().strip().splitlines()
        status = time_file.with_suffix(".rc")
        rc = status.read_text().strip() if status.is_file() else "none"
        rows.append(f"{time_file.parent.parent.name:<8} {time_file.parent.name:<3} {time_file.stem:<7} "
                    f"rc {rc:<4} {text[-1] if text else 'no time'}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the DCO's wire-load study")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="copy a sign-off run's blocks netlist with a drawn ring load")
    netlist.add_argument("--nominal", type=Path, required=True, help="folder of a sign-off run")
    netlist.add_argument("--corner", choices=CORNERS, required=True)
    netlist.add_argument("--load", type=float, required=True, help="wire load of each ring node in F")
    netlist.add_argument("--out", type=Path, required=True, help="folder of the sweep run")

    tables = commands.add_parser("tables", help="write the study's tables from its runs")
    tables.add_argument("--runs", type=Path, required=True, help="WIRE_OUT of make wire-study")
    tables.add_argument("--nominal", type=Path, required=True, help="folder of a sign-off run")
    tables.add_argument("--nominal-label", required=True, help="how the tables name the sign-off run")
    tables.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            if not 0 < args.load < 1e-12:
                raise StudyError(f"a ring node load of {args.load:g} F is not a wire load")
            write_drawn_netlist(args.nominal, args.corner, args.load, args.out)
            print(f"wrote {args.out / 'cells.spice'}")
            return 0
        text, runs = study(args.runs, args.nominal, args.nominal_label)
    except (StudyError, OSError) as failure:
        print(f"wire_study: {failure}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    for row in run_costs(args.runs):
        print(row)
    failed = [run for run in runs.values() if run.failure]
    for run in failed:
        print(f"wire_study: {run.what} failed, see {run.log}: {run.failure}", file=sys.stderr)
    print(f"wrote {args.out}" + (f" with {len(failed)} failed runs" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
