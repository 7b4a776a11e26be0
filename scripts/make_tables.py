#!/usr/bin/env python3
# ============================================================================
# make_tables.py   gm/ID and inverter delay tables from ngspice
# ============================================================================

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Corners and sweeps
# ----------------------------------------------------------------------------

CORNERS = {
    "tt": {"process": "TT", "temp": 25,  "vdd": 0.700},
    "ss": {"process": "SS", "temp": 125, "vdd": 0.665},
    "ff": {"process": "FF", "temp": -40, "vdd": 0.735},
}

DEVICES = ["nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt", "nmos_slvt", "pmos_slvt"]
LENGTHS = [20, 40]
DRAIN   = {"a": 0.35, "b": 0.70}
GMID_FINS   = 4
GMID_POINTS = 25

FLAVOURS = ["lvt", "rvt", "slvt"]
LOADS    = ["fo4", "c2", "c8", "c30"]
FINS     = [1, 2, 4, 8]
SUPPLIES = [0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75]

# The weakest case (rvt, l = 40n, one fin into 30 fF) must settle within
# half a period, so the period grows as the supply drops and shrinks with
# the fin count down to a quarter.
PERIOD_NS = {0.40: 32, 0.45: 20, 0.50: 13, 0.55: 10, 0.60: 8, 0.65: 8, 0.70: 8, 0.75: 8}

# Maximum steps tried in turn when a run stops with a time step too small
MAX_STEPS = ["2p", "1p"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(Exception):
    pass


class StepError(TableError):
    pass


# ----------------------------------------------------------------------------
# Deck preparation and runs
# ----------------------------------------------------------------------------

def prepare_deck(bench, model, temp, params, pdk_root):
    """Return the bench text set to one model file, temperature and parameters."""
    lines = bench.read_text().splitlines()
    body = []
    seen = set()
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\S*7nm_\w+\.pm\s*$", line, re.I):
            continue
        if re.match(r"\s*\.temp\b", line, re.I):
            continue
        match = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        if match and match.group(1) in params:
            name = match.group(1)
            line = f".param {name} = {params[name]}"
            seen.add(name)
        body.append(line.replace("/opt/pdk/", pdk_root.rstrip("/") + "/"))
    missing = set(params) - seen
    if missing:
        raise TableError(f"{bench.name}: no .param line for {', '.join(sorted(missing))}")
    head = [lines[0], f".include {model}", f".temp {temp}"]
    return "\n".join(head + body) + "\n"


def run_deck(text, folder, marker):
    """Run one deck in its own folder and return its output, or raise."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice not found on PATH")
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if "Timestep too small" in output:
        raise StepError(f"{folder}: time step too small")
    if result.returncode != 0:
        raise TableError(f"{folder}: ngspice exit code {result.returncode}")

    # ngspice can abort an analysis and still exit 0
    for bad in ("simulation(s) aborted", "failed!", "meas failed",
                "no simulations run", "Simulation interrupted"):
        if bad in output:
            raise TableError(f"{folder}: '{bad}' in ngspice output")
    if not re.search(rf"^{marker}\s*=\s*1\s*$", output, re.M):
        raise TableError(f"{folder}: run did not finish (no '{marker} = 1')")
    return output


def finite(value, what):
    if not math.isfinite(value):
        raise TableError(f"{what}: not a finite number")
    return value


# ----------------------------------------------------------------------------
# gm/ID table
# ----------------------------------------------------------------------------

def gmid_rows(folder):
    rows = []
    for device in DEVICES:
        polarity, flavour = device.split("_")
        for length in LENGTHS:
            for tag, vds in DRAIN.items():
                name = f"n{polarity[0]}{flavour}{length}{tag}"
                path = folder / f"{name}.dat"
                if not path.exists():
                    raise TableError(f"{path}: missing")
                data = path.read_text().split("\n")[1:]
                data = [line.split() for line in data if line.strip()]
                if len(data) != GMID_POINTS:
                    raise TableError(f"{path}: {len(data)} points, expected {GMID_POINTS}")
                for fields in data:
                    if len(fields) != 5:
                        raise TableError(f"{path}: unparsed line {' '.join(fields)}")
                    vgs, ids, gm, gds, cgg = (finite(float(x), str(path)) for x in fields)
                    ids, gm, gds, cgg = (abs(x) / GMID_FINS for x in (ids, gm, gds, cgg))
                    if ids <= 0 or gm <= 0 or cgg <= 0:
                        raise TableError(f"{path}: non-positive value at vgs = {vgs}")
                    rows.append([device, length, f"{vds:.2f}", f"{vgs:.3f}",
                                 f"{ids * 1e6:.4g}", f"{gm / ids:.2f}", f"{gm * 1e6:.4g}",
                                 f"{gds * 1e6:.4g}", f"{cgg * 1e18:.2f}",
                                 f"{gm / (2 * math.pi * cgg) * 1e-9:.1f}"])
    return rows


def make_gmid(corner, settings, model, pdk_root, scratch):
    bench = ROOT / "benches" / "tables" / "gmid_tb.sp"
    folder = scratch / "gmid"
    for stale in folder.glob("*.dat"):
        stale.unlink()
    text = prepare_deck(bench, model, settings["temp"], {}, pdk_root)
    run_deck(text, folder, "gmid_done")
    header = ["device", "l_nm", "vds_v", "vgs_v", "id_ua", "gm_id_per_v", "gm_us",
              "gds_us", "cgg_af", "ft_ghz"]
    return header, gmid_rows(folder)


# ----------------------------------------------------------------------------
# Delay table
# ----------------------------------------------------------------------------

def delay_case(bench, model, settings, pdk_root, scratch, nfin, vdd):
    period = PERIOD_NS[vdd] / min(nfin, 4) * 1e-9
    folder = scratch / f"delay_n{nfin}_v{int(round(vdd * 1000))}"
    for step in MAX_STEPS:
        params = {"vdd": f"{vdd:.3f}", "nfin": str(nfin), "period": f"{period:.3e}", "step": step}
        text = prepare_deck(bench, model, settings["temp"], params, pdk_root)
        try:
            output = run_deck(text, folder, "delay_done")
            break
        except StepError as error:
            print(f"{error}, retrying", file=sys.stderr)
    else:
        raise TableError(f"{folder}: time step too small at every maximum step")
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(rf"^(\w+)\s*=\s*({NUMBER})", output, re.M)}

    rows = []
    for flavour in FLAVOURS:
        for length in LENGTHS:

            # Leakage does not depend on the load, and the copy into 2 fF is the
            # one that has settled when the supply current is sampled.
            quiet = f"{flavour}{length}_c2"
            if f"ia_{quiet}" not in values or f"ib_{quiet}" not in values:
                raise TableError(f"{folder.name} {quiet}: missing leakage")
            leak = -(finite(values[f"ia_{quiet}"], quiet) + finite(values[f"ib_{quiet}"], quiet)) / 2

            for load in LOADS:
                key = f"{flavour}{length}_{load}"
                where = f"{folder.name} {key}"
                names = ["tpr", "tpf", "tr", "tf", "q", "va", "vb", "hi", "lo"]
                missing = [n for n in names if f"{n}_{key}" not in values]
                if missing:
                    raise TableError(f"{where}: missing {', '.join(missing)}")
                get = {n: finite(values[f"{n}_{key}"], where) for n in names}
                if get["hi"] > 1.2 * vdd or get["lo"] < -0.2 * vdd:
                    raise TableError(f"{where}: output left the rails, run not trusted")
                if get["va"] < 0.95 * vdd or get["vb"] > 0.05 * vdd:
                    raise TableError(f"{where}: output not settled within the period")
                if min(get["tpr"], get["tpf"], get["tr"], get["tf"]) <= 0:
                    raise TableError(f"{where}: non-positive time")

                # supply current is negative when the source delivers charge
                energy = vdd * (-get["q"] - leak * period) / 2
                rows.append([flavour, length, nfin, load, f"{vdd:.2f}",
                             f"{get['tpr'] * 1e12:.2f}", f"{get['tpf'] * 1e12:.2f}",
                             f"{get['tr'] * 1e12:.2f}", f"{get['tf'] * 1e12:.2f}",
                             f"{energy * 1e15:.4f}", f"{vdd * leak * 1e9:.3g}"])
    return rows


def make_delay(corner, settings, model, pdk_root, scratch, jobs):
    bench = ROOT / "benches" / "tables" / "delay_tb.sp"
    cases = [(nfin, vdd) for nfin in FINS for vdd in SUPPLIES]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(delay_case, bench, model, settings, pdk_root, scratch, nfin, vdd)
                   for nfin, vdd in cases]
        for future in futures:
            rows.extend(future.result())
    order = {name: i for i, name in enumerate(FLAVOURS)}
    loads = {name: i for i, name in enumerate(LOADS)}
    rows.sort(key=lambda r: (order[r[0]], r[1], r[2], loads[r[3]], float(r[4])))
    header = ["flavour", "l_nm", "nfin", "load", "vdd_v", "tpd_rise_ps", "tpd_fall_ps",
              "t_rise_ps", "t_fall_ps", "energy_fj", "leak_nw"]
    return header, rows


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_table(path, command, notes, header, rows):
    lines = [f"# generated by {command}; do not edit"]
    lines += [f"# {note}" for note in notes]
    lines.append(",".join(header))
    lines += [",".join(str(x) for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Make the gm/ID and delay tables at one corner.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--only", choices=["gmid", "delay"], help="make one table only")
    args = parser.parse_args()

    settings = CORNERS[args.corner]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    model = Path(pdk_root) / "asap7" / "models" / "ngspice" / f"7nm_{settings['process']}.pm"
    if not model.exists():
        raise TableError(f"{model}: model file missing")
    scratch = ROOT / "build" / "tables" / args.corner
    command = f"python3 scripts/make_tables.py --corner {args.corner}"
    condition = (f"ngspice, {model.name}, {settings['temp']} C, schematic, "
                 f"corner supply {settings['vdd']:.3f} V")
    start = time.time()

    if args.only in (None, "gmid"):
        header, rows = make_gmid(args.corner, settings, model, pdk_root, scratch)
        notes = [condition,
                 f"per fin from {GMID_FINS}-fin devices, source and bulk at 0, |VGS| and |VDS| as given"]
        write_table(ROOT / "tables" / f"gmid_{args.corner}.csv", command, notes, header, rows)
        print(f"tables/gmid_{args.corner}.csv: {len(rows)} rows")

    if args.only in (None, "delay"):
        header, rows = make_delay(args.corner, settings, model, pdk_root, scratch, args.jobs)
        notes = [condition,
                 "inverter of nfin n and p fins, input edge from a same-size inverter at fan-out 4",
                 "load fo4: four copies of itself, c2/c8/c30: fixed capacitor in fF, no wire load",
                 "tpd_rise: input fall to output rise at vdd/2, t_rise 20-80 %, energy per transition "
                 "from the driver supply less leakage"]
        write_table(ROOT / "tables" / f"delay_{args.corner}.csv", command, notes, header, rows)
        print(f"tables/delay_{args.corner}.csv: {len(rows)} rows")

    print(f"run time {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"make_tables: {error}", file=sys.stderr)
        sys.exit(1)
