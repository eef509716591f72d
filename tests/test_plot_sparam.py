import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plot_sparam.py"


class PlotSparamTest(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(SCRIPT), folder, str(Path(folder, "out.png"))],
                                    capture_output=True, text=True, timeout=60)
            self.assertEqual(result.returncode, 1)
            self.assertIn("no run folder", result.stderr)
            self.assertFalse(Path(folder, "out.png").exists())


if __name__ == "__main__":
    unittest.main()
