import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/post/switch.py"
sys.path.insert(0, str(SCRIPT.parent))
specification = importlib.util.spec_from_file_location("switch_post", SCRIPT)
switch = importlib.util.module_from_spec(specification)
specification.loader.exec_module(switch)

VDD = 1.8
CARRIER = 2.5e9
STEP = 20e-12
STOP = 200e-9
NS = 1e-9
INFO = f"vdd = {VDD}\ncarrier_hz = {CARRIER:g}\ncarrier_dbm = 0\nsource_ohm = 100\n"

# each path: command rise and fall, then the envelope's lag and ramp width after each edge.
# a close is judged at 90% of the ramp and an open at 50%, so the fast path closes in
# 2 + 18 = 20 ns and opens in 1 + 2 = 3 ns, the slow one in 3 + 27 = 30 ns and 2 + 4 = 6 ns
FAST = {"close_lag": 2, "close_width": 20, "open_lag": 1, "open_width": 4}
SLOW = {"close_lag": 3, "close_width": 30, "open_lag": 2, "open_width": 8}
EDGES = {"tx": (20, 80), "rx": (100, 170)}
AMPLITUDE = {"tx": 0.5, "rx": 0.4}


def ramp(time, start, width):
    return np.clip((time - start) / width, 0.0, 1.0)


def path_columns(time, rise, fall, shape, amplitude, floor=0.0):
    # command crossing vdd/2 exactly at each edge, and a carrier whose envelope ramps after it
    command = VDD * (ramp(time, (rise - 0.05) * NS, 0.1 * NS) - ramp(time, (fall - 0.05) * NS, 0.1 * NS))
    envelope = amplitude * (ramp(time, (rise + shape["close_lag"]) * NS, shape["close_width"] * NS)
                            - (1 - floor) * ramp(time, (fall + shape["open_lag"]) * NS, shape["open_width"] * NS))
    plus = envelope / 2 * np.sin(2 * np.pi * CARRIER * time)
    return command, plus, -plus


def write_case(folder, tx_shape, rx_shape, rx_floor=0.0):
    time = np.arange(int(round(STOP / STEP)) + 1) * STEP
    tx_on, txp, txn = path_columns(time, *EDGES["tx"], tx_shape, AMPLITUDE["tx"])
    rx_on, rxp, rxn = path_columns(time, *EDGES["rx"], rx_shape, AMPLITUDE["rx"], rx_floor)
    rows = np.column_stack((time, tx_on, rx_on, txp, txn, rxp, rxn))
    np.savetxt(folder / "switch.dat", rows, fmt="%.9e", header=" ".join(switch.COLUMNS), comments="")
    (folder / "switch.info").write_text(INFO)
    return folder


class SwitchTest(unittest.TestCase):
    def folder(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        return Path(folder.name)

    def test_slower_path_in_either_place(self):
        cases = {
            "rx slower": (FAST, SLOW, {"tx_close_ns": 20, "tx_open_ns": 3, "rx_close_ns": 30, "rx_open_ns": 6}),
            "tx slower": (SLOW, FAST, {"tx_close_ns": 30, "tx_open_ns": 6, "rx_close_ns": 20, "rx_open_ns": 3}),
        }
        for case, (tx_shape, rx_shape, expected) in cases.items():
            with self.subTest(case=case):
                found = switch.figures(write_case(self.folder(), tx_shape, rx_shape))
                expected = {**expected, "close_ns": 30, "open_ns": 6}
                self.assertEqual(set(found), set(expected))
                for name, value in expected.items():
                    self.assertAlmostEqual(found[name], value, delta=0.01, msg=name)

    def test_path_that_stays_above_half_fails(self):
        folder = write_case(self.folder(), FAST, SLOW, rx_floor=0.6)
        with self.assertRaisesRegex(switch.PostError, r"the rx path does not fall to 50% after its command at 170\.00 ns"):
            switch.figures(folder)

    def test_missing_inputs_fail(self):
        for name in ("switch.dat", "switch.info"):
            with self.subTest(name=name):
                folder = write_case(self.folder(), FAST, SLOW)
                (folder / name).unlink()
                with self.assertRaisesRegex(switch.PostError, rf"{name} is missing"):
                    switch.figures(folder)

    def test_garbled_info_fails(self):
        folder = write_case(self.folder(), FAST, SLOW)
        (folder / "switch.info").write_text(INFO.replace("carrier_hz = 2.5e+09", "carrier_hz = 2.5 GHz"))
        with self.assertRaisesRegex(switch.PostError, "garbled value '2.5 GHz' for carrier_hz"):
            switch.figures(folder)

    def test_uneven_time_step_fails(self):
        folder = write_case(self.folder(), FAST, SLOW)
        data = folder / "switch.dat"
        lines = data.read_text().splitlines()
        del lines[500]
        data.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(switch.PostError, "not uniform"):
            switch.figures(folder)

    def test_script_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(SCRIPT), folder], capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*switch\.info is missing")


if __name__ == "__main__":
    unittest.main()
