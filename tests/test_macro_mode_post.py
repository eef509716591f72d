import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
spec = importlib.util.spec_from_file_location("macro_mode_post", ROOT / "benches/post/macro_mode.py")
macro_mode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_mode)

VDD = 1.8
TIME = np.arange(0, 64e-9 + 1e-12, 20e-12)


def ramp(start, stop, rising, vdd=VDD):
    # a linear edge from start to stop, in seconds
    fraction = np.clip((TIME - start) / (stop - start), 0, 1)
    return vdd * (fraction if rising else 1 - fraction)


def write_run(folder, grx, gtx, vdd=VDD, vdd_line=None):
    # the pins change at 30.3 ns, the receive rail was high from reset
    folder = Path(folder)
    (folder / "macro_mode.info").write_text(vdd_line or f"vdd = {vdd}\n")
    columns = [TIME, ramp(30.25e-9, 30.35e-9, True, vdd), ramp(30.25e-9, 30.35e-9, False, vdd), gtx, grx]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (folder / "macro_mode.dat").write_text("time tx rx gtx grx\n" + rows + "\n")
    return folder


class KnownAnswers(unittest.TestCase):
    def run_case(self, grx, gtx, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            return macro_mode.figures(write_run(folder, grx, gtx, **keywords))

    def test_release_and_command(self):
        # the receive rail falls over 45.3 to 45.8 ns (10% at 45.75), the transmit rail rises over
        # 55.4 to 56.4 ns (90% at 56.3), the pins at 30.3 ns
        found = self.run_case(ramp(45.3e-9, 45.8e-9, False), ramp(55.4e-9, 56.4e-9, True))
        self.assertAlmostEqual(found["release_ns"], 15.45, delta=0.01)
        self.assertAlmostEqual(found["command_ns"], 26.0, delta=0.01)
        self.assertAlmostEqual(found["gap_ns"], 10.35, delta=0.01)

    def test_slower_rail_edge_moves_only_its_figure(self):
        found = self.run_case(ramp(45.3e-9, 47.3e-9, False), ramp(55.4e-9, 55.9e-9, True))
        self.assertAlmostEqual(found["release_ns"], 16.8, delta=0.01)
        self.assertAlmostEqual(found["command_ns"], 25.55, delta=0.01)

    def test_levels_follow_the_supply(self):
        found = self.run_case(ramp(45.3e-9, 45.8e-9, False, 1.62), ramp(55.4e-9, 56.4e-9, True, 1.62), vdd=1.62)
        self.assertAlmostEqual(found["command_ns"], 26.0, delta=0.01)


class Failures(unittest.TestCase):
    def check(self, message, grx, gtx, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(macro_mode.PostError, message):
                macro_mode.figures(write_run(folder, grx, gtx, **keywords))

    def test_transmit_never_closes(self):
        self.check("transmit gate rail crosses .* 0 times", ramp(45.3e-9, 45.8e-9, False), np.zeros_like(TIME))

    def test_transmit_before_receive_opens(self):
        self.check("rises before the receive gate rail falls", ramp(55.3e-9, 55.8e-9, False), ramp(45.4e-9, 46.4e-9, True))

    def test_receive_rail_before_its_pin(self):
        self.check("falls before the RX pin", ramp(20.3e-9, 20.8e-9, False), ramp(55.4e-9, 56.4e-9, True))

    def test_receive_rail_bounces(self):
        grx = ramp(45.3e-9, 45.8e-9, False) + ramp(50e-9, 50.5e-9, True) - ramp(52e-9, 52.5e-9, True)
        self.check("receive gate rail crosses .* 2 times", grx, ramp(55.4e-9, 56.4e-9, True))

    def test_transmit_rail_short_of_90_percent(self):
        self.check("never reaches 90% of VDD", ramp(45.3e-9, 45.8e-9, False), 0.85 * ramp(55.4e-9, 56.4e-9, True))

    def test_garbled_supply(self):
        self.check("garbled value", ramp(45.3e-9, 45.8e-9, False), ramp(55.4e-9, 56.4e-9, True), vdd_line="vdd = 1.8x\n")

    def test_missing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(macro_mode.PostError, "missing"):
                macro_mode.figures(Path(folder))


if __name__ == "__main__":
    unittest.main()
