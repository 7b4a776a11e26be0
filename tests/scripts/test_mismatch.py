# ============================================================================
# test_mismatch.py   Known answers for the mismatch draw, netlist and worst
# ============================================================================

import json
import math
import pathlib
import re
import tempfile
import unittest

import dco_sweep
import tumvane_bench
from tumvane_bench import BenchError

# the sign-off netlist repeats a kit cell in every block that uses it
INVERTER = """\
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 N_M0_d N_M0_g VDD VDD pmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.162
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
x_PM_INVx1_ASAP7_75t_R%Y vss Y N_M0_d PM_INVx1_ASAP7_75t_R%Y
.ends INVx1_ASAP7_75t_R
"""

CELLS = "* cells of a made-up bench\n" + INVERTER + """
.subckt PM_INVx1_ASAP7_75t_R%A vss 10 16
r1 10 16 2.5
c1 16 vss 0.0093f
.ends PM_INVx1_ASAP7_75t_R%A

.subckt PM_INVx1_ASAP7_75t_R%Y vss 17 13
r1 17 13 8.1
.ends PM_INVx1_ASAP7_75t_R%Y

.subckt leaf a b vdd vss fins=2
Nn    b    a    vss  vss  nmos_lvt  l=20n  nfin={fins}    $ sized by the parent
Np    b    a    vdd  vdd  pmos_lvt  l=40n
+ nfin=1
Cw1   b    vss  {cwire*cscale}
.ends leaf

.subckt top in out vdd vss
Xinv  vss  vdd  in   mid  INVx1_ASAP7_75t_R
X1    mid  m2   vdd  vss  leaf  fins=4
X2    m2   out  vdd  vss  leaf
Nbig  out  out  vss  vss  nmos_lvt  l=100n  nfin=64
Rl    out  vss  {1k*rscale}
.ends top

""" + INVERTER

LOAD = f"""\
.subckt {dco_sweep.PHASE_LOAD} p vdd vss
X1    p    q    vdd  vss  leaf
Nl    vss  q    vss  vss  nmos_lvt  l=20n  nfin=2     $ gate load
.ends {dco_sweep.PHASE_LOAD}
"""

TOP_PATHS = {"top.xinv.nm0": (3, 20e-9), "top.xinv.nm1": (3, 20e-9), "top.x1.nn": (4, 20e-9),
             "top.x1.np": (1, 40e-9), "top.x2.nn": (2, 20e-9), "top.x2.np": (1, 40e-9), "top.nbig": (64, 100e-9)}
LOAD_PATHS = {f"{name}.{device}": size for name in dco_sweep.phase_loads()
              for device, size in (("x1.nn", (2, 20e-9)), ("x1.np", (1, 40e-9)), ("nl", (2, 20e-9)))}


def flat_devices(text, top, nets, prefix):
    """Every device below one instance: path, nodes as top-level nets, and its words past the
    nodes with any delvtrand left out."""
    cells, _ = tumvane_bench.spice_cells(text, "flat")
    head, body = cells[top.lower()]
    ports = [w.lower() for w in head[2:] if "=" not in w]
    local = dict(zip(ports, nets))
    found = []
    for words, _ in body:
        kind = words[0][0].lower()
        name = f"{prefix}.{words[0].lower()}"
        if kind == "x":
            plain = [w for w in words[1:] if "=" not in w]
            inner = [local.get(w.lower(), f"{prefix}.{w.lower()}") for w in plain[:-1]]
            found += flat_devices(text, plain[-1], inner, name)
        elif kind in "ncr":
            count = 4 if kind == "n" else 2
            nodes = [local.get(w.lower(), f"{prefix}.{w.lower()}") for w in words[1:1 + count]]
            rest = [w for w in words[1 + count:] if not w.lower().startswith("delvtrand=")]
            found.append((name, tuple(nodes), tuple(rest)))
    return found


class Work:
    """A folder with the made-up cells and phase load."""

    def __init__(self, cells=CELLS, load=LOAD):
        self.folder = tempfile.TemporaryDirectory()
        root = pathlib.Path(self.folder.name)
        self.cells, self.load, self.out = root / "cells.spice", root / "tdc.sp", root / "cells_mismatch.spice"
        self.cells.write_text(cells)
        self.load.write_text(load)

    def make(self, seed=1):
        return tumvane_bench.mismatch_netlist(self.cells, self.load, seed, self.out)

    def close(self):
        self.folder.cleanup()


class Draw(unittest.TestCase):
    def test_sigma_scales_with_fins_and_length(self):
        self.assertAlmostEqual(tumvane_bench.threshold_sigma(1, 20e-9), 10e-3, delta=1e-12)
        self.assertAlmostEqual(tumvane_bench.threshold_sigma(4, 20e-9), 5e-3, delta=1e-12)
        self.assertAlmostEqual(tumvane_bench.threshold_sigma(1, 80e-9), 5e-3, delta=1e-12)
        self.assertAlmostEqual(tumvane_bench.threshold_sigma(2, 40e-9), 5e-3, delta=1e-12)
        self.assertAlmostEqual(tumvane_bench.threshold_sigma(64, 100e-9), 10e-3 / math.sqrt(320), delta=1e-12)

    def test_draw_is_set_by_seed_and_path(self):
        offset = tumvane_bench.threshold_offset
        self.assertEqual(offset(1, "dco.xinv_en.nm0", 1e-2), offset(1, "dco.xinv_en.nm0", 1e-2))
        self.assertEqual(offset(1, "dco.xinv_en.nm0", 1e-2), offset(1, "DCO.Xinv_en.NM0", 1e-2))
        self.assertNotEqual(offset(1, "dco.xinv_en.nm0", 1e-2), offset(2, "dco.xinv_en.nm0", 1e-2))
        self.assertNotEqual(offset(1, "dco.xinv_en.nm0", 1e-2), offset(1, "dco.xinv_en.nm1", 1e-2))
        self.assertAlmostEqual(offset(3, "tdc.xt5.np1", 4e-3), 0.4 * offset(3, "tdc.xt5.np1", 1e-2), delta=1e-15)

    def test_draws_have_the_stated_sigma(self):
        values = [tumvane_bench.threshold_offset(7, f"tdc.xt{k}.nn1", 5e-3) for k in range(4000)]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        self.assertLess(abs(mean), 0.3e-3)
        self.assertGreater(sigma, 4.7e-3)
        self.assertLess(sigma, 5.3e-3)
        self.assertEqual(len(set(values)), len(values))

    def test_same_path_same_offset_in_two_netlists(self):
        one, two = Work(), Work(CELLS + ".subckt other a vss\nNo a a vss vss nmos_lvt l=20n nfin=1\n.ends other\n")
        try:
            first = {d[0]: d[4] for d in one.make(seed=5)}
            second = {d[0]: d[4] for d in two.make(seed=5)}
            self.assertIn("other.no", second)
            for path in TOP_PATHS:
                self.assertEqual(first[path], second[path])
            third = {d[0]: d[4] for d in one.make(seed=6)}
            self.assertTrue(all(first[p] != third[p] for p in first))
        finally:
            one.close()
            two.close()

    def test_garbled_numbers_fail(self):
        self.assertAlmostEqual(tumvane_bench.spice_value("2e-08"), 20e-9, delta=1e-20)
        self.assertAlmostEqual(tumvane_bench.spice_value("100n"), 100e-9, delta=1e-20)
        self.assertAlmostEqual(tumvane_bench.spice_value("1.5meg"), 1.5e6, delta=1e-6)
        for text in ("abc", "20nm x", "", "1e"):
            with self.assertRaises(BenchError):
                tumvane_bench.spice_value(text)
        for nfin, length in ((0, 20e-9), (1.5, 20e-9), (2, 0.0)):
            with self.assertRaises(BenchError):
                tumvane_bench.threshold_sigma(nfin, length)


class UniqueNetlist(unittest.TestCase):
    def setUp(self):
        self.work = Work()
        self.draws = self.work.make()
        self.text = self.work.out.read_text()

    def tearDown(self):
        self.work.close()

    def test_every_finfet_drawn_once_with_its_sigma(self):
        expected = dict(TOP_PATHS, **LOAD_PATHS)
        self.assertEqual(sorted(d[0] for d in self.draws), sorted(expected))
        for path, fins, length, sigma, offset in self.draws:
            self.assertEqual(fins, expected[path][0], path)
            self.assertAlmostEqual(length, expected[path][1], delta=1e-15)
            self.assertAlmostEqual(sigma, tumvane_bench.threshold_sigma(*expected[path]), delta=1e-15)
            self.assertEqual(offset, tumvane_bench.threshold_offset(1, path, sigma))
        finfet_lines = [line for line in tumvane_bench.joined_lines(self.text) if re.match(r"[nN]", line)]
        self.assertEqual(len(finfet_lines), len(expected))
        self.assertTrue(all(len(re.findall(r"\bdelvtrand=", line)) == 1 for line in finfet_lines))

    def test_offsets_written_are_the_draws(self):
        written = sorted(float(value) for value in re.findall(r"\bdelvtrand=(\S+)", self.text))
        self.assertEqual(written, sorted(float(f"{d[4]:.6e}") for d in self.draws))

    def test_nets_and_parameters_kept(self):
        original = CELLS + LOAD
        nets = ["in", "out", "vdd", "vss"]
        self.assertEqual(flat_devices(self.text, "top", nets, "top"), flat_devices(original, "top", nets, "top"))
        for i, name in enumerate(dco_sweep.phase_loads()):
            ports = [f"p{i}", "vdd", "vss"]
            self.assertEqual(flat_devices(self.text, name, ports, name),
                             flat_devices(original, dco_sweep.PHASE_LOAD, ports, name))
        self.assertIn("nfin={fins}", self.text)
        self.assertEqual(len(re.findall(r"^X1 mid m2 vdd vss \S+ fins=4$", self.text, re.M)), 1)
        self.assertIn("$x=0.071 $y=0.027", self.text)

    def test_kit_cells_and_shared_parts(self):
        self.assertTrue(self.text.startswith("* Generated by tumvane_bench.py"))
        self.assertEqual(self.text.count(".subckt PM_INVx1_ASAP7_75t_R%A "), 1)
        self.assertEqual(len(re.findall(r"^\.subckt INVx1_ASAP7_75t_R\S* ", self.text, re.M)), 1)
        self.assertEqual(len(re.findall(r"^\.subckt leaf\S* ", self.text, re.M)), 2 + 8)
        self.assertIn(".subckt top in out vdd vss", self.text)
        self.assertNotIn(f".subckt {dco_sweep.PHASE_LOAD} ", self.text)
        bodies = tumvane_bench.subckt_bodies([self.work.out])
        self.assertEqual(tumvane_bench.finfet_count(bodies, "top"), len(TOP_PATHS))
        lines = dco_sweep.phase_load_lines(self.work.out, source=self.work.load)
        self.assertEqual([line.split()[-1] for line in lines], dco_sweep.phase_loads())


class GarbledNetlist(unittest.TestCase):
    def fails(self, cells=CELLS, load=LOAD):
        work = Work(cells, load)
        try:
            with self.assertRaises(BenchError):
                work.make()
        finally:
            work.close()

    def test_missing_file_fails(self):
        work = Work()
        try:
            with self.assertRaises(BenchError):
                tumvane_bench.mismatch_netlist(work.cells.with_name("none.spice"), work.load, 1, work.out)
            with self.assertRaises(BenchError):
                tumvane_bench.mismatch_netlist(work.cells, work.load.with_name("none.sp"), 1, work.out)
        finally:
            work.close()

    def test_garbled_device_fails(self):
        self.fails(CELLS.replace("l=100n  nfin=64", "l=100n  nfin=abc"))
        self.fails(CELLS.replace("l=100n  nfin=64", "l=100n"))
        self.fails(CELLS.replace("l=100n  nfin=64", "nfin=64"))
        self.fails(CELLS.replace("l=100n  nfin=64", "l=100n  nfin=64 delvtrand=0.01"))
        self.fails(CELLS.replace("l=100n  nfin=64", "l=100n  nfin=64 m=2"))
        self.fails(CELLS.replace("nmos_lvt  l=100n", "resistor_model  l=100n"))
        self.fails(CELLS.replace("nfin={fins}", "nfin={width}"))
        self.fails(CELLS.replace("leaf  fins=4", "leaf  fins="))

    def test_garbled_hierarchy_fails(self):
        self.fails(CELLS.replace("X2    m2   out  vdd  vss  leaf", "X2    m2   out  vdd  vss  leaf2"))
        self.fails(CELLS + ".subckt leaf a b vdd vss fins=2\nNn b a vss vss nmos_lvt l=20n nfin=3\n.ends leaf\n")
        self.fails(CELLS.replace(".ends leaf", ""))
        self.fails(load=LOAD.replace(dco_sweep.PHASE_LOAD, "tdc_other_load"))


def seed(number, overlap, low, high, spread, ratio_low, ratio_high, failure=None):
    return dict(seed=number, failure=failure, band_overlap_pct=overlap, overlap_pair=[3, 7],
                kdco_error_low_pct=low, gain_low=21, kdco_error_high_pct=high, gain_high=16,
                tdc_spacing_spread_pct=spread, narrow_per_mid_min=ratio_low, narrow_per_mid_max=ratio_high,
                cpu_s=600.0)


class WorstOverSeeds(unittest.TestCase):
    def test_worst_in_either_order(self):
        first = seed(1, 28.5, 3.0, 9.0, 11.0, 9.7, 10.1)
        second = seed(2, 31.0, 12.0, 2.0, 10.0, 9.9, 10.4)
        for results in ([first, second], [second, first]):
            worst = tumvane_bench.worst_over_seeds(results)
            self.assertEqual(worst["band_overlap_pct"], 28.5)
            self.assertEqual(worst["kdco_error_pct"], 12.0)
            self.assertEqual(worst["kdco_error_low_pct"], 12.0)
            self.assertEqual(worst["kdco_error_high_pct"], 9.0)
            self.assertEqual(worst["tdc_spacing_spread_pct"], 11.0)
            self.assertEqual(worst["narrow_per_mid_min"], 9.7)
            self.assertEqual(worst["narrow_per_mid_max"], 10.4)

    def test_failed_missing_or_nan_seed_fails(self):
        good = seed(1, 28.5, 3.0, 9.0, 11.0, 9.7, 10.1)
        for bad in (seed(2, 31.0, None, 2.0, 10.0, 9.9, 10.4, failure="no K_DCO at the low end"),
                    seed(2, float("nan"), 1.0, 2.0, 10.0, 9.9, 10.4),
                    {k: v for k, v in seed(2, 31.0, 1.0, 2.0, 10.0, 9.9, 10.4).items() if k != "kdco_error_high_pct"}):
            with self.assertRaises(BenchError):
                tumvane_bench.worst_over_seeds([good, bad])
        with self.assertRaises(BenchError):
            tumvane_bench.worst_over_seeds([])

    def test_tdc_spread_only_where_the_phases_ran(self):
        skipped = [dict(seed(k, 30.0 - k, 3.0, 9.0, None, 9.7, 10.1), tdc_phases="skip") for k in (1, 2)]
        worst = tumvane_bench.worst_over_seeds(skipped)
        self.assertIsNone(worst["tdc_spacing_spread_pct"])
        self.assertEqual(worst["band_overlap_pct"], 28.0)
        ran = dict(seed(2, 31.0, 1.0, 2.0, None, 9.9, 10.4), tdc_phases="run")
        for bad in (ran, dict(seed(2, 31.0, 1.0, 2.0, 10.0, 9.9, 10.4), tdc_phases="skip"),
                    dict(seed(2, 31.0, 1.0, 2.0, None, 9.9, 10.4), tdc_phases="maybe")):
            with self.assertRaises(BenchError):
                tumvane_bench.worst_over_seeds([skipped[0], bad])
        with self.assertRaises(BenchError):
            tumvane_bench.worst_over_seeds([skipped[0], seed(2, 31.0, 1.0, 2.0, 10.0, 9.9, 10.4)])


class SeedRecords(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_result_files(self):
        path = self.root / "result.json"
        with self.assertRaises(BenchError):
            tumvane_bench.seed_result(path, 1)
        path.write_text("{\"seed\": 1, ")
        with self.assertRaises(BenchError):
            tumvane_bench.seed_result(path, 1)
        path.write_text(json.dumps(seed(1, 28.5, 3.0, 9.0, 11.0, 9.7, 10.1)))
        self.assertEqual(tumvane_bench.seed_result(path, 1)["band_overlap_pct"], 28.5)
        with self.assertRaises(BenchError):
            tumvane_bench.seed_result(path, 2)
        path.write_text(json.dumps(seed(1, float("nan"), 3.0, 9.0, 11.0, 9.7, 10.1)))
        with self.assertRaises(BenchError):
            tumvane_bench.seed_result(path, 1)
        path.write_text(json.dumps(seed(1, 28.5, None, 9.0, 11.0, 9.7, 10.1, failure="no K_DCO at the low end")))
        self.assertEqual(tumvane_bench.seed_result(path, 1)["failure"], "no K_DCO at the low end")

    def test_table_keeps_failed_seeds(self):
        record = dict(corner="tt", date="2026-12-22", sigma_mv=10, run_dir="x",
                      seeds=[seed(1, 28.5, 3.0, 9.0, 11.0, 9.7, 10.1),
                             seed(2, 17.25, None, 2.0, 10.0, 9.9, 10.4, failure="no K_DCO at the low end")])
        path = self.root / "seeds.json"
        path.write_text(json.dumps(record))
        table = tumvane_bench.mismatch_table(path)
        self.assertTrue(table.startswith(".. Generated by scripts/tumvane_bench.py"))
        rows = [line.split() for line in table.splitlines() if line.strip()[:1].isdigit()]
        self.assertEqual(rows[0], ["1", "28.50", "w3", "m7/8", "3.00", "21", "9.00", "16", "11.00", "9.70", "to",
                                   "10.10", "ran"])
        self.assertEqual(rows[1][:2], ["2", "17.25"])
        self.assertEqual(rows[1][-1], "failed")
        self.assertIn("Seed 2 failed: no K_DCO at the low end.", table)
        self.assertNotIn("worst", table)
        record["seeds"][1]["band_overlap_pct"] = "17.25 %"
        path.write_text(json.dumps(record))
        with self.assertRaises(BenchError):
            tumvane_bench.mismatch_table(path)
        path.write_text(json.dumps(dict(record, seeds=[])))
        with self.assertRaises(BenchError):
            tumvane_bench.mismatch_table(path)


def band(wide, mid, low_ghz, high_ghz):
    return dict(wide=wide, mid=mid, f_low=low_ghz * 1e9, f_high=high_ghz * 1e9)


class StepRatio(unittest.TestCase):
    def test_mid_step_in_narrow_steps_in_either_order(self):
        # narrow steps of 10 MHz and a mid step of 100 MHz; then mid steps of 120 and 125 MHz at
        # narrow 0 and 15 over bands of 150 and 155 MHz; wide 2 lies below the range
        bands = [band(3, 6, 3.40, 3.55), band(3, 7, 3.50, 3.65), band(3, 8, 3.62, 3.775), band(2, 5, 2.5, 2.6),
                 band(2, 6, 2.6, 2.7)]
        for order in (bands, bands[::-1]):
            ratios = dco_sweep.step_ratios(order)
            self.assertEqual(sorted(ratios), [(3, 6), (3, 7)])
            self.assertAlmostEqual(ratios[(3, 6)], 10.0, delta=1e-9)
            self.assertAlmostEqual(ratios[(3, 7)], 0.1225 / (0.305 / 30), delta=1e-9)
            figures = dco_sweep.range_figures(order)
            self.assertEqual(figures["band_overlap_pair"], (3, 7))
            self.assertAlmostEqual(figures["band_overlap_pct"], 20.0, delta=1e-9)

    def test_falling_or_missing_bands_fail(self):
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.step_ratios([band(3, 6, 3.40, 3.55), band(3, 7, 3.65, 3.50)])
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.step_ratios([band(3, 6, 3.40, 3.55), band(3, 8, 3.50, 3.65)])
        with self.assertRaises(dco_sweep.SweepError):
            dco_sweep.step_ratios([dict(wide=3, mid=6, f_low=3.4e9), band(3, 7, 3.50, 3.65)])


if __name__ == "__main__":
    unittest.main()
