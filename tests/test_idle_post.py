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

GATES = {
    "transmit": (1.8, 0.0, 0.0, 1.8),
    "receive": (0.0, 1.8, 0.0, 0.0),
    "attenuated": (0.0, 0.0, 1.8, 1.8),
    "off": (0.0, 0.0, 0.0, 0.0),
    "sleep": (0.0, 0.0, 0.0, 0.0),
}
QUIET = {"transmit": -9e-6, "receive": -10e-6, "attenuated": -11e-6, "off": -8e-6, "sleep": -7e-6}


def info(currents, gates=GATES, vdd=1.8, extra=""):
    lines = [f"vdd = {vdd}"]
    for mode, current in currents.items():
        lines.append(f"idd_{mode}_a = {current}")
        lines += [f"{gate}_{mode}_v = {level}" for gate, level in zip(("gtx", "grx", "gatt", "gsh"), gates[mode])]
    return "\n".join(lines) + "\n" + extra


class IdleTest(unittest.TestCase):
    def run_on(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                Path(folder, "idle.info").write_text(text)
            return idle.figures(folder)

    def test_known_currents(self):
        found = self.run_on(info(QUIET))
        self.assertEqual(list(found), ["idd_transmit_ua", "idd_receive_ua", "idd_attenuated_ua", "idd_off_ua",
                                       "idd_sleep_ua", "idd_ua"])
        self.assertAlmostEqual(found["idd_transmit_ua"], 9.0, places=9)
        self.assertAlmostEqual(found["idd_attenuated_ua"], 11.0, places=9)
        self.assertAlmostEqual(found["idd_ua"], 11.0, places=9)

    def test_worst_in_either_place(self):
        for mode in ("transmit", "attenuated", "sleep"):
            with self.subTest(mode=mode):
                found = self.run_on(info(dict(QUIET, **{mode: -30e-6})))
                self.assertAlmostEqual(found["idd_ua"], 30.0, places=9)

    def test_attenuated_against_receive(self):
        # unequal in both orders, so neither mode's current stands in for the other
        first = self.run_on(info(dict(QUIET, receive=-20e-6, attenuated=-25e-6)))
        last = self.run_on(info(dict(QUIET, receive=-25e-6, attenuated=-20e-6)))
        self.assertAlmostEqual(first["idd_ua"], 25.0, places=9)
        self.assertAlmostEqual(first["idd_receive_ua"], 20.0, places=9)
        self.assertAlmostEqual(last["idd_ua"], 25.0, places=9)
        self.assertAlmostEqual(last["idd_attenuated_ua"], 20.0, places=9)

    def test_sign_follows_the_source(self):
        found = self.run_on(info({mode: 9e-6 for mode in GATES}))
        self.assertLess(found["idd_ua"], 0)

    def test_mode_not_reached_fails(self):
        cases = (("receive", (1.8, 0.0, 0.0, 0.0)), ("attenuated", (0.0, 1.8, 0.0, 0.0)),
                 ("attenuated", (0.0, 0.0, 1.8, 0.0)), ("transmit", (1.8, 0.0, 0.0, 0.0)),
                 ("receive", (0.0, 1.8, 0.0, 1.8)), ("sleep", (0.0, 0.0, 1.8, 1.8)))
        for mode, levels in cases:
            with self.subTest(mode=mode, levels=levels):
                with self.assertRaisesRegex(idle.PostError, f"^{mode}: "):
                    self.run_on(info(QUIET, dict(GATES, **{mode: levels})))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(idle.PostError, "missing"):
            self.run_on(None)

    def test_missing_mode_fails(self):
        for mode in ("sleep", "attenuated"):
            with self.subTest(mode=mode):
                with self.assertRaisesRegex(idle.PostError, f"idd_{mode}_a"):
                    self.run_on(info({name: current for name, current in QUIET.items() if name != mode}))

    def test_missing_gate_level_fails(self):
        text = "".join(line + "\n" for line in info(QUIET).splitlines() if not line.startswith("gsh_receive"))
        with self.assertRaisesRegex(idle.PostError, "gsh_receive_v"):
            self.run_on(text)

    def test_garbled_and_nan_fail(self):
        currents = QUIET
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
