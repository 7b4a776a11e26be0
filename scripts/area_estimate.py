#!/usr/bin/env python3
# ============================================================================
# area_estimate.py   Device area of the analog blocks
# ============================================================================
"""Estimates each analog block's area from its devices, before layout.

A FinFET is drawn in fingers of three fins, each in half a 270 nm row, and a gate
of length l takes l / 20 nm contacted gate pitches of 54 nm, as in the wire study.
Each device adds one pitch for its diffusion break. A kit cell takes its LEF size.
An ideal capacitor is drawn as a PMOS capacitor at the density that the committed
gm/ID table gives. The kit has no resistor device, so resistors are listed and not
estimated.
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from tumvane_bench import subckt_bodies  # noqa: E402

BLOCKS = ["ref_rx", "header_bias", "dco", "divider", "dtc", "tdc", "outbuf"]

GATE_PITCH_UM   = 0.054
HALF_ROW_UM     = 0.135
FINS_PER_FINGER = 3
DRAWN_LENGTH_NM = 20

# PMOS capacitor, source and drain at one rail
CAP_DEVICE = ("pmos_lvt", "20", "0.35", "0.700")

LEF = "platforms/asap7/lef/asap7sc7p5t_28_{vt}_1x_220121a.lef"


class AreaError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist values
# ----------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, where, scope=None):
    """A SPICE number with its suffix, or a parameter of the scope. A product such as
    {90p*cscale} takes its first factor, the corner's scale being 1 at tt."""
    value = text.strip("{}").split("*")[0].lower()
    if scope and value in scope:
        return scope[value]
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if value.endswith(suffix):
            try:
                return float(value[:-len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise AreaError(f"{where}: not a number: {text}") from None


def parameters(words, where, scope=None):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = number(value, where, scope)
    return found


def subckt_defaults(paths):
    """Parameter defaults given on each .subckt line."""
    defaults = {}
    for path in paths:
        for line in Path(path).read_text(errors="replace").splitlines():
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt":
                defaults[words[1].lower()] = parameters(words[2:], f"{path}: {words[1]}")
    return defaults


# ----------------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------------

def finfet_um2(nfin, length):
    fingers = math.ceil(nfin / FINS_PER_FINGER)
    gates = round(length * 1e9 / DRAWN_LENGTH_NM)
    if fingers < 1 or gates < 1:
        raise AreaError(f"device of {nfin} fins and length {length} has no area")
    return (fingers * gates + 1) * GATE_PITCH_UM * HALF_ROW_UM


def capacitor_density(table):
    """fF/um2 of a PMOS capacitor in inversion, from the committed gm/ID table."""
    with open(table, newline="") as handle:
        for row in csv.reader(line for line in handle if not line.startswith("#")):
            if tuple(row[:4]) == CAP_DEVICE:
                cgg_af = float(row[8])
                fin_um2 = GATE_PITCH_UM * HALF_ROW_UM / FINS_PER_FINGER
                return cgg_af * 1e-3 / fin_um2
    raise AreaError(f"{table}: no row for {', '.join(CAP_DEVICE)}")


def cell_sizes(flow_home):
    sizes = {}
    for vt in ("R", "L", "SL"):
        path = Path(flow_home) / LEF.format(vt=vt)
        if not path.is_file():
            raise AreaError(f"missing kit LEF {path}")
        macro = None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1].lower()
            elif words[:1] == ["SIZE"] and macro:
                sizes[macro] = float(words[1]) * float(words[3])
    return sizes


class Tally:
    def __init__(self):
        self.finfets = self.fins = self.cells = 0
        self.device_um2 = self.cell_um2 = self.capacitor_um2 = self.capacitance = 0.0
        self.resistors = []

    def add(self, other):
        self.finfets += other.finfets
        self.fins += other.fins
        self.cells += other.cells
        self.device_um2 += other.device_um2
        self.cell_um2 += other.cell_um2
        self.capacitor_um2 += other.capacitor_um2
        self.capacitance += other.capacitance
        self.resistors += other.resistors

    @property
    def total_um2(self):
        return self.device_um2 + self.cell_um2 + self.capacitor_um2


def block_tally(bodies, defaults, cell, sizes, density, given=None, memo=None):
    memo = {} if memo is None else memo
    cell = cell.lower()
    scope = {**defaults.get(cell, {}), **(given or {})}
    key = (cell, tuple(sorted(scope.items())))
    if key in memo:
        return memo[key]
    if cell in sizes:
        tally = Tally()
        tally.cells, tally.cell_um2 = 1, sizes[cell]
        return tally
    if cell not in bodies:
        raise AreaError(f"subckt {cell} is not in the netlist")
    tally = Tally()
    for words in bodies[cell][1]:
        if "$" in words:
            words = words[:words.index("$")]
        name, kind, where = words[0], words[0][0].lower(), f"{cell}: {words[0]}"
        if kind == "n":
            values = parameters(words, where, scope)
            if "nfin" not in values or "l" not in values:
                raise AreaError(f"{where}: FinFET without nfin or l")
            tally.finfets += 1
            tally.fins += int(values["nfin"])
            tally.device_um2 += finfet_um2(int(values["nfin"]), values["l"])
        elif kind == "x":
            plain = [w for w in words[1:] if "=" not in w]
            tally.add(block_tally(bodies, defaults, plain[-1], sizes, density, parameters(words[1:], where, scope),
                                  memo))
        elif kind == "c":
            if "cwire" in " ".join(words[3:]).lower():
                continue
            farads = number(words[3], where, scope)
            tally.capacitance += farads
            tally.capacitor_um2 += farads * 1e15 / density
        elif kind == "r":
            tally.resistors.append(f"{name} {words[3].strip('{}').split('*')[0]}")
        elif kind in "vie":
            raise AreaError(f"{where}: a source inside a block")
    memo[key] = tally
    return tally


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table_lines(tallies, density):
    head = ("Block", "FinFETs", "Fins", "Kit cells", "Devices (um2)", "Kit cells (um2)", "Capacitors (um2)",
            "Total (um2)", "Resistors, not estimated")
    rows = []
    total = Tally()
    for block, tally in tallies.items():
        total.add(tally)
        rows.append((block, f"{tally.finfets:,}", f"{tally.fins:,}", f"{tally.cells}", f"{tally.device_um2:,.1f}",
                     f"{tally.cell_um2:,.1f}", f"{tally.capacitor_um2:,.1f}", f"{tally.total_um2:,.1f}",
                     ", ".join(tally.resistors) or "none"))
    rows.append(("Total", f"{total.finfets:,}", f"{total.fins:,}", f"{total.cells}", f"{total.device_um2:,.1f}",
                 f"{total.cell_um2:,.1f}", f"{total.capacitor_um2:,.1f}", f"{total.total_um2:,.1f}",
                 f"{len(total.resistors)} resistors"))
    widths = [max(len(r[k]) for r in rows + [head]) for k in range(len(head))]
    rule = "   " + " ".join("=" * w for w in widths)

    def line(row):
        return ("   " + " ".join(text.ljust(w) if k in (0, 8) else text.rjust(w)
                                 for k, (text, w) in enumerate(zip(row, widths)))).rstrip()

    return ([".. Generated by scripts/area_estimate.py (make area) from spice/, the committed gm/ID table",
             "   and the kit's cell LEF. Regenerate it, do not edit it.",
             "",
             ".. table:: Table 3b. Device area of the analog blocks (estimate from the schematic's devices, "
             f"capacitors at {density:.1f} fF/um2)",
             "",
             rule, line(head), rule]
            + [line(r) for r in rows[:-1]] + [rule, line(rows[-1]), rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "area_table.rst")
    parser.add_argument("--table", type=Path, default=ROOT / "tables" / "gmid_tt.csv")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    args = parser.parse_args(argv)
    try:
        density = capacitor_density(args.table)
        sizes = cell_sizes(args.flow_home)
        netlists = sorted((ROOT / "spice").glob("*.sp"))
        bodies, defaults = subckt_bodies(netlists), subckt_defaults(netlists)
        memo = {}
        tallies = {block: block_tally(bodies, defaults, block, sizes, density, memo=memo) for block in BLOCKS}
    except (AreaError, OSError, ValueError) as error:
        print(f"area estimate failed: {error}", file=sys.stderr)
        return 1
    args.out.write_text("\n".join(table_lines(tallies, density)))
    for block, tally in tallies.items():
        print(f"{block:<12} {tally.total_um2:>10.1f} um2")
    print(f"{'total':<12} {sum(t.total_um2 for t in tallies.values()):>10.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
