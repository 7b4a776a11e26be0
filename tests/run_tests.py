#!/usr/bin/env python3
# ============================================================================
# run_tests.py   Runs every test suite and lists the misses
# ============================================================================
"""Runs the logic testbenches and the unit tests of the measurement scripts.

Each suite prints one line per case, `PASS name` or `FAIL name`. A case that
fails and has a row `test-NAME` in signoff/pending is a listed miss: it is
printed as such and does not fail the run. A listed miss that passes fails the
run, so the list stays true.
"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = re.compile(r"^(PASS|FAIL) (\S+)$")

SUITES = [
    ("logic", ["bash", "tests/logic/run.sh"]),
    ("scripts", [sys.executable, "tests/scripts/run_unit.py"]),
]


def listed_misses():
    misses = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith("test-"):
            misses[fields[0][len("test-"):]] = fields[1] if len(fields) > 1 else ""
    return misses


def run_suite(name, command):
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(proc.stdout)
    sys.stderr.write(proc.stderr)
    cases = [CASE.match(line) for line in proc.stdout.splitlines()]
    cases = [(m.group(1), m.group(2)) for m in cases if m]
    if not cases:
        cases = [("FAIL", f"{name}-ran-no-case")]
    elif proc.returncode != 0 and all(verdict == "PASS" for verdict, _ in cases):
        cases.append(("FAIL", f"{name}-exit-{proc.returncode}"))
    return cases


def main():
    misses = listed_misses()
    passed, failed, missed = 0, [], []
    for name, command in SUITES:
        for verdict, case in run_suite(name, command):
            if verdict == "PASS" and case in misses:
                failed.append(f"{case} passes but is listed as a miss")
            elif verdict == "PASS":
                passed += 1
            elif case in misses:
                missed.append(f"{case}: {misses[case]}")
            else:
                failed.append(case)

    print()
    for line in missed:
        print(f"listed miss  {line}")
    for line in failed:
        print(f"failed       {line}")
    print(f"listed misses: {len(missed)} (failing cases kept in signoff/pending)")
    print(f"tests: {passed} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
