# ============================================================================
# test_area.py   Known answers for the device area estimate
# ============================================================================

import pathlib
import tempfile
import unittest

import area_estimate
from area_estimate import AreaError

PITCH_UM2 = 0.054 * 0.135

NETLIST = """\
.subckt stage a y vdd vss fins=3
Nn   y  a  vss  vss  nmos_lvt  l=20n  nfin={fins}   $ a comment with = in it
Np   y  a  vdd  vdd  pmos_lvt  l=40n  nfin=6
Cw   y  vss  {cwire*cscale}
.ends stage

.subckt block a y vdd vss
X1   a  m  vdd  vss  stage  fins=4
X2   m  y  vdd  vss  stage
Xinv vss vdd y yb INVx1_ASAP7_75t_R
Cf   m  vdd  {49f*cscale}
Rb   m  vss  {10k*rscale}
.ends block
"""


def tally(text, cell="block", density=24.5):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "block.sp"
        path.write_text(text)
        bodies = area_estimate.subckt_bodies([path])
        defaults = area_estimate.subckt_defaults([path])
    return area_estimate.block_tally(bodies, defaults, cell, {"invx1_asap7_75t_r": 0.04374}, density)


class Area(unittest.TestCase):
    def test_fingers_length_and_break(self):
        self.assertAlmostEqual(area_estimate.finfet_um2(3, 20e-9), 2 * PITCH_UM2)
        self.assertAlmostEqual(area_estimate.finfet_um2(6, 40e-9), 5 * PITCH_UM2)
        self.assertAlmostEqual(area_estimate.finfet_um2(7, 200e-9), 31 * PITCH_UM2)

    def test_block_with_parameters_cells_and_passives(self):
        result = tally(NETLIST)
        self.assertEqual((result.finfets, result.fins, result.cells), (4, 4 + 6 + 3 + 6, 1))
        # stage with 4 fins: 2 fingers + break, then 2 fingers x 2 gates + break; with 3 fins: 1 + 1 and 5
        self.assertAlmostEqual(result.device_um2, (3 + 5 + 2 + 5) * PITCH_UM2)
        self.assertAlmostEqual(result.cell_um2, 0.04374)
        self.assertAlmostEqual(result.capacitor_um2, 2.0)
        self.assertEqual(result.resistors, ["Rb 10k"])

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(AreaError):
            tally(NETLIST, cell="nothing")
        with self.assertRaises(AreaError):
            tally(NETLIST.replace("nfin=6", "nfin=six"))
        with self.assertRaises(AreaError):
            tally(NETLIST.replace("l=40n  nfin=6", "nfin=6"))

    def test_capacitor_density_from_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "gmid.csv"
            path.write_text("# made-up table\npmos_lvt,20,0.35,0.700,1,1,1,1,60,1\n")
            self.assertAlmostEqual(area_estimate.capacitor_density(path), 60e-3 / (PITCH_UM2 / 3))
            path.write_text("# made-up table\nnmos_lvt,20,0.35,0.700,1,1,1,1,60,1\n")
            with self.assertRaises(AreaError):
                area_estimate.capacitor_density(path)


if __name__ == "__main__":
    unittest.main()
