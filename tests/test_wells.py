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

    def drawn(self):
        found = []
        for pocket in self.dnwell.each():
            inside = (db.Region(pocket) - self.nwell).merged()
            self.assertEqual(inside.count(), 1)
            ring = [polygon for polygon in self.nwell.each() if polygon.bbox().contains(pocket.bbox().center())]
            self.assertEqual(len(ring), 1)
            hull = db.Polygon(list(ring[0].each_point_hull()))
            found.append((inside.area() * self.dbu ** 2, inside.perimeter() * self.dbu,
                          hull.area() * self.dbu ** 2, hull.perimeter() * self.dbu))
        return sorted(found)

    def test_ten_pockets(self):
        self.assertEqual(self.dnwell.count(), 10)

    def test_every_pocket_as_sw_wells_has_it(self):
        given = sorted(tuple(values[name] for name in wells.SIZES) for values in self.sizes.values())
        for drawn, listed in zip(self.drawn(), given):
            for a, b in zip(drawn, listed):
                self.assertAlmostEqual(a, b, delta=0.01)


class LinearCaps(unittest.TestCase):
    def test_summed_per_junction_in_either_order(self):
        found = wells.linear_caps(CASES / "core.spice", (1, 2, 3, 4))
        self.assertAlmostEqual(found["pw", 1], 20e-15, delta=1e-20)
        self.assertAlmostEqual(found["dnw", 1], 32e-15, delta=1e-20)
        self.assertAlmostEqual(found["pw", 4], 20e-15, delta=1e-20)

    def test_pad_pockets_required(self):
        with self.assertRaisesRegex(wells.PostError, "PW5"):
            wells.linear_caps(CASES / "core.spice")

    def test_missing_pocket_fails(self):
        with self.assertRaises(wells.PostError):
            wells.linear_caps(CASES / "core_missing_pocket.spice", (1, 2, 3, 4))

    def test_garbled_value_fails(self):
        with self.assertRaises(wells.PostError):
            wells.linear_caps(CASES / "core_garbled.spice", (1, 2, 3, 4))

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
    SIZES = {"area_pw": 100, "perim_pw": 40, "area_dnw": 200, "perim_dnw": 60}

    def sizes(self):
        return {pocket: dict(self.SIZES, area_pw=100 * pocket) for pocket in wells.POCKETS}

    def test_known_capacitors(self):
        with tempfile.TemporaryDirectory() as folder:
            found = wells.simulate(folder, TOP_CASES / "wells_ideal_header.spice", TOP_CASES / "wells_ideal.spice", self.sizes())
        # remainders 20 fF and 30 fF a pocket in the ideal sw_wells, plus 1 fF for each pocket number
        # on the p-well; full diodes 100 um2 x pocket x 0.1 fF + 40 um x 0.01 fF, and
        # 200 um2 x 0.05 fF + 60 um x 0.02 fF
        for kind, pockets in wells.KINDS.items():
            first = pockets[0]
            pw = 20e-15 + first * 1e-15
            expected = {"pw_rest": pw, "both_rest": pw + 30e-15, "pw_full": (10 * first + 0.4) * 1e-15, "dnw_full": 11.2e-15}
            for name, value in expected.items():
                self.assertAlmostEqual(found[f"{name}_{kind}"], value, delta=0.005 * value, msg=f"{name}_{kind}")

    def test_failed_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(wells.PostError):
                wells.simulate(folder, TOP_CASES / "nokit.spice", TOP_CASES / "wells_ideal.spice", self.sizes())


class SumError(unittest.TestCase):
    def linear(self, pw=20e-15, dnw=30e-15, worst=None):
        values = {(junction, pocket): (pw if junction == "pw" else dnw) for junction in ("pw", "dnw") for pocket in wells.POCKETS}
        if worst:
            values[worst[0]] = worst[1]
        return values

    def results(self, **changed):
        values = {}
        for kind in wells.KINDS:
            values.update({f"pw_rest_{kind}": 30e-15, f"both_rest_{kind}": 50e-15, f"pw_full_{kind}": 50e-15, f"dnw_full_{kind}": 50e-15})
        values.update(changed)
        return values

    def test_exact_remainder(self):
        # remainder 30 fF on 20 fF of magic against a 50 fF diode, and 20 on 30 against 50
        found = wells.figures(self.linear(), self.results())
        self.assertAlmostEqual(found["well_sum_error_pct"], 0.0, delta=1e-9)
        self.assertAlmostEqual(found["leg_dnw_rest_ff"], 20.0, delta=1e-9)

    def test_worst_pocket_in_either_place(self):
        first = wells.figures(self.linear(worst=(("pw", 1), 25e-15)), self.results())
        last = wells.figures(self.linear(worst=(("dnw", 10), 25e-15)), self.results())
        self.assertAlmostEqual(first["well_sum_error_pct"], 10.0, delta=1e-9)
        self.assertAlmostEqual(last["well_sum_error_pct"], 10.0, delta=1e-9)

    def test_each_kind_against_its_own_diode(self):
        # the outer pockets' full diode is 100 fF: magic 20 plus remainder 30 is half of it
        found = wells.figures(self.linear(), self.results(pw_full_outer=100e-15))
        self.assertAlmostEqual(found["pw9_error_pct"], -50.0, delta=1e-9)
        self.assertAlmostEqual(found["pw5_error_pct"], 0.0, delta=1e-9)

    def test_low_sum_counts_as_large(self):
        # a sum below the full diode is an error of the same size, not a pass
        found = wells.figures(self.linear(worst=(("dnw", 2), 15e-15)), self.results())
        self.assertAlmostEqual(found["well_sum_error_pct"], 30.0, delta=1e-9)
        self.assertAlmostEqual(found["dnw2_error_pct"], -30.0, delta=1e-9)

    def test_negative_capacitance_fails(self):
        with self.assertRaises(wells.PostError):
            wells.figures(self.linear(), self.results(both_rest_inner=20e-15))

    def test_drawn_sizes_read(self):
        sizes = wells.drawn_wells(ROOT / "spice/sw_wells.spice")
        text = (ROOT / "spice/sw_wells.spice").read_text()
        line = next(line for line in text.splitlines() if line.startswith("xinner7 "))
        self.assertEqual(sizes[7]["area_pw"], float(re.search(r"area_pw=([0-9.]+)", line).group(1)))
        self.assertEqual(sorted(sizes), list(range(1, 11)))

    def test_missing_pocket_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sw_wells.spice"
            text = (ROOT / "spice/sw_wells.spice").read_text()
            path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xouter10 ")))
            with self.assertRaisesRegex(wells.PostError, "no pocket 10"):
                wells.drawn_wells(path)


if __name__ == "__main__":
    unittest.main()
