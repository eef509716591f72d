import os
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import path_res  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A/libs.tech/combined/continuous"
PARAMETERS = KIT / "parameters_res_nom.spice"
MODELS = KIT / "models_resistors.spice"
PORTS = path_res.PORTS


def layout_with_via3(folder, centres):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("macro")
    index = layout.layer(70, 44)
    for x, y in centres:
        top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    path = Path(folder) / "macro.gds"
    layout.write(str(path))
    return path


def port_table(folder, name, lines):
    path = Path(folder) / name
    path.write_text("".join(f"{port} {line}\n" for port in PORTS for line in lines))
    return path


class MacroStraps(unittest.TestCase):
    def terms(self, strap_lines, core_lines):
        with tempfile.TemporaryDirectory() as folder:
            gds = layout_with_via3(folder, [(1.0, 0.0), (2.0, 0.0), (3.0, 0.0), (4.0, 0.0)])
            straps = path_res.port_terms(port_table(folder, "macro.paths", strap_lines), gds)
            core = path_res.port_terms(port_table(folder, "core.paths", core_lines), gds)
        return path_res.join_terms(straps, core)

    def test_straps_in_series_with_the_core(self):
        # 60 um of fourth metal 6 um wide (10 squares), four via3 cuts, then the core's 5 squares of
        # third metal and 3 more of fourth
        found = self.terms(["line metal4 60 6 1", "cuts via3 0 -1 5 1 1"], ["line metal3 5 1 1", "line metal4 3 1 1"])
        for port in PORTS:
            self.assertAlmostEqual(found[port][("metal4",)], 13.0)
            self.assertAlmostEqual(found[port][("via3",)], 0.25)
            self.assertAlmostEqual(found[port][("metal3",)], 5.0)

    def test_fourth_metal_ohms_from_the_kit(self):
        # 10 squares of fourth metal at the kit's 0.046 ohm and four via3 cuts of 3.41 ohm
        for path in (PARAMETERS, MODELS):
            if not path.is_file():
                raise AssertionError(f"{path} is missing: PDK_ROOT must name the SKY130 kit")
        kit = path_res.read_kit(PARAMETERS, MODELS)
        self.assertEqual(kit["metal4"][0], 0.046)
        found = path_res.resistances(self.terms(["line metal4 60 6 1", "cuts via3 0 -1 5 1 1"], ["line metal4 1 1 1"]), kit)
        self.assertAlmostEqual(found["ANTN"], 11 * 0.046 + 3.41 / 4, delta=0.001)

    def test_a_port_without_strap_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = layout_with_via3(folder, [(1.0, 0.0)])
            path = Path(folder) / "macro.paths"
            path.write_text("".join(f"{port} line metal4 10 1 1\n" for port in PORTS if port != "RXN"))
            with self.assertRaisesRegex(path_res.PathError, "no element for RXN"):
                path_res.port_terms(path, gds)

    def test_fifth_metal_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = layout_with_via3(folder, [(1.0, 0.0)])
            with self.assertRaisesRegex(path_res.PathError, "no sheet resistance for layer metal5"):
                path_res.port_terms(port_table(folder, "macro.paths", ["line metal5 10 1 1"]), gds)


if __name__ == "__main__":
    unittest.main()
