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
spec = importlib.util.spec_from_file_location("settle_post", ROOT / "benches/post/settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

# a rise with a 1 us time constant enters the 1% band after ln(100) us,
# a fall from 50% above with 2 us after 2 ln(50) us
RISE_US = math.log(100)
FALL_US = 2 * math.log(50)


class SettleTest(unittest.TestCase):
    def copy(self, case):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        shutil.copytree(CASES / case, folder.name, dirs_exist_ok=True)
        return Path(folder.name)

    def test_known_times_and_ratio(self):
        found = settle.figures(CASES / "settle_fast_first")
        self.assertAlmostEqual(found["vcm_settle_us"], RISE_US, delta=0.01)
        self.assertAlmostEqual(found["antp_settle_us"], FALL_US, delta=0.01)
        self.assertAlmostEqual(found["vcm_ratio"], 0.3, places=9)

    def test_worst_in_either_place(self):
        for case in ("settle_fast_first", "settle_slow_first"):
            with self.subTest(case=case):
                self.assertAlmostEqual(settle.figures(CASES / case)["bias_ready_us"], FALL_US, delta=0.01)

    def test_wrong_final_value_moves_the_time(self):
        folder = self.copy("settle_fast_first")
        info = folder / "settle.info"
        info.write_text(info.read_text().replace("final_vcm = 0.54", "final_vcm = 0.5"))
        with self.assertRaisesRegex(settle.PostError, "vcm.*too short"):
            settle.figures(folder)

    def test_short_run_fails(self):
        # 50 ns a line: antp is still outside the band at 6 us, and has settled only 0.6 us before 8.45 us
        for lines, pattern in ((120, "antp: the wave ends outside"), (170, "antp: .* too near the end")):
            with self.subTest(lines=lines):
                folder = self.copy("settle_fast_first")
                data = folder / "settle.dat"
                data.write_text("\n".join(data.read_text().splitlines()[:lines]) + "\n")
                with self.assertRaisesRegex(settle.PostError, pattern):
                    settle.figures(folder)

    def test_missing_inputs_fail(self):
        for name, pattern in (("settle.dat", "missing"), ("settle.info", "missing")):
            with self.subTest(name=name):
                folder = self.copy("settle_fast_first")
                (folder / name).unlink()
                with self.assertRaisesRegex(settle.PostError, pattern):
                    settle.figures(folder)

    def test_missing_node_or_final_fails(self):
        folder = self.copy("settle_fast_first")
        info = folder / "settle.info"
        info.write_text(info.read_text() + "final_rxp = 0.54\n")
        with self.assertRaisesRegex(settle.PostError, "rxp"):
            settle.figures(folder)
        info.write_text("vdd = 1.8\nstart_s = 1e-08\n")
        with self.assertRaisesRegex(settle.PostError, "final_"):
            settle.figures(folder)

    def test_garbled_inputs_fail(self):
        folder = self.copy("settle_fast_first")
        data = folder / "settle.dat"
        lines = data.read_text().splitlines()
        lines[40] = lines[40].replace("e-", "x-", 1)
        data.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(settle.PostError, "garbled"):
            settle.figures(folder)
        folder = self.copy("settle_fast_first")
        (folder / "settle.info").write_text("vdd = 1.8\nstart_s = soon\nfinal_vcm = 0.54\n")
        with self.assertRaisesRegex(settle.PostError, "garbled"):
            settle.figures(folder)

    def test_script_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/post/settle.py"), folder],
                                    capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*settle\.info is missing")


if __name__ == "__main__":
    unittest.main()
