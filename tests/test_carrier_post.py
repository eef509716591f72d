import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import carrier  # noqa: E402
from power import DEVICES  # noqa: E402
from rfdata import PostError  # noqa: E402

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
GATES = tuple(gate for gate, *_ in DEVICES)
CHANNELS = tuple(sorted({end for _, *ends in DEVICES for end in ends}))


def peak(available_dbm, loss_db, load_ohm=100.0):
    return math.sqrt(2 * load_ohm * 1e-3 * 10 ** ((available_dbm - loss_db) / 10))


def write_case(folder, txmode=1, attmode=0, pin=17.0, loss=1.3, leak=21.0, other=35.0, gate_peak=None, steps=200):
    """A run whose output pair carries pin - loss, whose leak pair carries pin - leak
    and whose third pair pin - other, with harmonics, an offset and a common mode."""
    time = np.arange(30 * steps + 1) * PERIOD / steps
    omega = 2 * math.pi * FREQUENCY
    output, leaky, third = ("ant", "rx", "tx") if txmode == 1 else ("rx", "tx", "ant")
    columns = {"time": time}
    for pair, level, phase in ((output, loss, 0.4), (leaky, leak, -1.2), (third, other, 2.0)):
        amplitude = peak(pin, level)
        differential = (amplitude * np.cos(omega * time + phase) + 0.2 * amplitude * np.cos(3 * omega * time)
                        + 0.05 * amplitude)
        common = 0.5 + 0.4 * amplitude * np.cos(omega * time + 0.3)
        columns[pair + "p"] = common + differential / 2
        columns[pair + "n"] = common - differential / 2
    gate_peak = gate_peak or {gate: 1.0 for gate in GATES}
    for name in CHANNELS:
        columns[name] = np.full_like(time, 0.5)
    crest = np.cos(omega * time)
    for gate in GATES:
        columns[gate] = 0.5 + gate_peak[gate] * crest
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.10e}" for name in names) for row in range(len(time))]
    Path(folder, "carrier.dat").write_text("\n".join(lines) + "\n")
    Path(folder, "carrier.info").write_text(
        f"freq_hz = {FREQUENCY}\npin_dbm = {pin}\ntxmode = {txmode}\nattmode = {attmode}\nload_ohm = 100\ncycles = 30\n"
        "measured_cycles = 10\n")


class KnownAnswers(unittest.TestCase):
    def run_case(self, **case):
        with tempfile.TemporaryDirectory() as name:
            write_case(name, **case)
            return carrier.figures(Path(name))

    def test_transmit_mode(self):
        figures = self.run_case(txmode=1, loss=1.3, leak=21.0)
        self.assertAlmostEqual(figures["loss_db"], 1.3, delta=0.01)
        self.assertAlmostEqual(figures["leak_db"], 21.0, delta=0.01)

    def test_receive_mode_reads_the_receive_pair(self):
        figures = self.run_case(txmode=0, pin=-10.0, loss=0.7, leak=24.0)
        self.assertAlmostEqual(figures["loss_db"], 0.7, delta=0.01)
        self.assertAlmostEqual(figures["leak_db"], 24.0, delta=0.01)

    def test_attenuated_mode_reads_the_receive_pair_and_the_transmit_leak(self):
        # ANT carries the source, so a swap of any two pairs reads 12.3, 30 or 45 dB elsewhere
        figures = self.run_case(txmode=0, attmode=1, pin=15.0, loss=12.3, leak=30.0, other=45.0)
        self.assertAlmostEqual(figures["loss_db"], 12.3, delta=0.01)
        self.assertAlmostEqual(figures["leak_db"], 30.0, delta=0.01)

    def test_stress_is_the_worst_device_either_order(self):
        for worst in (GATES[0], GATES[-1]):
            with self.subTest(worst=worst):
                gates = {gate: 0.8 for gate in GATES}
                gates[worst] = 1.6
                self.assertAlmostEqual(self.run_case(gate_peak=gates)["vg_peak_v"], 1.6, delta=1e-6)


class BadInput(unittest.TestCase):
    def test_missing_data(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(name)
            Path(name, "carrier.dat").unlink()
            with self.assertRaisesRegex(PostError, "missing"):
                carrier.figures(Path(name))

    def test_garbled_number(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(name)
            path = Path(name, "carrier.dat")
            lines = path.read_text().splitlines()
            lines[5] = lines[5].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaisesRegex(PostError, "garbled"):
                carrier.figures(Path(name))

    def test_unknown_mode(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(name)
            path = Path(name, "carrier.info")
            path.write_text(path.read_text().replace("txmode = 1", "txmode = 2"))
            with self.assertRaisesRegex(PostError, "txmode"):
                carrier.figures(Path(name))

    def test_unknown_attenuated_mode(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(name, txmode=0, attmode=1)
            path = Path(name, "carrier.info")
            path.write_text(path.read_text().replace("attmode = 1", "attmode = 0.5"))
            with self.assertRaisesRegex(PostError, "attmode = 0.5, expected 0 or 1"):
                carrier.figures(Path(name))

    def test_both_modes_at_once(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(name, txmode=1, attmode=1)
            with self.assertRaisesRegex(PostError, "txmode = 1 and attmode = 1"):
                carrier.figures(Path(name))

    def test_missing_attenuated_mode(self):
        # a run of a deck without the attenuated mode
        with tempfile.TemporaryDirectory() as name:
            write_case(name)
            path = Path(name, "carrier.info")
            path.write_text(path.read_text().replace("attmode = 0\n", ""))
            with self.assertRaisesRegex(PostError, "lacks attmode"):
                carrier.figures(Path(name))

    def test_short_run(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(name)
            path = Path(name, "carrier.dat")
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
            with self.assertRaisesRegex(PostError, "before 30 cycles"):
                carrier.figures(Path(name))


if __name__ == "__main__":
    unittest.main()
