#!/usr/bin/env python3
# ============================================================================
# tdc_sweep.py   Phase word check of the TDC sweep codes
# ============================================================================
"""Check the phase word of the TDC sweep codes, from a run log or a codes file."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

MODULUS = 32
PHASES = 16
MIN_EDGES = 64
CYCLES_PER_EDGE = 4


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Phase word, from the logic itself
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
WORD_BENCH = [ROOT / "tests" / "logic" / "tdc_sweep_tb.sv", ROOT / "rtl" / "phase_detect.sv"]


def fraction(therm, phases=PHASES):
    """Index i with th(i) = 1 and th(i+1) = 0; None unless exactly one exists."""
    bits = [(therm >> i) & 1 for i in range(phases)]
    found = [i for i in range(phases) if bits[i] == 1 and bits[(i + 1) % phases] == 0]
    return found[0] if len(found) == 1 else None


def logic_words(rows, modulus=MODULUS):
    """Phase word of each row as phase_detect forms it (Icarus); None where it flags the code."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SweepError("iverilog is not installed")
    with tempfile.TemporaryDirectory() as folder:
        binary = os.path.join(folder, "words.vvp")
        codes = os.path.join(folder, "codes.txt")
        write_codes(rows, codes, "tdc_sweep.py", "none", modulus)
        built = subprocess.run(["iverilog", "-g2012", "-o", binary, *map(str, WORD_BENCH)],
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if built.returncode != 0:
            raise SweepError("iverilog failed on the word bench: " + built.stderr.strip())
        ran = subprocess.run(["vvp", "-n", binary, f"+sweep={codes}", "+words"], capture_output=True,
                             text=True, stdin=subprocess.DEVNULL, timeout=600)
    if ran.returncode != 0:
        raise SweepError(f"vvp exited with {ran.returncode} on the word bench")
    words = {}
    for line in ran.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["word"] and len(fields) == 4:
            words[int(fields[1])] = None if fields[3] == "1" else int(fields[2])
        elif line.startswith("tdc_sweep_unparsed_lines") and not line.endswith("= 0"):
            raise SweepError("the word bench could not read every row")
    if sorted(words) != [row[0] for row in rows]:
        raise SweepError(f"the word bench gave {len(words)} words for {len(rows)} rows")
    return [words[row[0]] for row in rows]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_log(path):
    """Rows (edge, th, cs, chs) from the 'sweep' lines of an ngspice log."""
    rows = []
    with open(path) as log:
        for line in log:
            fields = line.split()
            if not fields or fields[0] != "sweep":
                continue
            if len(fields) != 5:
                raise SweepError(f"{path}: garbled line: {line.strip()}")
            rows.append(tuple(parse_int(text, path) for text in fields[1:]))
    return rows


def read_codes(path):
    """Rows from a codes file: a comment line naming the command, then 'edge th cs chs'."""
    rows = []
    with open(path) as codes:
        lines = codes.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SweepError(f"{path}: first line must be a comment naming the command")
    for line in lines[1:]:
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise SweepError(f"{path}: garbled line: {line.strip()}")
        rows.append(tuple(parse_int(text, path) for text in fields))
    return rows


def parse_int(text, path):
    value = float(text)
    if value != int(value) or value < 0:
        raise SweepError(f"{path}: not a code: {text}")
    return int(value)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(rows, modulus=MODULUS, min_edges=MIN_EDGES, advance=None):
    """Figures of the sweep; raises SweepError on input that can't be judged."""
    phases = PHASES
    if advance is None:
        advance = CYCLES_PER_EDGE * phases
    if len(rows) < min_edges:
        raise SweepError(f"{len(rows)} reference edges, {min_edges} needed")
    for index, row in enumerate(rows):
        if row[0] != index:
            raise SweepError(f"edge {row[0]} out of order at line {index + 1}")
        if row[1] >= 1 << phases or row[2] >= modulus or row[3] >= modulus:
            raise SweepError(f"code out of range at edge {row[0]}: {row}")

    span = phases * modulus
    words = logic_words(rows, modulus)
    bad_codes = sum(word is None for word in words)

    # Each edge moves the word by a whole number of steps (64 sixteenths for
    # four ring cycles) plus a fraction of one, so a good step is advance or
    # advance + 1 and anything else is a slip.
    slips = 0
    steps = []
    previous = None
    for word in words:
        if word is None:
            previous = None
            continue
        if previous is not None:
            step = (word - previous) % span
            steps.append(step)
            if step not in (advance, advance + 1):
                slips += 1
        previous = word
    if not steps:
        raise SweepError("no two successive edges with a readable code")
    excess = sum(step - advance for step in steps)
    return {
        "sweep_edges": len(rows),
        "sweep_bad_codes": bad_codes,
        "sweep_slips": slips,
        "sweep_span_steps": excess,
        "sweep_step_steps": excess / len(steps),
    }


def write_codes(rows, path, command, corner, modulus=MODULUS):
    with open(path, "w") as out:
        out.write(f"# generated by: {command} (corner {corner}); edge th cs chs\n")
        out.write(f"# M = {modulus}\n")
        for row in rows:
            out.write(" ".join(str(value) for value in row) + "\n")


# ----------------------------------------------------------------------------
# Known-answer tests
# ----------------------------------------------------------------------------

def synthetic(edges, slide, start=0.3, cnt_delay=1.2, glitch_edge=None, phases=PHASES, cycles=CYCLES_PER_EDGE):
    """Codes of an ideal ring sampled at a reference `cycles` ring cycles + slide later each edge.

    slide, start and cnt_delay are in steps of one phase. The count changes
    cnt_delay steps after p0 and its copy cnt_delay steps after p4."""
    rows = []
    half = phases // 2
    for edge in range(edges):
        position = start + edge * (cycles * phases + slide)
        cycle, step = divmod(position, phases)
        phi = int(step)
        therm = 0
        for i in range(phases):
            if (step - i) % phases < half:
                therm |= 1 << i
        count = int(cycle) if step >= cnt_delay else int(cycle) - 1
        count_half = int(cycle) if step >= half + cnt_delay else int(cycle) - 1
        if edge == glitch_edge:
            count += 1
        rows.append((edge, therm, count % MODULUS, count_half % MODULUS))
        assert fraction(therm, phases) == phi
    return rows


def selftest():
    failures = []

    def expect(name, condition):
        if not condition:
            failures.append(name)

    # 2 ps at 4 GHz is 0.128 of a sixteenth
    good = check(synthetic(132, 0.128))
    expect("clean sweep has no slip", good["sweep_slips"] == 0 and good["sweep_bad_codes"] == 0)
    expect("clean sweep covers one ring cycle", 16 <= good["sweep_span_steps"] <= 17)
    expect("step is 2 ps in sixteenths", abs(good["sweep_step_steps"] - 0.128) < 0.01)

    late = check(synthetic(132, 0.128, cnt_delay=4.5))
    expect("count later than 4 sixteenths slips", late["sweep_slips"] > 0)

    early = check(synthetic(132, 0.128, cnt_delay=-4.5))
    expect("count 4 sixteenths early slips", early["sweep_slips"] > 0)

    glitch = check(synthetic(132, 0.128, glitch_edge=40))
    expect("one wrong count is two slips", glitch["sweep_slips"] == 2)

    backward = check(synthetic(132, -0.128))
    expect("backward slide is caught", backward["sweep_slips"] > 0)

    doubled = check(synthetic(132, 0.256))
    expect("double slide spans two cycles", 32 <= doubled["sweep_span_steps"] <= 34)

    coarse = synthetic(12, 3.128, cycles=2)
    expect("three sixteenths a step", check(coarse, min_edges=12, advance=35)["sweep_slips"] == 0)
    expect("three sixteenths is a slip at 32", check(coarse, min_edges=12, advance=32)["sweep_slips"] > 0)

    bubble = synthetic(132, 0.128)
    bubble[10] = (10, 0b0101010101010101, bubble[10][2], bubble[10][3])
    expect("bubble code is counted", check(bubble)["sweep_bad_codes"] == 1)

    expect("fraction of nine ones", fraction(0x01ff) == 8)
    expect("fraction wraps", fraction(0x807f) == 6)
    samples = [(0xfe01, 5, 4), (0xff00, 6, 5), (0x1fe0, 6, 5), (0x0ff0, 5, 4), (0x001f, 5, 4), (0xf80f, 5, 4)]
    words = logic_words([(edge, *sample) for edge, sample in enumerate(samples)])
    expect("phi 0 takes the copy plus one", words[0] == 80)
    expect("phi 15 takes the copy", words[1] == 95)
    expect("phi 12 takes the copy", words[2] == 92)
    expect("phi 11 takes the count", words[3] == 91)
    expect("phi 4 takes the count", words[4] == 84)
    expect("phi 3 takes the copy plus one", words[5] == 83)

    for name, rows in (("short sweep", synthetic(20, 0.128)),
                       ("edge out of order", [(1, 255, 0, 0)] + synthetic(131, 0.128)[1:]),
                       ("count out of range", [(0, 255, 40, 0)] + synthetic(132, 0.128)[1:]),
                       ("code out of range", [(0, 1 << 16, 0, 0)] + synthetic(132, 0.128)[1:])):
        try:
            check(rows)
            failures.append(f"{name} must fail")
        except SweepError:
            pass

    for text in ("", "no comment\n0 255 0 0\n", "# c\n0 255 0\n", "# c\n0 255 x 0\n"):
        path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"tdc_sweep_selftest_{os.getpid()}.txt")
        with open(path, "w") as handle:
            handle.write(text)
        try:
            check(read_codes(path))
            failures.append(f"garbled file {text!r} must fail")
        except (SweepError, ValueError):
            pass
        finally:
            os.remove(path)

    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"tdc_sweep_selftest_{os.getpid()}.txt")
    rows = synthetic(132, 0.128)
    try:
        write_codes(rows, path, "selftest", "tt")
        expect("written codes read back", read_codes(path) == rows)
    finally:
        os.remove(path)

    for name in failures:
        print(f"FAIL {name}")
    print(f"selftest_failures = {len(failures)}")
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("log", nargs="?", help="ngspice log of the sweep bench")
    parser.add_argument("--codes", help="codes file to check instead of a log")
    parser.add_argument("-o", "--output", help="codes file to write")
    parser.add_argument("--command", default="signoff sim signoff/tumvane.toml tdc_sweep",
                        help="command named in the first line of the codes file")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--advance", type=int, help="whole steps between reference edges (4 cycles)")
    parser.add_argument("--min-edges", type=int, default=MIN_EDGES)
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()

    if args.selftest:
        return selftest()
    try:
        if args.codes:
            rows = read_codes(args.codes)
        else:
            log = args.log
            if log is None:
                if "SIGNOFF_DIR" not in os.environ:
                    raise SweepError("no log given and SIGNOFF_DIR is not set")
                log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
            rows = read_log(log)
        figures = check(rows, min_edges=args.min_edges, advance=args.advance)
    except (OSError, ValueError, SweepError) as error:
        print(f"tdc_sweep: {error}", file=sys.stderr)
        return 1

    if args.output:
        write_codes(rows, args.output, args.command, args.corner)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print("sweep_slips_hand = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
