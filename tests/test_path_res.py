import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import path_res  # noqa: E402

CASES = ROOT / "tests/cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A/libs.tech/combined/continuous"
PARAMETERS = KIT / "parameters_res_nom.spice"
MODELS = KIT / "models_resistors.spice"
PORTS = ("ANTP", "ANTN", "TXP", "TXN", "RXP", "RXN")
LAYERS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44)}
FOUR = ((0.5, 0.5), (1.0, 0.5), (1.5, 0.5), (2.0, 0.5))


def need_kit():
    for path in (PARAMETERS, MODELS):
        if not path.is_file():
            raise AssertionError(f"{path} is missing: PDK_ROOT must name the SKY130 kit")


def cuts_gds(folder, cuts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("known")
    for name, centres in cuts.items():
        index = layout.layer(*LAYERS[name])
        for x, y in centres:
            top.shapes(index).insert(db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    path = Path(folder) / "known.gds"
    layout.write(str(path))
    return path


def terms(folder, table, cuts=None):
    gds = cuts_gds(folder, cuts or {"via1": FOUR})
    paths = Path(folder) / "known.paths"
    paths.write_text(table)
    return path_res.port_terms(paths, gds)


def table(lines):
    # the same elements at every port, so each port has the same known answer
    return "".join(f"{port} {line}\n" for port in PORTS for line in lines)


class KnownAnswers(unittest.TestCase):
    def check(self, lines, expected, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            found = terms(folder, table(lines), **keywords)
        for port in PORTS:
            self.assertEqual(list(found[port]), list(expected))
            for layers, value in expected.items():
                self.assertAlmostEqual(found[port][layers], value, delta=0.001 * value)

    def test_strap(self):
        # 10 um of first metal 1 um wide: 10 squares
        self.check(["line metal1 10 1 1"], {("metal1",): 10})

    def test_parallel_layers_and_branches(self):
        # 16 squares of first and second metal side by side, four branches
        self.check(["line metal1+metal2 8 0.5 4"], {("metal1", "metal2"): 4})

    def test_centre_fed_spine(self):
        # fed at its centre and tapped evenly: a twelfth of the end-to-end squares
        self.check(["centre metal3 24 1 1"], {("metal3",): 2})

    def test_strip(self):
        # 5 um strip, 3 um of metal 0.25 wide, 2 um of local interconnect 0.2 wide alone:
        # local 2 um x 0.4^2 / 3 / 0.2 um = 0.5333 squares, metal 3 um x (0.16 + 0.24 + 0.12) / 0.25 um = 6.24
        self.check(["strip metal1 locali 5 3 0.25 0.2 1"], {("locali",): 0.5333, ("metal1",): 6.24})

    def test_cuts_counted_from_the_layout(self):
        # four via1 cuts inside the box, one outside, two such strips side by side
        cuts = {"via1": FOUR + ((5.0, 5.0),)}
        self.check(["cuts via1 0 0 3 1 2"], {("via1",): 0.125}, cuts=cuts)

    def test_cuts_on_the_box_edge(self):
        # a cut counts where its centre lies: of two cuts straddling the right edge only the one
        # centred inside counts, and cuts that touch the box from outside never do
        straddling = ((2.98, 0.2), (3.02, 0.8))
        touching = ((3.075, 0.5), (1.0, 1.075), (3.075, 1.075), (-0.075, 0.5))
        self.check(["cuts via1 0 0 3 1 1"], {("via1",): 0.2}, cuts={"via1": FOUR + straddling + touching})

    def test_groups_summed_in_order_from_the_port(self):
        self.check(["line metal1 10 1 1", "cuts via1 0 0 3 1 1", "line metal1 2 0.5 1"], {("metal1",): 14, ("via1",): 0.25})

    def test_factor_of_two_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            found = terms(folder, table(["line metal1 10 1 1"]))
        self.assertNotAlmostEqual(found["ANTP"][("metal1",)], 20, delta=1)
        self.assertNotAlmostEqual(found["ANTP"][("metal1",)], 5, delta=1)

    def test_nominal_ohms_from_the_kit(self):
        # 10 squares of first metal at 0.124 ohm and four via1 cuts of 4.5 ohm, at the kit's reference temperature
        need_kit()
        kit = path_res.read_kit(PARAMETERS, MODELS)
        self.assertEqual(kit["metal1"][0], 0.124)
        self.assertEqual(kit["via1"][0], 4.5)
        with tempfile.TemporaryDirectory() as folder:
            found = path_res.resistances(terms(folder, table(["line metal1 10 1 1", "cuts via1 0 0 3 1 1"])), kit)
        self.assertAlmostEqual(found["RXN"], 1.24 + 1.125, delta=0.001)

    def test_spice_output(self):
        with tempfile.TemporaryDirectory() as folder:
            found = terms(folder, table(["line metal1+metal2 10 1 1", "line metal1 10 1 1"]))
            output = Path(folder) / "paths.spice"
            path_res.write_spice(found, output, ["known.gds"])
            text = output.read_text()
        self.assertIn(".subckt trsw_paths ANTP ANTN TXP TXN RXP RXN antp_core antn_core txp_core txn_core rxp_core rxn_core", text)
        self.assertIn(".model path_m1 r tc1={tc1sky130_fd_pr__res_generic_m1} tc2={tc2sky130_fd_pr__res_generic_m1} tnom=30", text)
        self.assertIn("rtxp_m1m2_m1 TXP txp_1 path_m1 r={10*sw_sky130_fd_pr__res_generic_m1_rs}", text)
        self.assertIn("rtxp_m1m2_m2 TXP txp_1 path_m2 r={10*sw_sky130_fd_pr__res_generic_m2_rs}", text)
        self.assertIn("rtxp_m1 txp_1 txp_core path_m1 r={10*sw_sky130_fd_pr__res_generic_m1_rs}", text)


class KitCorners(unittest.TestCase):
    # a path of known geometry through every layer group, simulated from the generated subcircuit on
    # the kit's parameter files: squares of third metal, of first and second metal side by side, of a
    # strip's local interconnect and its first metal, and the cuts of via2, via1 and mcon
    LINES = ["line metal3 100 1 1", "cuts via2 0 0 3 1 1", "line metal1+metal2 80 0.5 4", "cuts via1 0 2 3 3 1",
             "strip metal1 locali 5 4 0.25 0.2 1", "cuts mcon 0 4 3 5 2"]
    CUTS = {"via2": FOUR, "via1": tuple((x, 2.5) for x, _ in FOUR), "mcon": tuple((x, 4.5) for x, _ in FOUR)}

    def hand(self, corner, temperature):
        # sheet and cut values of parameters_res_nom.spice and parameters_res_high.spice (nominal plus the
        # corner's step), coefficients of models_resistors.spice, referred to the kit's tref of 30 C
        sheet = {"nom": {"m1": 0.124, "m2": 0.124, "m3": 0.046, "li": 12.3, "mcon": 9.3, "via1": 4.5, "via2": 3.41},
                 "high": {"m1": 0.143, "m2": 0.143, "m3": 0.053, "li": 14.8, "mcon": 18.61, "via1": 11.85, "via2": 6.623}}[corner]
        coefficients = {"m1": (3.179e-3, 3.094e-7), "m2": (3.161e-3, -7.272e-7), "m3": (3.424e-3, -7.739e-7),
                        "li": (6.045e-4, -3.693e-7), "mcon": (1.067e-3, -5.324e-6), "via1": (1.081e-3, -1.903e-7),
                        "via2": (2.366e-3, -1.025e-5)}
        difference = temperature - 30

        def value(layer, count):
            tc1, tc2 = coefficients[layer]
            return sheet[layer] * count * (1 + tc1 * difference + tc2 * difference ** 2)

        # strip: bare 1 um of local interconnect at a fifth of the current, 4 um of metal
        strip_local = 1 * 0.2 ** 2 / 3 / 0.2
        strip_metal = 4 * (0.2 ** 2 + 0.2 * 0.8 + 0.8 ** 2 / 3) / 0.25
        side_by_side = 1 / (1 / value("m1", 40) + 1 / value("m2", 40))
        return (value("m3", 100) + value("via2", 1 / 4) + side_by_side + value("via1", 1 / 4)
                + value("li", strip_local) + value("m1", strip_metal) + value("mcon", 1 / 8))

    def simulate(self, folder, corner, temperature):
        kit = [KIT / f"parameters_res_{corner}.spice", MODELS]
        for path in kit:
            if not path.is_file():
                raise AssertionError(f"{path} is missing: PDK_ROOT must name the SKY130 kit")
        found = terms(folder, table(self.LINES), cuts=self.CUTS)
        path_res.write_spice(found, Path(folder) / "paths.spice", ["known.gds"])
        sources = "\n".join(f"v{port.lower()} {port} 0 1" for port in PORTS)
        measures = "\n".join(f"let r_{port.lower()} = -1/i(v{port.lower()})\nprint r_{port.lower()}" for port in PORTS)
        includes = "\n".join(f".include {path}" for path in kit)
        deck = f"""path resistance at one corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{includes}
.include paths.spice
.temp {temperature}
x1 {' '.join(PORTS)} 0 0 0 0 0 0 trsw_paths
{sources}
.control
set num_threads=1
op
{measures}
.endc
.end
"""
        (Path(folder) / "corner.sp").write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        run = subprocess.run(["ngspice", "-b", "corner.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        values = dict(re.findall(r"^r_(\w+)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
        self.assertEqual(sorted(values), sorted(port.lower() for port in PORTS), run.stdout)
        return {name: float(value) for name, value in values.items()}

    def check(self, corner, temperature):
        expected = self.hand(corner, temperature)
        with tempfile.TemporaryDirectory() as folder:
            found = self.simulate(folder, corner, temperature)
        for port, value in found.items():
            self.assertAlmostEqual(value, expected, delta=0.002 * expected, msg=port)
        return expected

    def test_nominal_at_27(self):
        self.check("nom", 27)

    def test_high_at_85(self):
        high = self.check("high", 85)
        self.assertGreater(high, 1.4 * self.hand("nom", 27))


class BadInput(unittest.TestCase):
    def fails(self, lines=("line metal1 10 1 1",), text=None, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(path_res.PathError):
                terms(folder, text if text is not None else table(lines), **keywords)

    def test_diffusion_contacts_refused(self):
        self.fails(["cuts licon 0 0 3 1 1"])

    def test_diffusion_refused(self):
        self.fails(["line ndiff 0.08 160 1"])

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

    def test_missing_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = Path(folder) / "known.paths"
            paths.write_text(table(["line metal1 10 1 1"]))
            with self.assertRaises(path_res.PathError):
                path_res.port_terms(paths, Path(folder) / "none.gds")

    def test_garbled_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = Path(folder) / "known.paths"
            paths.write_text(table(["line metal1 10 1 1"]))
            gds = Path(folder) / "garbled.gds"
            gds.write_text("not a layout")
            with self.assertRaises(path_res.PathError):
                path_res.port_terms(paths, gds)

    def test_parameter_missing_from_kit(self):
        need_kit()
        with self.assertRaises(path_res.PathError):
            path_res.read_kit(CASES / "path_params_no_metal3.spice", MODELS)

    def test_garbled_parameter(self):
        need_kit()
        with self.assertRaises(path_res.PathError):
            path_res.read_kit(CASES / "path_params_garbled.spice", MODELS)

    def test_coefficient_missing_from_kit(self):
        need_kit()
        with self.assertRaises(path_res.PathError):
            path_res.read_kit(PARAMETERS, CASES / "path_models_no_tc.spice")

    def test_missing_kit(self):
        with self.assertRaises(path_res.PathError):
            path_res.read_kit(CASES / "nokit/parameters_res_nom.spice", CASES / "nokit/models_resistors.spice")

    def test_command_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as caught:
            path_res.main(["--gds", "none.gds", "--paths", "none.paths", "--parameters", str(PARAMETERS),
                           "--models", str(MODELS), "--out", "none.spice"])
        self.assertNotEqual(caught.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
