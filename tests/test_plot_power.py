import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

spec = importlib.util.spec_from_file_location("plot_power", ROOT / "scripts" / "plot_power.py")
plot_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_power)

from rfdata import PostError  # noqa: E402


class PowerPoints(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "notrsw_model.table"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_table(self):
        self.path.write_text("# note\nfit_low_hz 2.4e9\npower.points 2\npower.dbm.0 -10\n"
                             "power.compression_db.0 0\npower.dbm.1 14\npower.compression_db.1 0.25\n")
        self.assertEqual(plot_power.read_power_points(self.path), [(-10.0, 0.0), (14.0, 0.25)])

    def test_incomplete_table_fails(self):
        self.path.write_text("power.dbm.0 -10\npower.compression_db.0 0\npower.dbm.1 14\n")
        with self.assertRaisesRegex(PostError, "no complete power table"):
            plot_power.read_power_points(self.path)

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(PostError, "missing"):
            plot_power.read_power_points(self.path)


class Scripts(unittest.TestCase):
    def test_missing_runs_fail(self):
        for script in ("plot_power.py", "plot_modes.py"):
            with tempfile.TemporaryDirectory() as folder:
                output = Path(folder, "out.png")
                result = subprocess.run([sys.executable, str(ROOT / "scripts" / script), folder + "/none", str(output)],
                                        capture_output=True, text=True, timeout=60)
                self.assertEqual(result.returncode, 1, script)
                self.assertIn("no run folder", result.stderr)
                self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
