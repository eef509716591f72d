import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import path_res  # noqa: E402

TECH = ROOT / "tests/cases/path_tech/short.tech"
PORTS = ("ANTP", "ANTN", "TXP", "TXN", "RXP", "RXN")


def cuts_gds(folder, layer, centres):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("known")
    index = layout.layer(*layer)
    for x, y in centres:
        top.shapes(index).insert(db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    path = Path(folder) / "known.gds"
    layout.write(str(path))
    return path


def totals(folder, table, centres=((0.5, 0.5), (1.0, 0.5), (1.5, 0.5), (2.0, 0.5)), layer=(68, 44), tech=TECH):
    gds = cuts_gds(folder, layer, centres)
    paths = Path(folder) / "known.paths"
    paths.write_text(table)
    return path_res.port_resistances(paths, gds, tech)


def table(lines):
    # the same elements at every port, so each total is the same known answer
    return "".join(f"{port} {line}\n" for port in PORTS for line in lines)


class KnownAnswers(unittest.TestCase):
    def check(self, lines, expected, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            found = totals(folder, table(lines), **keywords)
        for port in PORTS:
            self.assertAlmostEqual(found[port], expected, delta=0.01 * expected)

    def test_strap(self):
        # 10 um of first metal 1 um wide: 10 squares of 0.125 ohm
        self.check(["line metal1 10 1 1"], 1.25)

    def test_parallel_layers_and_branches(self):
        # first and second metal in parallel halve the sheet, four branches quarter it
        self.check(["line metal1+metal2 8 0.5 4"], 0.25)

    def test_centre_fed_spine(self):
        # fed at its centre and tapped evenly: a twelfth of the end-to-end resistance
        self.check(["centre metal3 24 1 1"], 0.094)

    def test_strip(self):
        # 5 um strip, 3 um of metal 0.25 wide, 2 um of local interconnect 0.2 wide alone:
        # local 64 ohm/um x 2 um x 0.4^2 / 3 = 6.827, metal 0.5 ohm/um x 3 um x (0.16 + 0.24 + 0.12) = 0.78
        self.check(["strip metal1 locali 5 3 0.25 0.2 1"], 7.607)

    def test_cuts_counted_from_the_layout(self):
        # four via1 cuts of 4.5 ohm inside the box, one outside
        centres = ((0.5, 0.5), (1.0, 0.5), (1.5, 0.5), (2.0, 0.5), (5.0, 5.0))
        self.check(["cuts via1 0 0 3 1 1"], 1.125, centres=centres)

    def test_sum_of_elements(self):
        self.check(["line metal1 10 1 1", "cuts via1 0 0 3 1 2", "line ndiff 0.08 160 1"], 1.25 + 0.5625 + 0.06)

    def test_factor_of_two_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            found = totals(folder, table(["line metal1 10 1 1"]))
        self.assertNotAlmostEqual(found["ANTP"], 2.5, delta=0.1)
        self.assertNotAlmostEqual(found["ANTP"], 0.625, delta=0.1)

    def test_spice_output(self):
        with tempfile.TemporaryDirectory() as folder:
            found = totals(folder, table(["line metal1 10 1 1"]))
            output = Path(folder) / "paths.spice"
            path_res.write_spice(found, output, ["known.gds"])
            text = output.read_text()
        self.assertIn("rpathtxp TXP txpc 1.2500", text)
        self.assertIn(".subckt trsw_paths ANTP ANTN TXP TXN RXP RXN antpc antnc txpc txnc rxpc rxnc", text)


class BadInput(unittest.TestCase):
    def fails(self, lines=("line metal1 10 1 1",), text=None, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(path_res.PathError):
                totals(folder, text if text is not None else table(lines), **keywords)

    def test_no_cut_in_the_box(self):
        self.fails(["cuts via1 10 10 12 12 1"])

    def test_garbled_number(self):
        self.fails(["line metal1 ten 1 1"])

    def test_negative_width(self):
        self.fails(["line metal1 10 -1 1"])

    def test_cover_longer_than_strip(self):
        self.fails(["strip metal1 locali 5 6 0.25 0.2 1"])

    def test_unknown_element(self):
        self.fails(["wire metal1 10 1 1"])

    def test_unknown_layer(self):
        self.fails(["line metal9 10 1 1"])

    def test_missing_port(self):
        self.fails(text="ANTP line metal1 10 1 1\n")

    def test_line_without_port(self):
        self.fails(text=table(["line metal1 10 1 1"]) + "line metal1 10 1 1\n")

    def test_sheet_missing_from_tech(self):
        self.fails(["line metal3 10 1 1"], tech=ROOT / "tests/cases/path_tech/no_metal3.tech")

    def test_garbled_tech(self):
        self.fails(tech=ROOT / "tests/cases/path_tech/garbled.tech")

    def test_missing_tech(self):
        self.fails(tech=ROOT / "tests/cases/path_tech/nokit.tech")

    def test_missing_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = Path(folder) / "known.paths"
            paths.write_text(table(["line metal1 10 1 1"]))
            with self.assertRaises(path_res.PathError):
                path_res.port_resistances(paths, Path(folder) / "none.gds", TECH)

    def test_garbled_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = Path(folder) / "known.paths"
            paths.write_text(table(["line metal1 10 1 1"]))
            gds = Path(folder) / "garbled.gds"
            gds.write_text("not a layout")
            with self.assertRaises(path_res.PathError):
                path_res.port_resistances(paths, gds, TECH)

    def test_command_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as caught:
            path_res.main(["--gds", "none.gds", "--paths", "none.paths", "--tech", str(TECH), "--out", "none.spice"])
        self.assertNotEqual(caught.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
