import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
sys.path.insert(0, str(POST))

import att_power  # noqa: E402
from rfdata import PostError, run_folder  # noqa: E402
from tests.test_power_post import PERIOD, Bench, amplitude, stress  # noqa: E402

TOLERANCE_DB = 0.01
NAMES = ["loss_large_db", "loss_small_db", "compression_db", "vg_peak_v", "vg_peak_all_v"]


class AttenuatedBench(Bench):
    stem = "att_power"
    output = "rx"

    def __init__(self, loss_large=12.6, loss_small=12.2, large_dbm=15.0, **options):
        super().__init__(loss_large=loss_large, loss_small=loss_small, large_dbm=large_dbm, **options)

    def columns(self, fixed=None):
        # the antenna pair carries the source's own level, which the figures must never read
        columns = super().columns(fixed)
        omega = 2 * math.pi * 2.45e9
        for suffix, available in (("", self.info["large_dbm"]), ("_ref", self.info["small_dbm"])):
            peak = amplitude(available, 0.0)
            columns["antp" + suffix] = 0.3 + peak / 2 * np.cos(omega * columns["time"])
            columns["antn" + suffix] = 0.3 - peak / 2 * np.cos(omega * columns["time"])
        return columns


def figures_of(bench, columns=None):
    with tempfile.TemporaryDirectory() as folder:
        bench.write(folder, columns)
        return att_power.figures(run_folder(folder))


class KnownAnswers(unittest.TestCase):
    def test_loss_and_compression(self):
        figures = figures_of(AttenuatedBench())
        self.assertEqual(list(figures), NAMES)
        self.assertAlmostEqual(figures["loss_large_db"], 12.6, delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["loss_small_db"], 12.2, delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["compression_db"], 0.4, delta=TOLERANCE_DB)

    def test_expansion_gives_negative_compression(self):
        figures = figures_of(AttenuatedBench(loss_large=11.9, loss_small=12.3))
        self.assertAlmostEqual(figures["compression_db"], -0.4, delta=TOLERANCE_DB)

    def test_odd_start_and_step(self):
        figures = figures_of(AttenuatedBench(steps_per_period=37.3, start=0.29 * PERIOD))
        self.assertAlmostEqual(figures["loss_large_db"], 12.6, delta=1e-3)
        self.assertAlmostEqual(figures["loss_small_db"], 12.2, delta=1e-3)

    def test_load_resistance_is_used(self):
        # the same delivered power into twice the load has sqrt(2) more voltage
        figures = figures_of(AttenuatedBench(load_ohm=200.0))
        self.assertAlmostEqual(figures["loss_large_db"], 12.6, delta=TOLERANCE_DB)

    def test_pad_devices_set_the_peak(self):
        # the pad's devices and the receive leg, unequal in both orders
        for first, second in (("innern", "outerp"), ("outerp", "innern"), ("seriesp", "rxn")):
            with self.subTest(first=first, second=second):
                peaks = {first: (1.75, 0.3), second: (0.3, 1.55)}
                figures = figures_of(AttenuatedBench(stress=stress(peaks)))
                self.assertAlmostEqual(figures["vg_peak_v"], 1.75, delta=1e-6)
                self.assertAlmostEqual(figures["vg_peak_all_v"], 1.75, delta=1e-6)

    def test_peak_before_window(self):
        figures = figures_of(AttenuatedBench(spike=2.3, start=0.37 * PERIOD / 200))
        self.assertAlmostEqual(figures["vg_peak_v"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["vg_peak_all_v"], 2.3, delta=1e-6)


class Faults(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)
        self.bench = AttenuatedBench(cycles=12, measured=4, steps_per_period=50)
        self.bench.write(self.folder)

    def assertFails(self, pattern):
        with self.assertRaisesRegex(PostError, pattern):
            att_power.figures(self.folder)

    def test_missing_files(self):
        for name in ("att_power.dat", "att_power.info"):
            with self.subTest(name=name):
                self.bench.write(self.folder)
                (self.folder / name).unlink()
                self.assertFails(f"{name} is missing")

    def test_transmit_run_not_read(self):
        for name in ("att_power.dat", "att_power.info"):
            (self.folder / name).rename(self.folder / name.replace("att_power", "power"))
        self.assertFails("att_power.info is missing")

    def test_missing_column(self):
        for name in ("rxp", "rxn_ref", "gate_outern", "channel_innerp"):
            with self.subTest(name=name):
                columns = self.bench.columns()
                del columns[name]
                self.bench.write(self.folder, columns)
                self.assertFails(f"0 columns named {name}")

    def test_missing_info_name(self):
        path = self.folder / "att_power.info"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("load_ohm")))
        self.assertFails("lacks load_ohm")

    def test_garbled_number(self):
        path = self.folder / "att_power.dat"
        lines = path.read_text().splitlines()
        fields = lines[10].split()
        fields[3] = "1.2.3"
        lines[10] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("garbled number '1.2.3'")

    def test_no_power(self):
        columns = self.bench.columns()
        for name in ("rxp", "rxn"):
            columns[name] = np.full_like(columns["time"], 0.3)
        self.bench.write(self.folder, columns)
        self.assertFails("no power reaches the load")


class CommandLine(unittest.TestCase):
    def run_script(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, str(POST / "att_power.py")], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_printed_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            AttenuatedBench(cycles=12, measured=4, steps_per_period=50).write(folder)
            result = self.run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual([line.split(" = ")[0] for line in result.stdout.splitlines()], NAMES)

    def test_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*att_power\.info is missing")


if __name__ == "__main__":
    unittest.main()
