import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
specification = importlib.util.spec_from_file_location("cold_post", ROOT / "benches/post/cold.py")
cold = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cold)

from tests.test_power_post import DEVICES, ORDER  # noqa: E402

FLAT = {device: 1.0 for device in DEVICES}


def write(folder, peaks, hot_peaks, switching=True, drop=None, swing=None):
    time = np.linspace(0, 30e-9, 301)
    wave = {"time": time, "txon": np.where(time < 4e-9, 1.8, 0.0) if switching else np.full_like(time, 1.8),
            "rxon": np.where(time < 19e-9, 0.0, 1.8)}
    bump = np.sin(np.linspace(0, np.pi, time.size))
    crest = np.cos(2 * np.pi * time / 2e-9)
    for suffix, table in (("", peaks), ("_hot", hot_peaks)):
        fixed = {}
        if swing and not suffix:
            # asymmetric swing on one device, whose antenna end the other devices on that side follow
            device, gate, bias = swing
            free = next(free for name, _, free in ORDER if name == device)
            fixed = {f"gate_{device}": np.full_like(time, gate), f"channel_ant{device[-1]}": bias + 1.0 * crest,
                     f"channel_{free}": bias - 1.0 * crest}
        copy = {f"channel_ant{side}": fixed.get(f"channel_ant{side}", np.full_like(time, 0.5)) for side in "pn"}

        # each gate follows the end it is built on, and its other end moves away by the device's peak
        for device, anchor, free in ORDER:
            copy[f"gate_{device}"] = fixed.get(f"gate_{device}", copy[f"channel_{anchor}"].copy())
            copy[f"channel_{free}"] = fixed.get(f"channel_{free}", copy[f"channel_{anchor}"] - table[device] * bump)
        wave.update({name + suffix: values for name, values in copy.items()})
    if drop:
        del wave[drop]
    rows = np.column_stack(list(wave.values()))
    Path(folder, "cold.dat").write_text(" ".join(wave) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


class ColdTest(unittest.TestCase):
    def figures(self, *args, **options):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *args, **options)
            return cold.figures(folder)

    def test_known_peaks(self):
        found = self.figures(dict(FLAT, txn=1.4), dict(FLAT, rxp=2.2))
        self.assertAlmostEqual(found["vg_peak_v"], 1.4, places=6)
        self.assertAlmostEqual(found["vg_peak_17dbm_v"], 2.2, places=6)

    def test_worst_in_either_place(self):
        self.assertAlmostEqual(self.figures(dict(FLAT, txp=1.7), FLAT)["vg_peak_v"], 1.7, places=6)
        self.assertAlmostEqual(self.figures(dict(FLAT, rxn=1.7), FLAT)["vg_peak_v"], 1.7, places=6)

    def test_every_device_counts(self):
        # each of the ten devices sets the peak alone, in either copy
        for device in DEVICES:
            with self.subTest(device=device):
                found = self.figures(dict(FLAT, **{device: 1.7}), dict(FLAT, **{device: 2.1}))
                self.assertAlmostEqual(found["vg_peak_v"], 1.7, places=6)
                self.assertAlmostEqual(found["vg_peak_17dbm_v"], 2.1, places=6)

    def test_asymmetric_gate_swing(self):
        # a bias 0.54 V from the gate gives 1.54 V on one side and 0.46 V on the other
        low = {device: 0.3 for device in DEVICES}
        for device in ("txp", "rxn", "seriesn"):
            for gate, bias in ((0.0, 0.54), (1.8, 1.26)):
                with self.subTest(device=device, gate=gate):
                    found = self.figures(low, FLAT, swing=(device, gate, bias))
                    self.assertAlmostEqual(found["vg_peak_v"], 1.54, places=6)
                    self.assertAlmostEqual(found["vg_peak_17dbm_v"], 1.0, places=6)

    def test_no_switching_fails(self):
        with self.assertRaisesRegex(cold.PostError, "never switched"):
            self.figures(FLAT, FLAT, switching=False)

    def test_missing_column_and_file_fail(self):
        with self.assertRaisesRegex(cold.PostError, "gate_rxn"):
            self.figures(FLAT, FLAT, drop="gate_rxn")
        with self.assertRaisesRegex(cold.PostError, "channel_outern_hot"):
            self.figures(FLAT, FLAT, drop="channel_outern_hot")
        with self.assertRaisesRegex(cold.PostError, "gate_seriesp"):
            self.figures(FLAT, FLAT, drop="gate_seriesp")
        with self.assertRaisesRegex(cold.PostError, "channel_antp_hot"):
            self.figures(FLAT, FLAT, drop="channel_antp_hot")
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(cold.PostError, "missing"):
            cold.figures(folder)


if __name__ == "__main__":
    unittest.main()
