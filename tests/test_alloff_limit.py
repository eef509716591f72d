import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import alloff_limit  # noqa: E402
from rfdata import PostError  # noqa: E402


def run(folder, name, power, peak, text=None):
    run = Path(folder) / name / "spec" / "cold_antenna" / f"x_pant_{power}"
    run.mkdir(parents=True)
    (run / "cold_antenna.info").write_text(f"vdd = 1.98\npant_dbm = {power}\n")
    (run / "post.log").write_text(text if text is not None else f"vg_peak_v = {peak}\nvg_sleep_v = {peak}\n")
    return str(Path(folder) / name)


class Crossing(unittest.TestCase):
    def test_known_crossing_in_either_order(self):
        # 1.96 V at +15 and 2.06 V at +16 reach 1.98 V at +15.2 dBm
        for points in ([(15, 1.96), (16, 2.06)], [(16, 2.06), (15, 1.96)]):
            self.assertAlmostEqual(alloff_limit.crossing(points), 15.2, delta=1e-9)

    def test_never_reached(self):
        self.assertIsNone(alloff_limit.crossing([(15, 1.5), (16, 1.6)]))

    def test_over_at_the_lowest(self):
        self.assertEqual(alloff_limit.crossing([(15, 2.0), (16, 2.1)]), float("-inf"))


class Runs(unittest.TestCase):
    def test_worst_corner_taken(self, capsys=None):
        with tempfile.TemporaryDirectory() as folder:
            folders = [run(folder, "tt_27C_1v80_15", 15, 1.90), run(folder, "tt_27C_1v80_16", 16, 2.00),
                       run(folder, "ss_85C_1v62_15", 15, 1.96), run(folder, "ss_85C_1v62_16", 16, 2.06)]
            from io import StringIO
            from contextlib import redirect_stdout
            out = StringIO()
            with redirect_stdout(out):
                alloff_limit.main(["alloff_limit.py"] + folders)
        self.assertIn("tt_27C_1v80: 1.98 V at 15.80 dBm", out.getvalue())
        self.assertIn("worst corner, first 10 ns of sleep: 1.98 V at 15.20 dBm", out.getvalue())

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            name = run(folder, "tt_27C_1v80_15", 15, 0, text="vg_sleep_v = high\n")
            with self.assertRaises(PostError):
                alloff_limit.sleep_peak(name)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(PostError):
                alloff_limit.sleep_peak(str(Path(folder) / "nokit_15"))


if __name__ == "__main__":
    unittest.main()
