import importlib.util
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/post"))
spec = importlib.util.spec_from_file_location("gate_edge_post", ROOT / "benches/post/gate_edge.py")
gate_edge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_edge)

# the command crosses half VDD at 5.05 ns and 30.05 ns, the gates move from 5.2 ns and 30.2 ns
# with time constants of 1 and 1.5 ns, so the slower one needs 1.5 ln 10 ns more
SLOW_GATE_NS = 0.15 + 1.5 * math.log(10)


class GateEdgeTest(unittest.TestCase):
    def copy(self, case):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        shutil.copytree(CASES / case, folder.name, dirs_exist_ok=True)
        return Path(folder.name)

    def test_known_edges(self):
        found = gate_edge.figures(CASES / "gate_drv_slow_rise")
        self.assertAlmostEqual(found["out_rise_ns"], 1.0, delta=0.005)
        self.assertAlmostEqual(found["out_fall_ns"], 0.5, delta=0.005)
        self.assertAlmostEqual(found["gate_on_ns"], SLOW_GATE_NS, delta=0.01)
        self.assertAlmostEqual(found["gate_off_ns"], SLOW_GATE_NS, delta=0.01)

    def test_worst_in_either_place(self):
        for case in ("gate_drv_slow_rise", "gate_drv_slow_fall"):
            with self.subTest(case=case):
                found = gate_edge.figures(CASES / case)
                self.assertAlmostEqual(found["out_edge_ns"], 1.0, delta=0.005)
                self.assertAlmostEqual(found["gate_on_ns"], SLOW_GATE_NS, delta=0.01)
                self.assertAlmostEqual(found["gate_off_ns"], SLOW_GATE_NS, delta=0.01)
        self.assertAlmostEqual(gate_edge.figures(CASES / "gate_drv_slow_fall")["out_rise_ns"], 0.5, delta=0.005)

    def test_gate_on_only_after_the_off_command_fails(self):
        # gate_n lags the driver by 26 ns and reaches 90% at 34.65 ns, after the command falls at
        # 30.05 ns, while gate_p and the driver's own edges are in time
        with self.assertRaisesRegex(gate_edge.PostError, "reaches 90% of VDD only after the command to turn off"):
            gate_edge.figures(CASES / "gate_drv_late_gate")

    def test_gate_short_of_the_rail_fails(self):
        folder = self.copy("gate_drv_slow_rise")
        (folder / "gate_drv.info").write_text("vdd = 2.2\n")
        with self.assertRaisesRegex(gate_edge.PostError, "never crosses 90%"):
            gate_edge.figures(folder)

    def test_missing_inputs_fail(self):
        for name in ("gate_drv.dat", "gate_drv.info"):
            with self.subTest(name=name):
                folder = self.copy("gate_drv_slow_rise")
                (folder / name).unlink()
                with self.assertRaisesRegex(gate_edge.PostError, "missing"):
                    gate_edge.figures(folder)

    def test_missing_column_fails(self):
        folder = self.copy("gate_drv_slow_rise")
        data = folder / "gate_drv.dat"
        lines = data.read_text().splitlines()
        data.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
        with self.assertRaisesRegex(gate_edge.PostError, "gate_n"):
            gate_edge.figures(folder)

    def test_garbled_inputs_fail(self):
        folder = self.copy("gate_drv_slow_rise")
        data = folder / "gate_drv.dat"
        lines = data.read_text().splitlines()
        lines[300] = lines[300] + " 1.0"
        data.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(gate_edge.PostError, "columns"):
            gate_edge.figures(folder)
        folder = self.copy("gate_drv_slow_rise")
        (folder / "gate_drv.info").write_text("vdd = 1,8\n")
        with self.assertRaisesRegex(gate_edge.PostError, "garbled"):
            gate_edge.figures(folder)

    def test_script_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/post/gate_edge.py"), folder],
                                    capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*gate_drv\.info is missing")


if __name__ == "__main__":
    unittest.main()
