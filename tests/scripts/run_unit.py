#!/usr/bin/env python3
# ============================================================================
# run_unit.py   Unit tests of the measurement scripts
# ============================================================================

import pathlib
import sys
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "scripts"))


class CaseLines(unittest.TextTestResult):
    def addSuccess(self, test):
        super().addSuccess(test)
        print(f"PASS {test.id().split('.', 1)[-1]}", flush=True)

    def addFailure(self, test, err):
        super().addFailure(test, err)
        print(f"FAIL {test.id().split('.', 1)[-1]}", flush=True)

    def addError(self, test, err):
        super().addError(test, err)
        print(f"FAIL {test.id().split('.', 1)[-1]}", flush=True)


def main():
    suite = unittest.defaultTestLoader.discover(str(HERE), pattern="test_*.py")
    runner = unittest.TextTestRunner(resultclass=CaseLines, stream=sys.stderr, verbosity=0)
    result = runner.run(suite)
    if result.testsRun == 0:
        print("FAIL scripts-no-tests")
        return 1
    return 0 if result.wasSuccessful() else 1


if __name__ == "__main__":
    sys.exit(main())
