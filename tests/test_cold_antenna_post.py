import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/post/cold_antenna.py"
sys.path.insert(0, str(SCRIPT.parent))
specification = importlib.util.spec_from_file_location("cold_antenna_post", SCRIPT)
cold_antenna = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cold_antenna)

from tests.test_power_post import DEVICES, ORDER  # noqa: E402

VDD = 1.98
NS = 1e-9
STEPS = {"attenuated_ns": 10.0, "break_ns": 15.0, "sleep_ns": 25.0}
NAMES = ["vg_peak_v", "vg_receive_v", "vg_overlap_v", "vg_sleep_v"]
LOW = 0.4


def phase_peaks(receive=None, overlap=None, sleep=None, switching=None):
    # the peak of each device in each phase, LOW where none is given
    chosen = {"receive": receive or {}, "overlap": overlap or {}, "switching": switching or {}, "sleep": sleep or {}}
    return {phase: {device: values.get(device, LOW) for device in DEVICES} for phase, values in chosen.items()}


def step(time, start, stop=None):
    level = np.clip((time - start * NS) / (0.1 * NS) + 0.5, 0, 1)
    if stop is not None:
        level -= np.clip((time - stop * NS) / (0.1 * NS) + 0.5, 0, 1)
    return VDD * level


def write(folder, peaks, steps=STEPS, inputs=None, end=35.0, drop=None, info_drop=None, extra_info=""):
    folder = Path(folder)
    time = np.round(np.arange(0, end * NS + 5e-12, 10e-12), 15)
    wave = {"time": time}
    wave["rxon"] = VDD - step(time, 15.0)
    wave["atton"] = step(time, 10.0, 25.0)
    wave["shon"] = step(time, 10.0, 25.0)
    wave.update(inputs(time) if inputs else {})

    # phases on the driver steps; the switching phase is the 5 ns after sleep, which only the whole run counts
    nanoseconds = time / NS
    bounds = {"receive": (0, 10), "overlap": (10, 25), "switching": (25, 30), "sleep": (30, np.inf)}
    crest = np.cos(2 * np.pi * time / (0.4 * NS))

    # each gate follows the end it is built on, and its other end swings by the device's peak
    for side in "pn":
        wave[f"channel_ant{side}"] = 0.6 + 0.1 * np.sin(2 * np.pi * time / (0.4 * NS))
    for device, anchor, free in ORDER:
        envelope = np.zeros_like(time)
        for phase, (start, stop) in bounds.items():
            envelope[(nanoseconds >= start) & (nanoseconds < stop)] = peaks[phase][device]
        wave[f"gate_{device}"] = wave[f"channel_{anchor}"].copy()
        wave[f"channel_{free}"] = wave[f"channel_{anchor}"] - envelope * crest

    if drop:
        del wave[drop]
    rows = np.column_stack(list(wave.values()))
    lines = [" ".join(wave)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "cold_antenna.dat").write_text("\n".join(lines) + "\n")
    info = {"vdd": VDD, "pant_dbm": 15.0, **steps}
    text = "".join(f"{name} = {value:g}\n" for name, value in info.items() if name != info_drop)
    (folder / "cold_antenna.info").write_text(text + extra_info)


class KnownAnswers(unittest.TestCase):
    def figures(self, peaks, **options):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, peaks, **options)
            return cold_antenna.figures(Path(folder))

    def test_each_phase(self):
        peaks = phase_peaks(receive={"rxp": 1.2}, overlap={"seriesp": 1.6}, switching={"txn": 1.9},
                            sleep={"innern": 0.9})
        found = self.figures(peaks)
        self.assertEqual(list(found), NAMES)
        self.assertAlmostEqual(found["vg_peak_v"], 1.9, places=6)
        self.assertAlmostEqual(found["vg_receive_v"], 1.2, places=6)
        self.assertAlmostEqual(found["vg_overlap_v"], 1.6, places=6)
        self.assertAlmostEqual(found["vg_sleep_v"], 0.9, places=6)

    def test_phases_in_both_orders(self):
        for receive, overlap in ((1.5, 1.1), (1.1, 1.5)):
            with self.subTest(receive=receive, overlap=overlap):
                found = self.figures(phase_peaks(receive={"outerp": receive}, overlap={"outerp": overlap}))
                self.assertAlmostEqual(found["vg_receive_v"], receive, places=6)
                self.assertAlmostEqual(found["vg_overlap_v"], overlap, places=6)
                self.assertAlmostEqual(found["vg_peak_v"], 1.5, places=6)

    def test_devices_in_both_orders(self):
        for first, second in (("innerp", "txp"), ("txp", "innerp"), ("outern", "seriesn")):
            with self.subTest(first=first, second=second):
                found = self.figures(phase_peaks(sleep={first: 1.3, second: 0.8}))
                self.assertAlmostEqual(found["vg_sleep_v"], 1.3, places=6)
                self.assertAlmostEqual(found["vg_peak_v"], 1.3, places=6)

    def test_every_device_counts(self):
        for device in DEVICES:
            with self.subTest(device=device):
                found = self.figures(phase_peaks(overlap={device: 1.7}))
                self.assertAlmostEqual(found["vg_overlap_v"], 1.7, places=6)

    def test_switching_only_in_the_whole_run(self):
        found = self.figures(phase_peaks(switching={"rxn": 2.2}))
        self.assertAlmostEqual(found["vg_peak_v"], 2.2, places=6)
        for name in NAMES[1:]:
            self.assertAlmostEqual(found[name], LOW, places=6)

    def test_phases_follow_the_info(self):
        # steps 2 ns later in both the inputs and the info move the receive phase's end
        steps = {"attenuated_ns": 12.0, "break_ns": 17.0, "sleep_ns": 25.0}

        def inputs(time):
            return {"rxon": VDD - step(time, 17.0), "atton": step(time, 12.0, 25.0), "shon": step(time, 12.0, 25.0)}

        found = self.figures(phase_peaks(overlap={"txp": 1.4}), steps=steps, inputs=inputs)
        self.assertAlmostEqual(found["vg_receive_v"], 1.4, places=6)
        self.assertAlmostEqual(found["vg_overlap_v"], 1.4, places=6)


class Faults(unittest.TestCase):
    def assertFails(self, pattern, **options):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, phase_peaks(), **options)
            with self.assertRaisesRegex(cold_antenna.PostError, pattern):
                cold_antenna.figures(Path(folder))

    def test_input_never_switched(self):
        for name, level in (("rxon", VDD), ("atton", 0.0), ("shon", 0.0)):
            with self.subTest(name=name):
                self.assertFails(f"{name} never switched",
                                 inputs=lambda time, name=name, level=level: {name: np.full_like(time, level)})

    def test_input_that_misses_a_step(self):
        cases = (
            ("shon", lambda time: {"shon": step(time, 10.0)}, "shon has its fall at none"),
            ("atton", lambda time: {"atton": step(time, 11.0, 25.0)}, "atton has its rise at 11.000"),
            ("rxon", lambda time: {"rxon": VDD - step(time, 15.0, 20.0)}, "rxon has its rise at 20.000"),
        )
        for name, inputs, pattern in cases:
            with self.subTest(name=name):
                self.assertFails(pattern, inputs=inputs)

    def test_times_out_of_order(self):
        for steps in ({"attenuated_ns": 10.0, "break_ns": 9.0, "sleep_ns": 25.0},
                      {"attenuated_ns": 10.0, "break_ns": 26.0, "sleep_ns": 25.0},
                      {"attenuated_ns": 15.0, "break_ns": 15.0, "sleep_ns": 25.0}):
            with self.subTest(steps=steps):
                self.assertFails("out of order", steps=steps)

    def test_times_outside_the_run(self):
        self.assertFails("outside the run", steps={"attenuated_ns": 0.0, "break_ns": 15.0, "sleep_ns": 25.0})
        self.assertFails("outside the run", end=29.0)

    def test_missing_inputs(self):
        for name in ("rxon", "shon", "gate_outern", "channel_midp"):
            with self.subTest(name=name):
                self.assertFails(f"0 columns named {name}", drop=name)
        for name in ("vdd", "sleep_ns"):
            with self.subTest(name=name):
                self.assertFails(f"lacks {name}", info_drop=name)
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(cold_antenna.PostError, "missing"):
            cold_antenna.figures(Path(folder))

    def test_garbled_info(self):
        self.assertFails("garbled value", extra_info="break_ns = 15ns\n")


class CommandLine(unittest.TestCase):
    def run_script(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_printed_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, phase_peaks(sleep={"rxn": 1.1}))
            result = self.run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], NAMES)
        self.assertEqual(lines[3], "vg_sleep_v = 1.1")

    def test_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*cold_antenna\.info is missing")


if __name__ == "__main__":
    unittest.main()
