#!/usr/bin/env python3
# ============================================================================
# run_tests.py   Runs every test suite and lists the misses
# ============================================================================
"""Runs the logic testbenches, the unit tests of the measurement scripts, the sweep
scripts' self-tests and the loop model's tests.

Each suite prints one line per case, `PASS name` or `FAIL name`. A case that
fails and has a row `test-NAME` in signoff/pending is a listed miss: it is
printed as such and does not fail the run. A listed miss that passes fails the
run, so the list stays true. Every case in EXPECTED must report, so a case
that is deleted or stops printing fails the run.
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
    ("selftests", ["bash", "tests/scripts/selftests.sh"]),
    ("model", ["bash", "tests/model/run.sh"]),
]

EXPECTED = {
    "logic": [
        "reset", "phase_detect", "phase_detect_moved", "latency", "filter_mash", "gain_decode",
        "modulus", "tdc_sweep", "cold_start_tt", "cold_start_ss", "cold_start_ff_hot", "ring_dead",
        "ring_2n", "out_of_range", "calibration_fails", "tracking", "registers", "cosim_build",
        "cosim", "cosim_close", "lint", "synth", "lock_detect", "dither", "span_trim",
        "planted_lock_without_count", "planted_lock_quiet_past_ui", "planted_lock_after_65",
        "planted_dtc_code_slipped", "planted_dtc_code_added", "span_trim_measured", "span_estimate",
    ],
    "scripts": [
        "Area.test_block_with_parameters_cells_and_passives",
        "Area.test_capacitor_density_from_table",
        "Area.test_fingers_length_and_break",
        "Area.test_missing_or_garbled_fails",
        "ContinuousPhase.test_cycle_mean_weights_scattered_phases",
        "ContinuousPhase.test_edges_missing_around_a_reference_edge_fail",
        "ContinuousPhase.test_fast_ring_takes_the_error_back",
        "ContinuousPhase.test_locked_ring_holds_the_step",
        "LockFigures.test_garbled_log_fails",
        "LockFigures.test_open_loop_or_reopened_fails",
        "LockFigures.test_sign_does_not_matter",
        "LockFigures.test_start_and_peak_error",
        "LockFigures.test_too_few_closed_cycles_fails",
        "RangeFigures.test_gap_at_the_top",
        "RangeFigures.test_gap_follows_the_wide_that_the_search_picks",
        "RangeFigures.test_least_overlap_in_either_order",
        "RangeFigures.test_missing_or_garbled_band_fails",
        "RangeFigures.test_overlap_gap_and_reach",
        "RangeFigures.test_targets_that_leave_a_hole_fail",
        "StepFigures.test_a_slipped_count_is_counted",
        "StepFigures.test_correction_and_slips",
        "StepFigures.test_negative_step_takes_back_the_same",
        "StepFigures.test_no_step_or_too_few_cycles_fails",
        "StepFigures.test_wrong_sign_reads_negative",
        "Draw.test_draw_is_set_by_seed_and_path",
        "Draw.test_draws_have_the_stated_sigma",
        "Draw.test_garbled_numbers_fail",
        "Draw.test_same_path_same_offset_in_two_netlists",
        "Draw.test_sigma_scales_with_fins_and_length",
        "GarbledNetlist.test_garbled_device_fails",
        "GarbledNetlist.test_garbled_hierarchy_fails",
        "GarbledNetlist.test_missing_file_fails",
        "SeedRecords.test_result_files",
        "SeedRecords.test_table_keeps_failed_seeds",
        "StepRatio.test_falling_or_missing_bands_fail",
        "StepRatio.test_mid_step_in_narrow_steps_in_either_order",
        "UniqueNetlist.test_every_finfet_drawn_once_with_its_sigma",
        "UniqueNetlist.test_kit_cells_and_shared_parts",
        "UniqueNetlist.test_nets_and_parameters_kept",
        "UniqueNetlist.test_offsets_written_are_the_draws",
        "WorstOverSeeds.test_failed_missing_or_nan_seed_fails",
        "WorstOverSeeds.test_tdc_spread_only_where_the_phases_ran",
        "WorstOverSeeds.test_worst_in_either_order",
    ],
    "selftests": ["dco_sweep_selftest", "tdc_sweep_selftest"],
    "model": [
        "build", "count_whole_cycles", "count_resolution", "kdco_known", "kdco_sign", "spread_both_orders",
        "worst_both_orders", "bandwidth_second_order", "bandwidth_high_peaking", "bandwidth_no_crossing",
        "bandwidth_garbled", "tone_amplitude", "spur_known_tone", "spur_harmonic", "spur_worst_both_orders",
        "spur_with_jitter_and_offset", "spur_missing_file", "spur_garbled", "spur_short_record",
        "jitter_white", "jitter_tones", "jitter_short_record", "noise_white_variance",
        "noise_flicker_density", "noise_seeded", "fit_residual_every_point", "fit_exact_law",
        "fit_unknown_key", "fit_garbled_number", "fit_missing_key", "fit_repeated_key", "fit_short_dco_line",
        "fit_code_range", "fit_phase_count", "fit_phase_order", "fit_one_wide_code", "fit_missing_file",
        "option_garbled", "step_positive", "step_negative", "spur_command", "spur_command_missing",
        "calibrate_n12", "calibrate_n16", "rows_made_up", "bandwidth_closed_form",
        "lock_time_worst_both_orders", "count_start_edge", "bandwidth_last_crossing", "peaking_at_the_peak",
        "bandwidth_peak_inside", "bandwidth_peak_at_edge", "planted_counter_start_edge_caught_by_count_start_edge",
        "planted_first_crossing_caught_by_bandwidth_last_crossing",
        "planted_lock_time_best_caught_by_lock_time_worst_both_orders",
        "planted_peak_at_edge_caught_by_bandwidth_peak_at_edge",
        "planted_peaking_beside_peak_caught_by_peaking_at_the_peak", "fit_dtc_short_line", "fit_dtc_order",
        "fit_dtc_span_code", "fit_dtc_repeated", "fit_dtc_span_order", "rows_no_dtc_lines", "rows_one_dtc_line",
        "rows_no_dtc_jitter", "calibrate_without_dtc_lines", "step_spur_with_dither", "idle_tone_dither",
    ],
}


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

    # expected cases that did not report, and cases reported twice
    reported = [case for _, case in cases]
    for case in EXPECTED.get(name, []):
        if case not in reported:
            cases.append(("FAIL", f"{case}-did-not-report"))
    for case in sorted(set(reported)):
        if reported.count(case) > 1:
            cases.append(("FAIL", f"{case}-reported-{reported.count(case)}-times"))
    for case in reported:
        if case not in EXPECTED.get(name, []) and not case.startswith(f"{name}-"):
            print(f"unlisted case {case} ({name} suite)")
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
