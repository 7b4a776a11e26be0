#!/usr/bin/env python3
# ============================================================================
# mismatch_loop.py   Loop rows on each mismatch seed's TDC phases
# ============================================================================

import argparse
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "tumvane_model"
FIGURES = ("bandwidth_low_mhz", "bandwidth_high_mhz", "peaking_high_db", "jitter_ps", "jitter_tdc_ps",
           "jitter_total_ps", "idle_tone_db")


class StudyError(Exception):
    pass


def bench_module():
    sys.dont_write_bytecode = True
    spec = importlib.util.spec_from_file_location("tumvane_bench", ROOT / "scripts" / "tumvane_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def with_phases(fit_text, positions):
    """The fit file with its TDC phase line replaced; exactly one such line must exist."""
    line = "tdc_phase_ui    " + " ".join(f"{p:.5f}" for p in positions)
    text, count = re.subn(r"^tdc_phase_ui\b.*$", line, fit_text, flags=re.M)
    if count != 1:
        raise StudyError(f"the fit file has {count} tdc_phase_ui lines, not one")
    return text


def model_rows(fit, log):
    if not MODEL.is_file():
        raise StudyError(f"the loop model is not built ({MODEL}); run make build")
    done = subprocess.run([str(MODEL), "rows", "--fit", str(fit)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=900)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"tumvane_model rows exited with {done.returncode}, see {log}")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", done.stdout, re.M)
        if len(found) != 1:
            raise StudyError(f"{log}: no single value of {name}")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise StudyError(f"{log}: {name} = {found[0]}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop rows on each mismatch seed's TDC phases")
    parser.add_argument("run", help="the mismatch bench's corner folder (spec/mismatch/tt of a signoff sim)")
    parser.add_argument("--fit", required=True, help="fit file of the model bench at the same corner")
    parser.add_argument("--work", required=True, help="folder for the fit copies and the model logs")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)
    bench = bench_module()
    try:
        run, work = Path(args.run), Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        fit_text = Path(args.fit).read_text()
        seeds = sorted(int(p.name[4:]) for p in run.glob("seed*") if p.name[4:].isdigit())
        if not seeds:
            raise StudyError(f"no seed folders in {run}")

        class Supply:
            vdd = args.vdd

        # the model writes its spectrum beside the fit, so every fit is a copy in the work folder
        nominal = work / "fit_nominal.txt"
        nominal.write_text(fit_text)
        rows = [(0, None, model_rows(nominal, work / "rows_nominal.log"))]
        for seed in seeds:
            wave = run / f"seed{seed}" / "model" / "tdc_phase_wave.txt"
            if not wave.is_file():
                raise StudyError(f"missing {wave}")
            times, waves = bench.read_wave(wave, bench.PHASES + 1)
            positions, period, _, _ = bench.tdc_phase_positions(Supply, times, waves)
            steps = [((positions[(k + 1) % 16] - positions[k]) % 1.0) for k in range(16)]
            spread = 100 * (max(steps) - min(steps)) / (sum(steps) / 16)
            fit = work / f"fit_seed{seed}.txt"
            fit.write_text(with_phases(fit_text, positions))
            rows.append((seed, spread, model_rows(fit, work / f"rows_seed{seed}.log")))
    except (StudyError, bench.BenchError, OSError, ValueError) as failure:
        print(f"mismatch_loop failed: {failure}", file=sys.stderr)
        return 1

    print("seed  spread_pct " + " ".join(f"{name:>18}" for name in FIGURES))
    for seed, spread, values in rows:
        label = "none" if spread is None else f"{spread:.2f}"
        print(f"{seed if seed else 'nom':>4}  {label:>10} " + " ".join(f"{values[n]:18.3f}" for n in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
