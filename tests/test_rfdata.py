import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))

import rfdata  # noqa: E402
from rfdata import PostError  # noqa: E402


def lines(*rows):
    return "".join(row + "\n" for row in rows)


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


class ReadTable(Folder):
    def test_values_read_as_written(self):
        path = self.write("wave.dat", lines(" time v(TXP) rxn", " 0.0 1.5 -2e-3", " 1e-9 -0.25 4"))
        names, values = rfdata.read_table(path)
        self.assertEqual(names, ["time", "txp", "rxn"])
        np.testing.assert_array_equal(values, [[0.0, 1.5, -2e-3], [1e-9, -0.25, 4.0]])

    def test_real_and_imaginary_columns_share_a_name(self):
        path = self.write("sp.dat", lines("frequency s_1_1 s_1_1", "1e9 0.5 -0.25"))
        names, values = rfdata.read_table(path)
        self.assertEqual(names, ["frequency", "s_1_1", "s_1_1"])
        np.testing.assert_array_equal(values, [[1e9, 0.5, -0.25]])

    def test_value_that_is_not_finite(self):
        for field in ("nan", "-nan", "NaN", "inf", "-inf"):
            with self.subTest(field=field):
                path = self.write("wave.dat", lines("time a b", "0 1 2", f"1e-9 3 {field}"))
                with self.assertRaisesRegex(PostError, "line 3 has a value that is not finite in column b"):
                    rfdata.read_table(path)

    def test_garbled_number(self):
        path = self.write("wave.dat", lines("time a", "0 1", "1e-9 1.0e-0x"))
        with self.assertRaisesRegex(PostError, "line 3 has a garbled number '1.0e-0x'"):
            rfdata.read_table(path)

    def test_short_row(self):
        path = self.write("wave.dat", lines("time a b", "0 1 2", "1e-9 3"))
        with self.assertRaisesRegex(PostError, "line 3 has 2 columns, the header has 3"):
            rfdata.read_table(path)

    def test_no_header_or_no_data(self):
        for text, pattern in ((lines("0 1", "1e-9 2"), "no header line"), (lines("time a"), "no data"),
                              ("\n\n", "is empty")):
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(PostError, pattern):
                    rfdata.read_table(self.write("wave.dat", text))

    def test_missing_file(self):
        with self.assertRaisesRegex(PostError, "absent.dat is missing"):
            rfdata.read_table(self.folder / "absent.dat")


class ReadRun(Folder):
    def run_with(self, *rows, info="vdd = 1.8\n"):
        self.write("wave.info", info)
        self.write("wave.dat", lines(*rows))
        return rfdata.read_run(self.folder, "wave", ("time", "a"))

    def test_supply_and_columns(self):
        vdd, table = self.run_with("time b a", "0 9 1", "1e-9 8 2", "3e-9 7 -3", info="vdd = 1.62\n")
        self.assertEqual(vdd, 1.62)
        self.assertEqual(set(table), {"time", "a"})
        np.testing.assert_array_equal(table["time"], [0.0, 1e-9, 3e-9])
        np.testing.assert_array_equal(table["a"], [1.0, 2.0, -3.0])

    def test_repeated_time_point(self):
        with self.assertRaisesRegex(PostError, "wave.dat time does not increase"):
            self.run_with("time a", "0 1", "1e-9 2", "1e-9 3", "2e-9 4")

    def test_time_that_goes_back(self):
        with self.assertRaisesRegex(PostError, "wave.dat time does not increase"):
            self.run_with("time a", "0 1", "2e-9 2", "1e-9 3")

    def test_single_time_point(self):
        with self.assertRaisesRegex(PostError, "wave.dat holds a single time point"):
            self.run_with("time a", "0 1")

    def test_two_columns_of_one_name(self):
        # the second is how wrdata writes without wr_singlescale
        for header in ("time a a", "time a time"):
            name = header.split()[-1]
            with self.subTest(header=header):
                with self.assertRaisesRegex(PostError, f"wave.dat has 2 columns named {name}, expected 1"):
                    self.run_with(header, "0 1 2", "1e-9 3 4")

    def test_missing_column(self):
        with self.assertRaisesRegex(PostError, "wave.dat has 0 columns named a, expected 1"):
            self.run_with("time b", "0 1", "1e-9 2")

    def test_supply_that_is_not_positive(self):
        with self.assertRaisesRegex(PostError, "vdd = 0, expected a positive value"):
            self.run_with("time a", "0 1", "1e-9 2", info="vdd = 0\n")

    def test_missing_or_garbled_supply(self):
        for info, pattern in (("vcm = 0.54\n", "lacks vdd"), ("vdd = 1.8 V\n", "garbled value '1.8 V' for vdd"),
                              ("vdd = nan\n", "value for vdd that is not finite"), ("vdd 1.8\n", "not of the form")):
            with self.subTest(info=info):
                with self.assertRaisesRegex(PostError, pattern):
                    self.run_with("time a", "0 1", "1e-9 2", info=info)


class ReadInfo(Folder):
    def test_values_read_as_written(self):
        path = self.write("run.info", lines("vdd = 1.62", "", "carrier_hz=2.45e9", "  pin_dbm =  -10 "))
        self.assertEqual(rfdata.read_info(path, ("vdd", "pin_dbm")), {"vdd": 1.62, "carrier_hz": 2.45e9, "pin_dbm": -10.0})

    def test_repeated_key(self):
        # equal or unequal, in either order
        for first, second in (("1.8", "1.62"), ("1.62", "1.8"), ("1.8", "1.8")):
            with self.subTest(first=first, second=second):
                path = self.write("run.info", lines(f"vdd = {first}", "cycles = 30", f"vdd = {second}"))
                with self.assertRaisesRegex(PostError, "run.info line 3 gives vdd again"):
                    rfdata.read_info(path, ("vdd",))

    def test_missing_key(self):
        path = self.write("run.info", lines("vdd = 1.8"))
        with self.assertRaisesRegex(PostError, "run.info lacks cycles, pin_dbm"):
            rfdata.read_info(path, ("cycles", "vdd", "pin_dbm"))

    def test_missing_file(self):
        with self.assertRaisesRegex(PostError, "run.info is missing"):
            rfdata.read_info(self.folder / "run.info", ())


class ReadValues(Folder):
    HEADER = "row,where,value,unit,netlist"

    def values_file(self, *rows):
        path = self.folder / "values.csv"
        path.write_text(lines(self.HEADER, *rows))
        return path

    def test_rows_in_file_order(self):
        path = self.values_file("isolation,tt_27C_1v80,24.2591,dB,schematic", "isolation,ss_85C_1v62,-13.5,dB,layout")
        self.assertEqual(rfdata.read_values(path), [("isolation", "tt_27C_1v80", "24.2591", 24.2591),
                                                    ("isolation", "ss_85C_1v62", "-13.5", -13.5)])

    def test_missing_file(self):
        with self.assertRaisesRegex(PostError, "is missing"):
            rfdata.read_values(self.folder / "absent.csv")

    def test_no_value_column(self):
        path = self.folder / "values.csv"
        path.write_text(lines("row,where,unit", "isolation,tt_27C_1v80,dB"))
        with self.assertRaisesRegex(PostError, "no row, where and value columns"):
            rfdata.read_values(path)

    def test_cut_line(self):
        with self.assertRaisesRegex(PostError, "line 2 is cut short"):
            rfdata.read_values(self.values_file("isolation,tt_27C_1v80"))

    def test_garbled_and_not_finite(self):
        with self.assertRaisesRegex(PostError, "line 3 has a garbled value"):
            rfdata.read_values(self.values_file("isolation,tt_27C_1v80,24.2,dB,layout", "isolation,ss_85C_1v62,high,dB,layout"))
        with self.assertRaisesRegex(PostError, "not finite"):
            rfdata.read_values(self.values_file("isolation,tt_27C_1v80,nan,dB,layout"))


class Report(unittest.TestCase):
    def printed(self, figures):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            rfdata.report(figures)
        return output.getvalue()

    def test_figures_in_order(self):
        figures = {"loss_db": 1.23456789, "gap_ns": np.float64(-2.5e-3), "faults": 0, "count": np.int64(12)}
        self.assertEqual(self.printed(figures), lines("loss_db = 1.23457", "gap_ns = -0.0025", "faults = 0", "count = 12"))

    def test_figure_that_is_not_finite(self):
        # the bad figure last and first, and nothing printed either way
        for bad in (math.nan, np.float64("nan"), math.inf, -math.inf):
            for figures in ({"loss_db": 1.5, "gap_ns": bad}, {"gap_ns": bad, "loss_db": 1.5}):
                with self.subTest(figures=figures):
                    output = io.StringIO()
                    with contextlib.redirect_stdout(output), self.assertRaisesRegex(PostError, "figure gap_ns is not finite"):
                        rfdata.report(figures)
                    self.assertEqual(output.getvalue(), "")

    def test_figure_that_is_not_a_number(self):
        for bad in (None, "1.5", [1.0, 2.0]):
            with self.subTest(bad=bad):
                with self.assertRaisesRegex(PostError, "figure gap_ns is not a number"):
                    self.printed({"loss_db": 1.5, "gap_ns": bad})

    def test_no_figures(self):
        with self.assertRaisesRegex(PostError, "no figures"):
            self.printed({})


if __name__ == "__main__":
    unittest.main()
