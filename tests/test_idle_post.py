import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
specification = importlib.util.spec_from_file_location("idle_post", ROOT / "benches/post/idle.py")
idle = importlib.util.module_from_spec(specification)
specification.loader.exec_module(idle)

GATES = {"transmit": (1.8, 0.0), "receive": (0.0, 1.8), "off": (0.0, 0.0), "sleep": (0.0, 0.0)}


def info(currents, gates=GATES, vdd=1.8, extra=""):
    lines = [f"vdd = {vdd}"]
    for mode, current in currents.items():
        lines += [f"idd_{mode}_a = {current}", f"gtx_{mode}_v = {gates[mode][0]}", f"grx_{mode}_v = {gates[mode][1]}"]
    return "\n".join(lines) + "\n" + extra


class IdleTest(unittest.TestCase):
    def run_on(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                Path(folder, "idle.info").write_text(text)
            return idle.figures(folder)

    def test_known_currents(self):
        found = self.run_on(info({"transmit": -9e-6, "receive": -10e-6, "off": -8e-6, "sleep": -7e-6}))
        self.assertAlmostEqual(found["idd_transmit_ua"], 9.0, places=9)
        self.assertAlmostEqual(found["idd_ua"], 10.0, places=9)

    def test_worst_in_either_place(self):
        first = self.run_on(info({"transmit": -30e-6, "receive": -10e-6, "off": -8e-6, "sleep": -7e-6}))
        last = self.run_on(info({"transmit": -7e-6, "receive": -10e-6, "off": -8e-6, "sleep": -30e-6}))
        self.assertAlmostEqual(first["idd_ua"], 30.0, places=9)
        self.assertAlmostEqual(last["idd_ua"], 30.0, places=9)

    def test_sign_follows_the_source(self):
        found = self.run_on(info({"transmit": 9e-6, "receive": 9e-6, "off": 9e-6, "sleep": 9e-6}))
        self.assertLess(found["idd_ua"], 0)

    def test_mode_not_reached_fails(self):
        wrong = dict(GATES, receive=(1.8, 0.0))
        with self.assertRaisesRegex(idle.PostError, "receive"):
            self.run_on(info({"transmit": -9e-6, "receive": -9e-6, "off": -9e-6, "sleep": -9e-6}, wrong))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(idle.PostError, "missing"):
            self.run_on(None)

    def test_missing_mode_fails(self):
        with self.assertRaisesRegex(idle.PostError, "sleep"):
            self.run_on(info({"transmit": -9e-6, "receive": -9e-6, "off": -9e-6}))

    def test_garbled_and_nan_fail(self):
        currents = {"transmit": -9e-6, "receive": -9e-6, "off": -9e-6, "sleep": -9e-6}
        for extra in ("idd_extra_a = 1.2.3\n", "idd_extra_a = nan\n", "no equals sign here\n"):
            with self.subTest(extra=extra), self.assertRaises(idle.PostError):
                self.run_on(info(currents, extra=extra))

    def test_script_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/post/idle.py"), folder],
                                    capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*idle\.info is missing")


if __name__ == "__main__":
    unittest.main()
