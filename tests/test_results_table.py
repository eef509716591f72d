import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import results_table  # noqa: E402
from rfdata import PostError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results" / "values.csv"


def cells(rows, label):
    return next(row[2] for row in rows if row[0] == label)


class Table(unittest.TestCase):
    def test_worst_of_each_corner(self):
        rows = results_table.table_rows(results_table.read_values([CASE]))
        self.assertEqual(cells(rows, "Gate stress at +17 dBm, 1.62 and 1.98 V"), ["1.700", "", "1.900", "", ""])
        self.assertEqual(cells(rows, "Isolation TX to RX, transmit mode"), ["23.75", "", "", "", "22.25"])
        self.assertEqual(cells(rows, "Conversion on the on path, 5.8 GHz, 30 samples")[0], "1.0")

    def test_either_order(self):
        # the larger stress and the smaller isolation whichever line comes first
        lines = CASE.read_text().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
            rows = results_table.table_rows(results_table.read_values([path]))
        self.assertEqual(cells(rows, "Gate stress at +17 dBm, 1.62 and 1.98 V"), ["1.700", "", "1.900", "", ""])
        self.assertEqual(cells(rows, "Isolation TX to RX, transmit mode"), ["23.75", "", "", "", "22.25"])
        self.assertEqual(cells(rows, "Conversion on the on path, 5.8 GHz, 30 samples")[0], "1.0")

    def test_minimum_rows_take_the_least(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(CASE.read_text() + "model_p1db,tt_27C_1v80,0.5,dBm,schematic\n")
            rows = results_table.table_rows(results_table.read_values([path]))
        self.assertEqual(cells(rows, "P1dB at 2.45 GHz, 1 dB crossing of the model's sweep")[0], "0.50")

    def test_both_formats_carry_the_figures(self):
        rows = results_table.table_rows(results_table.read_values([CASE]))
        self.assertIn("| Isolation TX to RX, transmit mode | at least 15 dB | 23.75 |  |  |  | 22.25 | extracted core |",
                      results_table.markdown(rows))
        self.assertRegex(results_table.restructured(rows), r"Isolation TX to RX, transmit mode +at least 15 dB +23\.75 +22\.25 +extracted core")

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("wiring_share")) + "\n")
            with self.assertRaises(PostError):
                results_table.table_rows(results_table.read_values([path]))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(CASE.read_text() + "isolation,ss_85C_1v62,high,dB,schematic\n")
            with self.assertRaises(PostError):
                results_table.read_values([path])

    def test_unknown_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(CASE.read_text() + "isolation,nokit_tt,20,dB,schematic\n")
            with self.assertRaises(PostError):
                results_table.read_values([path])

    def test_layout_row_in_the_first_column(self):
        rows = results_table.table_rows(results_table.read_values([CASE]))
        self.assertEqual(cells(rows, "Macro area (own, notrsw_macro)"), ["49950", "", "", "", ""])

    def test_layout_row_at_another_place_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(CASE.read_text() + "macro_area,the bounding box of gate_drv,47.5,um2,layout\n")
            with self.assertRaises(PostError):
                results_table.read_values([path])

    def test_missing_file_fails(self):
        with self.assertRaises(PostError):
            results_table.read_values([ROOT / "tests" / "cases" / "results" / "absent.csv"])


if __name__ == "__main__":
    unittest.main()
