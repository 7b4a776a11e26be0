#!/usr/bin/env python3
# ============================================================================
# bench_cpu.py   CPU time of each command bench from its log
# ============================================================================
"""Prints the CPU seconds that each command bench reported at each corner, and their sum.

A bench that ran but printed no CPU figure is listed as such and fails the script.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z]+)_cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cpu.py SPEC_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[1])
    logs = sorted(root.glob("*/*/command.log"))
    if not logs:
        print(f"no command bench logs under {root}", file=sys.stderr)
        return 1
    total, missing = 0.0, []
    print(f"{'bench':<10} {'corner':<8} {'CPU s':>8}")
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        found = [(name, float(value)) for name, value in FIGURE.findall(log.read_text(errors="replace"))
                 if name == bench]
        if not found:
            missing.append(f"{bench}/{corner}")
            print(f"{bench:<10} {corner:<8} {'none':>8}")
            continue
        total += found[-1][1]
        print(f"{bench:<10} {corner:<8} {found[-1][1]:>8.0f}")
    print(f"{'sum':<19} {total:>8.0f}  ({total / 60:.1f} CPU-min)")
    if missing:
        print("no CPU figure from: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
