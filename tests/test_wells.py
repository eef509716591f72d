import importlib.util
import re
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
specification = importlib.util.spec_from_file_location("wells_bench", ROOT / "benches/wells.py")
wells = importlib.util.module_from_spec(specification)
specification.loader.exec_module(wells)

CASES = ROOT / "tests/cases/wells"
TOP_CASES = ROOT / "tests/cases"
GDS = ROOT / "build/layout/trsw_core.gds"


class DrawnWells(unittest.TestCase):
    # sw_wells must carry the areas and perimeters of the wells as drawn in every pocket
    @classmethod
    def setUpClass(cls):
        if not GDS.is_file():
            raise AssertionError(f"{GDS} is missing: run make all first")
        layout = db.Layout()
        layout.read(str(GDS))
        top = layout.top_cell()
        cls.dnwell = db.Region(top.begin_shapes_rec(layout.layer(64, 18))).merged()
        cls.nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()
        cls.dbu = layout.dbu
        cls.sizes = wells.drawn_wells(ROOT / "spice/sw_wells.spice")

    def test_four_pockets(self):
        self.assertEqual(self.dnwell.count(), 4)

    def test_p_well_of_each_pocket(self):
        for pocket in self.dnwell.each():
            inside = (db.Region(pocket) - self.nwell).merged()
            self.assertEqual(inside.count(), 1)
            self.assertAlmostEqual(inside.area() * self.dbu ** 2, self.sizes["area_pw"], delta=0.01)
            self.assertAlmostEqual(inside.perimeter() * self.dbu, self.sizes["perim_pw"], delta=0.01)

    def test_n_pocket_of_each_pocket(self):
        for pocket in self.dnwell.each():
            ring = [polygon for polygon in self.nwell.each() if polygon.bbox().contains(pocket.bbox().center())]
            self.assertEqual(len(ring), 1)
            hull = db.Polygon(list(ring[0].each_point_hull()))
            self.assertAlmostEqual(hull.area() * self.dbu ** 2, self.sizes["area_dnw"], delta=0.01)
            self.assertAlmostEqual(hull.perimeter() * self.dbu, self.sizes["perim_dnw"], delta=0.01)


class LinearCaps(unittest.TestCase):
    def test_summed_per_junction_in_either_order(self):
        found = wells.linear_caps(CASES / "core.spice")
        self.assertAlmostEqual(found["pw", 1], 20e-15, delta=1e-20)
        self.assertAlmostEqual(found["dnw", 1], 32e-15, delta=1e-20)
        self.assertAlmostEqual(found["pw", 4], 20e-15, delta=1e-20)

    def test_missing_pocket_fails(self):
        with self.assertRaises(wells.PostError):
            wells.linear_caps(CASES / "core_missing_pocket.spice")

    def test_garbled_value_fails(self):
        with self.assertRaises(wells.PostError):
            wells.linear_caps(CASES / "core_garbled.spice")

    def test_missing_file_fails(self):
        with self.assertRaises(wells.PostError):
            wells.linear_caps(CASES / "nokit.spice")


class OwnSeriesResistance(unittest.TestCase):
    # the path resistors count on the kit's default nrd and nrs of every extracted finger
    def test_fingers_without_their_own_pass(self):
        wells.own_series_resistance(TOP_CASES / "wells_no_nrd.spice")

    def test_finger_with_its_own_fails(self):
        with self.assertRaisesRegex(wells.PostError, "X2 .*nrd or nrs"):
            wells.own_series_resistance(TOP_CASES / "wells_nrd.spice")

    def test_core_without_transistors_fails(self):
        with self.assertRaises(wells.PostError):
            wells.own_series_resistance(CASES / "core.spice")

    def test_missing_netlist_fails(self):
        with self.assertRaises(wells.PostError):
            wells.own_series_resistance(TOP_CASES / "nokit.spice")


class IdealDeck(unittest.TestCase):
    # ideal capacitors in place of every diode: the deck must return their values
    def test_known_capacitors(self):
        sizes = {"area_pw": 100, "perim_pw": 40, "area_dnw": 200, "perim_dnw": 60}
        with tempfile.TemporaryDirectory() as folder:
            found = wells.simulate(folder, TOP_CASES / "wells_ideal_header.spice", TOP_CASES / "wells_ideal.spice", sizes)
        # 100 um2 x 0.1 fF + 40 um x 0.01 fF, and 200 um2 x 0.05 fF + 60 um x 0.02 fF
        expected = {"pw_rest": 20e-15, "both_rest": 50e-15, "pw_full": 10.4e-15, "dnw_full": 11.2e-15}
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=0.005 * value, msg=name)

    def test_failed_run_fails(self):
        sizes = {"area_pw": 100, "perim_pw": 40, "area_dnw": 200, "perim_dnw": 60}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(wells.PostError):
                wells.simulate(folder, TOP_CASES / "nokit.spice", TOP_CASES / "wells_ideal.spice", sizes)


class SumError(unittest.TestCase):
    def linear(self, pw=20e-15, dnw=30e-15, worst=None):
        values = {(junction, pocket): (pw if junction == "pw" else dnw) for junction in ("pw", "dnw") for pocket in (1, 2, 3, 4)}
        if worst:
            values[worst[0]] = worst[1]
        return values

    def test_exact_remainder(self):
        # remainder 30 fF on 20 fF of magic against a 50 fF diode, and 20 on 30 against 50
        found = wells.figures(self.linear(), {"pw_rest": 30e-15, "both_rest": 50e-15, "pw_full": 50e-15, "dnw_full": 50e-15})
        self.assertAlmostEqual(found["well_sum_error_pct"], 0.0, delta=1e-9)
        self.assertAlmostEqual(found["dnw_rest_ff"], 20.0, delta=1e-9)

    def test_worst_pocket_in_either_place(self):
        results = {"pw_rest": 30e-15, "both_rest": 50e-15, "pw_full": 50e-15, "dnw_full": 50e-15}
        first = wells.figures(self.linear(worst=(("pw", 1), 25e-15)), results)
        last = wells.figures(self.linear(worst=(("dnw", 4), 25e-15)), results)
        self.assertAlmostEqual(first["well_sum_error_pct"], 10.0, delta=1e-9)
        self.assertAlmostEqual(last["well_sum_error_pct"], 10.0, delta=1e-9)

    def test_low_sum_counts_as_large(self):
        # a sum below the full diode is an error of the same size, not a pass
        results = {"pw_rest": 30e-15, "both_rest": 50e-15, "pw_full": 50e-15, "dnw_full": 50e-15}
        found = wells.figures(self.linear(worst=(("dnw", 2), 15e-15)), results)
        self.assertAlmostEqual(found["well_sum_error_pct"], 30.0, delta=1e-9)
        self.assertAlmostEqual(found["dnw2_error_pct"], -30.0, delta=1e-9)

    def test_negative_capacitance_fails(self):
        with self.assertRaises(wells.PostError):
            wells.figures(self.linear(), {"pw_rest": 30e-15, "both_rest": 20e-15, "pw_full": 50e-15, "dnw_full": 50e-15})

    def test_drawn_sizes_read(self):
        sizes = wells.drawn_wells(ROOT / "spice/sw_wells.spice")
        text = (ROOT / "spice/sw_wells.spice").read_text()
        self.assertEqual(sizes["area_pw"], float(re.search(r"area_pw=([0-9.]+)", text).group(1)))


if __name__ == "__main__":
    unittest.main()
