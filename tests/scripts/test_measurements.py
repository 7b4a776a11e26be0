# ============================================================================
# test_measurements.py   Known answers for the range, lock and step figures
# ============================================================================

import pathlib
import tempfile
import unittest

import dco_sweep
import tumvane_bench


def band(wide, mid, low_ghz, high_ghz):
    return dict(wide=wide, mid=mid, f_low=low_ghz * 1e9, f_high=high_ghz * 1e9)


def rows(errors, closed_from):
    return [dict(cycle=k, error=e, closed=int(k >= closed_from)) for k, e in enumerate(errors)]


class RangeFigures(unittest.TestCase):
    def test_overlap_gap_and_reach(self):
        bands = [band(1, 0, 2.90, 3.20), band(1, 1, 3.10, 3.40), band(1, 2, 3.35, 3.65),
                 band(1, 3, 3.80, 4.10)]
        figures = dco_sweep.range_figures(bands)
        self.assertAlmostEqual(figures["range_low_ghz"], 2.90)
        self.assertAlmostEqual(figures["range_high_ghz"], 4.10)
        self.assertAlmostEqual(figures["range_gap_mhz"], 150.0)
        # least of 33.3 %, 16.7 % and -50 %
        self.assertAlmostEqual(figures["band_overlap_pct"], -50.0)

    def test_least_overlap_in_either_order(self):
        wide = [band(2, 0, 2.95, 3.55), band(2, 1, 3.35, 3.95), band(2, 2, 3.60, 4.20)]
        for bands in (wide, list(reversed(wide))):
            figures = dco_sweep.range_figures(bands)
            self.assertAlmostEqual(figures["band_overlap_pct"], 100 * 0.20 / 0.60)
            self.assertAlmostEqual(figures["range_gap_mhz"], 0.0)

    def test_gap_at_the_top(self):
        figures = dco_sweep.range_figures([band(0, 0, 2.9, 3.5), band(0, 1, 3.4, 3.9)])
        self.assertAlmostEqual(figures["range_gap_mhz"], 100.0)

    def test_missing_or_garbled_band_fails(self):
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.range_figures([])
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.range_figures([dict(wide=0, mid=0, f_low=3.1e9)])
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.range_figures([band(0, 0, float("nan"), 3.5)])

    def test_gap_follows_the_wide_that_the_search_picks(self):
        # wide 3 reaches 3.45 GHz, but 3.5 to 3.6 GHz is sent to wide 2, which stops at 3.5
        picked = [band(2, 4, 3.00, 3.30), band(2, 5, 3.20, 3.50), band(3, 4, 3.45, 3.75),
                  band(3, 5, 3.68, 4.05)]
        for order in (picked, list(reversed(picked))):
            bands = dco_sweep.Bands(order)
            bands.targets = {2: (3.0e9, 3.6e9), 3: (3.6e9, 4.0e9)}
            bands.probes = [dict(codes=[0, 0, 0], f_hz=1.70e9), dict(codes=[7, 15, 15], f_hz=6.1e9)]
            figures = dco_sweep.range_figures(bands)
            self.assertAlmostEqual(figures["range_gap_mhz"], 100.0)
            # least of 33.3 % (wide 2) and 23.3 % (wide 3)
            self.assertAlmostEqual(figures["band_overlap_pct"], 70 / 3)
            self.assertAlmostEqual(figures["range_low_ghz"], 1.70)
            self.assertAlmostEqual(figures["range_high_ghz"], 6.10)
        self.assertAlmostEqual(dco_sweep.range_figures(picked)["range_gap_mhz"], 0.0)

    def test_targets_that_leave_a_hole_fail(self):
        bands = dco_sweep.Bands([band(2, 4, 3.00, 3.30), band(2, 5, 3.20, 3.50)])
        bands.targets = {2: (3.0e9, 3.4e9), 3: (3.5e9, 4.0e9)}
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.range_figures(bands)
        bands.targets = {2: (3.0e9, float("nan"))}
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.range_figures(bands)


class LockFigures(unittest.TestCase):
    def test_start_and_peak_error(self):
        errors = [0, 0, 20, 16, 12, 8] + [2] * 12 + [2, -2, 4, 0, 0, -2, 2, 0, 0, -6]
        first, start, lock = tumvane_bench.error_figures(rows(errors, 2))
        self.assertEqual(first, 2)
        self.assertAlmostEqual(start, 20 / 16)
        self.assertAlmostEqual(lock, 6 / 16)

    def test_sign_does_not_matter(self):
        errors = [0, -24] + [-4] * 20 + [4] * 10
        _, start, lock = tumvane_bench.error_figures(rows(errors, 1))
        self.assertAlmostEqual(start, 1.5)
        self.assertAlmostEqual(lock, 0.25)

    def test_open_loop_or_reopened_fails(self):
        with self.assertRaises(tumvane_bench.BenchError):
            tumvane_bench.error_figures(rows([0] * 30, 99))
        broken = rows([0] * 30, 2)
        broken[20]["closed"] = 0
        with self.assertRaises(tumvane_bench.BenchError):
            tumvane_bench.error_figures(broken)

    def test_too_few_closed_cycles_fails(self):
        with self.assertRaises(tumvane_bench.BenchError):
            tumvane_bench.error_figures(rows([0] * 12, 2))

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "loop_log.txt"
            log.write_text("# header\n0 1000 5 3 43 43 0 32 0 1 1\n1 5000 21 x 171 171 0 32 0 1 1\n")
            with self.assertRaises(tumvane_bench.BenchError):
                tumvane_bench.read_log(log)
            log.write_text("# header\n0 1000 5 3 43 43 0 32 0 1\n")
            with self.assertRaises(tumvane_bench.BenchError):
                tumvane_bench.read_log(log)
            with self.assertRaises(tumvane_bench.BenchError):
                tumvane_bench.read_log(pathlib.Path(folder) / "missing.txt")


class StepFigures(unittest.TestCase):
    def test_correction_and_slips(self):
        errors = [0, 0, 16, 14, 12, 10, 8, 6, 6, 4, 4, 2]
        found = tumvane_bench.step_figures(rows(errors, 2))
        self.assertEqual(found["count_slips"], 0)
        self.assertAlmostEqual(found["step_ui"], 1.0)
        self.assertAlmostEqual(found["step_end_ui"], 2 / 16)
        self.assertAlmostEqual(found["step_correction_ui"], 14 / 16)

    def test_negative_step_takes_back_the_same(self):
        errors = [0, -16, -14, -12, -10, -8, -6, -6, -4, -4, -2]
        found = tumvane_bench.step_figures(rows(errors, 1))
        self.assertAlmostEqual(found["step_correction_ui"], 14 / 16)

    def test_wrong_sign_reads_negative(self):
        errors = [0, 16, 18, 20, 22, 24, 26, 28, 30, 32, 34]
        found = tumvane_bench.step_figures(rows(errors, 1))
        self.assertAlmostEqual(found["step_correction_ui"], -18 / 16)

    def test_a_slipped_count_is_counted(self):
        errors = [0, 16, 14, 12, -4, -6, -4, -2, -2, 0, 0]
        found = tumvane_bench.step_figures(rows(errors, 1))
        self.assertEqual(found["count_slips"], 1)

    def test_no_step_or_too_few_cycles_fails(self):
        with self.assertRaises(tumvane_bench.BenchError):
            tumvane_bench.step_figures(rows([0] * 12, 1))
        with self.assertRaises(tumvane_bench.BenchError):
            tumvane_bench.step_figures(rows([0, 16, 14, 12], 1))


class ContinuousPhase(unittest.TestCase):
    """Phase error from edge times: a ring at exactly N x fref holds the step."""

    def edges(self, period, start, count):
        return [start + k * period for k in range(count)]

    def test_locked_ring_holds_the_step(self):
        t_ref = 4e-9
        reference = self.edges(t_ref, 1e-9, 6)
        ring = self.edges(t_ref / 16, 0.9e-9, 16 * 7)
        errors, start = tumvane_bench.continuous_errors(reference, ring, 1, 1.0, 5)
        for value in errors:
            self.assertAlmostEqual(value, 1.0, places=9)
        self.assertAlmostEqual(start % 1.0, 0.4, places=9)

    def test_fast_ring_takes_the_error_back(self):
        t_ref = 4e-9
        reference = self.edges(t_ref, 1e-9, 6)
        ring = self.edges(t_ref / 16.25, 0.9e-9, 16 * 8)
        errors, _ = tumvane_bench.continuous_errors(reference, ring, 1, 1.0, 5)
        for k, value in enumerate(errors):
            self.assertAlmostEqual(value, 1.0 - 0.25 * k, places=6)

    def test_edges_missing_around_a_reference_edge_fail(self):
        reference = [1e-9, 5e-9]
        with self.assertRaises(tumvane_bench.BenchError):
            tumvane_bench.continuous_errors(reference, [2e-9, 2.25e-9], 0, 1.0, 2)

    def test_cycle_mean_weights_scattered_phases(self):
        # a sine sampled unevenly averages to zero, a constant to itself
        phases = [0.0, 0.1, 0.15, 0.5, 0.9]
        import math
        self.assertAlmostEqual(tumvane_bench.cycle_mean(phases, [2.0] * 5), 2.0)
        value = tumvane_bench.cycle_mean(phases, [math.sin(2 * math.pi * p) for p in phases])
        self.assertLess(abs(value), 0.1)
        self.assertAlmostEqual(tumvane_bench.cycle_mean([0.75, 0.25], [1.0, 3.0]), 2.0)
        self.assertAlmostEqual(tumvane_bench.cycle_mean([0.25, 0.75], [3.0, 1.0]), 2.0)


if __name__ == "__main__":
    unittest.main()
