import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_attenuation.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import plot_attenuation  # noqa: E402


def write_pad(folder, attenuation_db, reflection):
    # six single-ended ports, each differential pair driven in antiphase: a matched 12 dB pad
    # between ANT and RX and a differential reflection at both
    frequency = np.arange(2.4e9, 5.95e9, 0.1e9)
    s = np.zeros((6, 6), dtype=complex)
    through = 10 ** (-attenuation_db / 20)
    for (a, b), value in {((0, 4), through), ((1, 5), through)}:
        s[a, b] = s[b, a] = value
    for port in (0, 1, 4, 5):
        s[port, port] = reflection
    names = ["frequency"] + [f"s_{i + 1}_{j + 1}" for i in range(6) for j in range(6) for _ in (0, 1)]
    rows = []
    for f in frequency:
        row = [f]
        for i in range(6):
            for j in range(6):
                row += [s[i, j].real, s[i, j].imag]
        rows.append(row)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n"
    Path(folder, "sp_att.dat").write_text(text)


class PlotAttenuationTest(unittest.TestCase):
    def test_known_pad(self):
        with tempfile.TemporaryDirectory() as folder:
            write_pad(folder, 12.0, 0.1)
            ghz, attenuation, reflection_ant, reflection_rx = plot_attenuation.curves(Path(folder))
        self.assertAlmostEqual(ghz[0], 2.4, delta=1e-9)
        self.assertTrue(np.allclose(attenuation, 12.0, atol=1e-6))
        self.assertTrue(np.allclose(reflection_ant, -20.0, atol=1e-6))
        self.assertTrue(np.allclose(reflection_rx, -20.0, atol=1e-6))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(SCRIPT), folder, str(Path(folder, "out.png"))],
                                    capture_output=True, text=True, timeout=60)
            self.assertEqual(result.returncode, 1)
            self.assertIn("no run folder", result.stderr)
            self.assertFalse(Path(folder, "out.png").exists())


if __name__ == "__main__":
    unittest.main()
