#!/usr/bin/env python3
# ============================================================================
# bench_cpu.py   CPU time of each command bench from its log
# ============================================================================
"""Prints the CPU seconds of each bench at each corner, and their sum.

A command bench reports its own CPU figure. A deck bench is taken at the analysis time
that ngspice's rusage prints, one thread's CPU. That figure starts again at every reset, so a
deck prints it before each reset and at its end, and the printed values are summed. A bench that ran but printed no figure
is listed as such and fails the script.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z]+)_cpu_s = ([0-9.eE+-]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cpu.py SPEC_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[1])
    logs = sorted(root.glob("*/*/command.log")) + sorted(root.glob("*/*/run.log"))
    if not logs:
        print(f"no bench logs under {root}", file=sys.stderr)
        return 1
    total, missing = 0.0, []
    print(f"{'bench':<12} {'corner':<44} {'CPU s':>8}")
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        if log.name == "command.log":
            found = [float(value) for name, value in FIGURE.findall(text) if name == bench]
        else:
            found = [sum(float(value) for value in ANALYSIS.findall(text))] if ANALYSIS.search(text) else []
        if not found:
            missing.append(f"{bench}/{corner}")
            print(f"{bench:<12} {corner:<44} {'none':>8}")
            continue
        total += found[-1]
        print(f"{bench:<12} {corner:<44} {found[-1]:>8.0f}")
    print(f"{'sum':<57} {total:>8.0f}  ({total / 60:.1f} CPU-min)")
    if missing:
        print("no CPU figure from: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
