import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class PlotLayout(unittest.TestCase):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "scripts/plot_layout.py"), *arguments],
                              capture_output=True, text=True, timeout=60)

    def test_missing_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(str(Path(folder) / "none.gds"), str(Path(folder) / "core.png"))
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse((Path(folder) / "core.png").exists())

    def test_wrong_arguments_fail(self):
        self.assertNotEqual(self.run_script().returncode, 0)


if __name__ == "__main__":
    unittest.main()
