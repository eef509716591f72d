import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/post"))
from rfdata import PostError  # noqa: E402

spec = importlib.util.spec_from_file_location("drv_edge_post", ROOT / "benches/post/drv_edge.py")
drv_edge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drv_edge)

# every command crosses half VDD at 5.05 and 30.05 ns, every output ramps linearly from 5.2 and
# 30.2 ns. each path's 10 to 90% rise and fall in ns
EDGES = {
    "drv_edge_slow_rise": {"gtx": (0.4, 0.2), "grx": (0.3, 0.2), "gatt": (0.5, 0.25), "gsh": (0.8, 0.3)},
    "drv_edge_slow_fall": {"gtx": (0.3, 0.8), "grx": (0.4, 0.2), "gatt": (0.5, 0.25), "gsh": (0.2, 0.3)},
}


class DriverEdgeTest(unittest.TestCase):
    def copy(self, case):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        shutil.copytree(CASES / case, folder.name, dirs_exist_ok=True)
        return Path(folder.name)

    def edit_data(self, folder, change):
        data = folder / "drv_edge.dat"
        lines = data.read_text().splitlines()
        change(lines)
        data.write_text("\n".join(lines) + "\n")

    def test_known_edges(self):
        for case, edges in EDGES.items():
            found = drv_edge.figures(CASES / case)
            for path, (rise, fall) in edges.items():
                with self.subTest(case=case, path=path):
                    self.assertAlmostEqual(found[f"{path}_rise_ns"], rise, delta=0.002)
                    self.assertAlmostEqual(found[f"{path}_fall_ns"], fall, delta=0.002)
                    self.assertAlmostEqual(found[f"{path}_edge_ns"], max(rise, fall), delta=0.002)

    def test_worst_in_either_place(self):
        # the slowest edge is the last path's rise in one case and the first path's fall in the other
        for case in EDGES:
            with self.subTest(case=case):
                self.assertAlmostEqual(drv_edge.figures(CASES / case)["out_edge_ns"], 0.8, delta=0.002)

    def test_output_short_of_the_rail_fails(self):
        folder = self.copy("drv_edge_slow_rise")
        (folder / "drv_edge.info").write_text("vdd = 2.2\n")
        with self.assertRaisesRegex(PostError, "never crosses 90%"):
            drv_edge.figures(folder)

    def test_output_stuck_low_fails(self):
        folder = self.copy("drv_edge_slow_rise")
        column = 2 + 2 * drv_edge.PATHS.index("gatt")

        def stick(lines):
            for number in range(1, len(lines)):
                fields = lines[number].split()
                fields[column] = "0.000000000e+00"
                lines[number] = " ".join(fields)
        self.edit_data(folder, stick)
        with self.assertRaisesRegex(PostError, "gatt never crosses"):
            drv_edge.figures(folder)

    def test_missing_inputs_fail(self):
        for name in ("drv_edge.dat", "drv_edge.info"):
            with self.subTest(name=name):
                folder = self.copy("drv_edge_slow_rise")
                (folder / name).unlink()
                with self.assertRaisesRegex(PostError, "missing"):
                    drv_edge.figures(folder)

    def test_missing_column_fails(self):
        folder = self.copy("drv_edge_slow_rise")

        def drop_last(lines):
            lines[:] = [" ".join(line.split()[:-1]) for line in lines]
        self.edit_data(folder, drop_last)
        with self.assertRaisesRegex(PostError, "gsh"):
            drv_edge.figures(folder)

    def test_garbled_inputs_fail(self):
        folder = self.copy("drv_edge_slow_rise")
        self.edit_data(folder, lambda lines: lines.__setitem__(200, lines[200] + " 1.0"))
        with self.assertRaisesRegex(PostError, "columns"):
            drv_edge.figures(folder)

        folder = self.copy("drv_edge_slow_rise")
        self.edit_data(folder, lambda lines: lines.__setitem__(200, lines[200].replace("e", "x", 1)))
        with self.assertRaisesRegex(PostError, "garbled number"):
            drv_edge.figures(folder)

        folder = self.copy("drv_edge_slow_rise")
        (folder / "drv_edge.info").write_text("vdd = 1,8\n")
        with self.assertRaisesRegex(PostError, "garbled"):
            drv_edge.figures(folder)

    def test_script_prints_the_worst_edge(self):
        result = subprocess.run([sys.executable, str(ROOT / "benches/post/drv_edge.py"), str(CASES / "drv_edge_slow_fall")],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("out_edge_ns = 0.8\n", result.stdout)
        self.assertIn("gtx_fall_ns = 0.8\n", result.stdout)

    def test_script_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/post/drv_edge.py"), folder],
                                    capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*drv_edge\.info is missing")


if __name__ == "__main__":
    unittest.main()
