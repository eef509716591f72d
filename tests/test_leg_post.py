import importlib.util
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
specification = importlib.util.spec_from_file_location("leg_post", ROOT / "benches/post/leg.py")
leg = importlib.util.module_from_spec(specification)
specification.loader.exec_module(leg)

FREQUENCY = np.linspace(2.4e9, 5.9e9, 36)


def series(impedance):
    s11 = impedance / (impedance + 100)
    s21 = 100 / (impedance + 100)
    return np.stack([np.stack([s11, s21], -1), np.stack([s21, s11], -1)], -2)


def write_two_port(path, scattering):
    names = ["frequency"] + [name for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2") for _ in range(2)]
    rows = [[frequency] + [part for value in s.reshape(-1) for part in (value.real, value.imag)] for frequency, s in zip(FREQUENCY, scattering)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def write_power(folder, ratio, drain, drain_ref, gate_peak=0.3, body_peak=0.35, step=2e-12):
    period = 1 / 2.45e9
    time = np.arange(0, 30 * period, step)
    time = time[: int(round(30 * period / step))]
    carrier = np.sin(2 * math.pi * 2.45e9 * time)
    wave = {
        "time": time,
        "s": 0.5 + 1.58 * carrier,
        "d": 0.5 + drain * carrier,
        "g": -1.08 + gate_peak + 0.0 * carrier,
        "body": -1.08 + body_peak + 0.0 * carrier,
        "s_ref": 0.5 + 0.05 * carrier,
        "d_ref": 0.5 + drain_ref * carrier,
    }
    # peaks are given over the source trough at -1.08 V, the lower channel terminal
    rows = np.column_stack(list(wave.values()))
    text = " ".join(wave) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n"
    Path(folder, f"leg_power_{ratio}").write_text(text)


class LegSparamTest(unittest.TestCase):
    def figures(self, on, off):
        with tempfile.TemporaryDirectory() as folder:
            write_two_port(Path(folder, "leg_on.dat"), on)
            write_two_port(Path(folder, "leg_off.dat"), off)
            return leg.sparam_figures(Path(folder))

    def test_known_resistor_and_capacitor(self):
        capacitance = 50e-15
        found = self.figures(series(np.full(36, 10.0 + 0j)), series(1 / (2j * math.pi * FREQUENCY * capacitance)))
        self.assertAlmostEqual(found["ron_ohm"], 10.0, places=6)
        self.assertAlmostEqual(found["coff_ff"], 50.0, places=4)
        self.assertAlmostEqual(found["il_leg_db"], 20 * math.log10(1.1), places=6)
        isolation = -20 * math.log10(abs(100 / (1 / (2j * math.pi * 5.9e9 * capacitance) + 100)))
        self.assertAlmostEqual(found["iso_leg_db"], isolation, places=6)

    def test_twice_the_resistor_is_seen(self):
        found = self.figures(series(np.full(36, 20.0 + 0j)), series(1 / (2j * math.pi * FREQUENCY * 50e-15)))
        self.assertAlmostEqual(found["ron_ohm"], 20.0, places=6)

    def test_swapped_sign_is_seen(self):
        on = series(np.full(36, 10.0 + 0j))
        on[:, 1, 0] *= -1
        on[:, 0, 1] *= -1
        found = self.figures(on, series(1 / (2j * math.pi * FREQUENCY * 50e-15)))
        self.assertNotAlmostEqual(found["ron_ohm"], 10.0, places=1)

    def test_missing_and_garbled_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_two_port(Path(folder, "leg_on.dat"), series(np.full(36, 10.0 + 0j)))
            with self.assertRaisesRegex(leg.PostError, "missing"):
                leg.sparam_figures(Path(folder))
            Path(folder, "leg_off.dat").write_text("frequency s_1_1\n1 2\n3 x\n")
            with self.assertRaises(leg.PostError):
                leg.sparam_figures(Path(folder))
            Path(folder, "leg_off.dat").write_text(Path(folder, "leg_on.dat").read_text().replace("e+00", "e+00 nan", 1))
            with self.assertRaises(leg.PostError):
                leg.sparam_figures(Path(folder))


class LegPowerTest(unittest.TestCase):
    THRESHOLDS = "vth_0 = 0.57\nvth_0.2 = 0.53\nvth_0.4 = 0.48\nvth_0.6 = 0.42\n"

    def test_known_leak_and_margin(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "leg_vth.info").write_text(self.THRESHOLDS)
            write_power(folder, "0.30", drain=0.1, drain_ref=0.05 * 2 * 0.1 / 1.58)
            found = leg.power_figures(Path(folder))
        self.assertAlmostEqual(found["vgs_peak_r30_v"], 0.3, places=6)
        self.assertAlmostEqual(found["vbody_peak_r30_v"], 0.35, places=6)
        self.assertAlmostEqual(found["vth_r30_v"], 0.53 - 0.75 * 0.05, places=6)
        self.assertAlmostEqual(found["margin_r30_v"], 0.53 - 0.75 * 0.05 - 0.3, places=6)
        # the reference copy passes twice as much as the large one, which puts the leak 6.02 dB down
        self.assertAlmostEqual(found["leak_r30_db"], -20 * math.log10(2), delta=0.01)

    def test_each_ratio_reported(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "leg_vth.info").write_text(self.THRESHOLDS)
            write_power(folder, "0.25", drain=0.1, drain_ref=0.05 * 0.1 / 1.58, gate_peak=0.4)
            write_power(folder, "0.36", drain=0.1, drain_ref=0.05 * 0.1 / 1.58, gate_peak=0.2)
            found = leg.power_figures(Path(folder))
        self.assertAlmostEqual(found["vgs_peak_r25_v"], 0.4, places=6)
        self.assertAlmostEqual(found["vgs_peak_r36_v"], 0.2, places=6)
        self.assertAlmostEqual(found["leak_r25_db"], 0.0, delta=0.01)

    def test_missing_thresholds_and_body_outside_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_power(folder, "0.30", drain=0.1, drain_ref=0.01)
            with self.assertRaisesRegex(leg.PostError, "missing"):
                leg.power_figures(Path(folder))
            Path(folder, "leg_vth.info").write_text("vth_0 = 0.57\nvth_0.2 = 0.53\n")
            with self.assertRaisesRegex(leg.PostError, "outside"):
                leg.power_figures(Path(folder))
            Path(folder, "leg_vth.info").write_text("vth_0 = garbled\n")
            with self.assertRaises(leg.PostError):
                leg.power_figures(Path(folder))


if __name__ == "__main__":
    unittest.main()
