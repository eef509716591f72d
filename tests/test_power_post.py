import contextlib
import io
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

import power  # noqa: E402
from rfdata import PostError  # noqa: E402

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
# each device: its name, the end that its gate is built on, and the end built from its gate,
# so that every device's gate-source and gate-drain swings are set exactly, shared ends and all
ORDER = (
    ("txp", "antp", "txp"), ("txn", "antn", "txn"),
    ("rxp", "antp", "rxp"), ("rxn", "antn", "rxn"),
    ("seriesp", "antp", "midp"), ("seriesn", "antn", "midn"),
    ("innerp", "midp", "innerp"), ("innern", "midn", "innern"),
    ("outerp", "rxp", "outerp"), ("outern", "rxn", "outern"),
)
DEVICES = tuple(device for device, _, _ in ORDER)
TOLERANCE_DB = 0.01


def amplitude(available_dbm, loss_db, load_ohm=100.0):
    watts = 1e-3 * 10 ** ((available_dbm - loss_db) / 10)
    return math.sqrt(2 * load_ohm * watts)


class Bench:
    stem = "power"
    output = "ant"

    def __init__(self, loss_large=1.3, loss_small=0.8, large_dbm=17.0, small_dbm=-10.0, load_ohm=100.0,
                 cycles=30, measured=10, steps_per_period=200, start=0.0, stress=None, spike=0.0, settling=None):
        self.info = {
            "freq_hz": FREQUENCY, "large_dbm": large_dbm, "small_dbm": small_dbm,
            "load_ohm": load_ohm, "cycles": cycles, "measured_cycles": measured,
        }
        self.loss_large = loss_large
        self.loss_small = loss_small
        self.steps_per_period = steps_per_period
        self.start = start
        # peak gate-source and gate-drain swing of each device
        self.stress = stress or {device: (1.0, 0.8) for device in DEVICES}
        self.spike = spike
        # (k, tau): the large copy's fundamental at 1 + k exp(-t / tau) times its final peak
        self.settling = settling

    def time(self):
        step = PERIOD / self.steps_per_period
        end = self.info["cycles"] * PERIOD
        count = int(math.floor((end - self.start) / step + 1e-9)) + 1
        return end - step * np.arange(count)[::-1]

    def columns(self, fixed=None):
        # FIXED gives columns that replace what the devices would build
        fixed = fixed or {}
        time = self.time()
        omega = 2 * math.pi * FREQUENCY
        columns = {"time": time}
        window_start = time[-1] - self.info["measured_cycles"] * PERIOD

        for suffix, available, loss, phase in (
            ("", self.info["large_dbm"], self.loss_large, 0.7),
            ("_ref", self.info["small_dbm"], self.loss_small, -2.1),
        ):
            peak = amplitude(available, loss, self.info["load_ohm"])
            growth = 1.0
            if self.settling and not suffix:
                growth = 1 + self.settling[0] * np.exp(-time / self.settling[1])
            differential = (
                growth * peak * np.cos(omega * time + phase)
                + 0.1 * peak * np.cos(2 * omega * time + 1.0)
                + 0.2 * peak * np.cos(3 * omega * time + 0.4)
                + 0.05 * peak
            )
            # a startup burst before the window and a common-mode fundamental
            # that only a wrong window or a summed pair would pick up
            differential = differential + np.where(time < window_start - PERIOD, 0.3 * peak * np.sin(omega * time), 0)
            common = 0.3 + 0.35 * peak * np.cos(omega * time + 0.3) + 0.2 * peak * np.cos(2 * omega * time)
            columns[self.output + "p" + suffix] = common + differential / 2
            columns[self.output + "n" + suffix] = common - differential / 2

        # the antenna end is shared by the transmit, receive and series devices of a side
        for index, side in enumerate("pn"):
            columns["channel_ant" + side] = fixed.get("channel_ant" + side, 0.9 + 0.1 * index + 0.2 * np.sin(omega * time))
        for number, (device, anchor, free) in enumerate(ORDER):
            # crests fall on samples because the period is a whole number of steps
            crest = np.cos(omega * (time - time[0]))
            gate_source, gate_drain = self.stress[device]
            gate = fixed.get("gate_" + device, columns["channel_" + anchor] + gate_source * crest)
            drain = gate - gate_drain * np.cos(omega * (time - time[0]) + math.pi * (number % 2))
            columns["gate_" + device] = gate
            columns["channel_" + free] = fixed.get("channel_" + free, drain)
        if self.spike:
            early = len(time) // 10
            columns["gate_txp"][early] = columns["channel_antp"][early] + self.spike
            columns["channel_txp"][early] = columns["gate_txp"][early]
        return columns

    def write(self, folder, columns=None, names=None):
        columns = columns or self.columns()
        names = names or list(columns)
        lines = [" " + "".join(f"{name:<16}" for name in names)]
        for row in range(len(columns["time"])):
            lines.append(" " + " ".join(f"{columns[name][row]: .8e}" for name in names))
        Path(folder, f"{self.stem}.dat").write_text("\n".join(lines) + "\n")
        info = "".join(f"{name} = {value:g}\n" for name, value in self.info.items())
        Path(folder, f"{self.stem}.info").write_text(info)


def run_bench(bench, columns=None):
    with tempfile.TemporaryDirectory() as folder:
        bench.write(folder, columns)
        with contextlib.redirect_stdout(io.StringIO()):
            return power.main(folder)


def settled_loss(bench, start):
    # loss of the large copy read from START to the run's end, in closed form: the fundamental's
    # envelope integrated over the window, with the part at twice the carrier that it leaves
    info = bench.info
    growth, tau = bench.settling
    peak = amplitude(info["large_dbm"], bench.loss_large, info["load_ohm"])
    end = info["cycles"] * PERIOD
    omega = 2 * math.pi * FREQUENCY
    rate = 1 / tau + 2j * omega
    level = (end - start) + growth * tau * (math.exp(-start / tau) - math.exp(-end / tau))
    image = growth * (np.exp(-rate * start) - np.exp(-rate * end)) / rate
    voltage = peak * (np.exp(0.7j) * level + np.exp(-0.7j) * image) / (end - start)
    return info["large_dbm"] - 10 * math.log10(abs(voltage) ** 2 / (2 * info["load_ohm"]) / 1e-3)


def stress(peaks, low=(0.5, 0.4)):
    # every device at LOW but those given
    return {device: peaks.get(device, low) for device in DEVICES}


class KnownAnswers(unittest.TestCase):
    def test_loss_and_compression(self):
        figures = run_bench(Bench())
        self.assertAlmostEqual(figures["loss_large_db"], 1.3, delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["loss_small_db"], 0.8, delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["compression_db"], 0.5, delta=TOLERANCE_DB)

    def test_odd_start(self):
        figures = run_bench(Bench(start=1.37 * PERIOD + 0.41 * PERIOD / 200))
        self.assertAlmostEqual(figures["loss_large_db"], 1.3, delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["compression_db"], 0.5, delta=TOLERANCE_DB)

    def test_step_not_dividing_period(self):
        # the window then starts between samples, and a coarse step makes a
        # dropped partial step show above the tighter tolerance used here
        figures = run_bench(Bench(steps_per_period=37.3, start=0.29 * PERIOD))
        self.assertAlmostEqual(figures["loss_large_db"], 1.3, delta=1e-3)
        self.assertAlmostEqual(figures["loss_small_db"], 0.8, delta=1e-3)

    def test_expansion_gives_negative_compression(self):
        figures = run_bench(Bench(loss_large=0.6, loss_small=0.9, large_dbm=15.0, small_dbm=-20.0))
        self.assertAlmostEqual(figures["loss_large_db"], 0.6, delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["compression_db"], -0.3, delta=TOLERANCE_DB)

    def test_load_resistance_is_used(self):
        figures = run_bench(Bench(load_ohm=200.0))
        self.assertAlmostEqual(figures["loss_large_db"], 1.3, delta=TOLERANCE_DB)

    def test_gate_source_peak(self):
        peaks = {"txp": (1.7, 0.5), "txn": (1.2, 0.4), "rxp": (0.9, 1.1), "rxn": (0.3, 0.6)}
        figures = run_bench(Bench(stress=stress(peaks)))
        self.assertAlmostEqual(figures["vg_peak_v"], 1.7, delta=1e-6)
        self.assertAlmostEqual(figures["vg_peak_all_v"], 1.7, delta=1e-6)

    def test_gate_drain_peak(self):
        peaks = {"txp": (0.4, 0.5), "txn": (1.2, 0.4), "rxp": (0.9, 1.1), "rxn": (0.3, 1.8)}
        figures = run_bench(Bench(stress=stress(peaks)))
        self.assertAlmostEqual(figures["vg_peak_v"], 1.8, delta=1e-6)

    def test_every_device_counts(self):
        # each of the ten devices sets the peak alone, on either of its channel ends
        for device in DEVICES:
            for peak in ((1.9, 0.3), (0.3, 1.9)):
                with self.subTest(device=device, peak=peak):
                    figures = run_bench(Bench(stress=stress({device: peak}), cycles=12, measured=4, steps_per_period=50))
                    self.assertAlmostEqual(figures["vg_peak_v"], 1.9, delta=1e-6)

    def test_device_ends(self):
        ends = {gate: set(channels) for gate, *channels in power.DEVICES}
        self.assertEqual(ends, {"gate_" + device: {"channel_" + anchor, "channel_" + free} for device, anchor, free in ORDER})

    def test_asymmetric_gate_swing(self):
        # a bias 0.54 V from the gate gives 1.54 V on one side and 0.46 V on the other,
        # and the devices that share the fixed end follow it with their own small swing
        bench = Bench(stress={device: (0.3, 0.2) for device in DEVICES})
        crest = np.cos(2 * math.pi * FREQUENCY * (bench.time() - bench.time()[0]))
        for device, anchor, free in (("txp", "antp", "txp"), ("outern", "rxn", "outern"), ("innerp", "midp", "innerp")):
            for gate, bias in ((0.0, 0.54), (1.8, 1.26)):
                with self.subTest(device=device, gate=gate):
                    fixed = {"gate_" + device: np.full_like(crest, gate), "channel_" + anchor: bias + 1.0 * crest,
                             "channel_" + free: bias - 1.0 * crest}
                    figures = run_bench(bench, bench.columns(fixed))
                    self.assertAlmostEqual(figures["vg_peak_v"], 1.54, delta=1e-6)
                    self.assertAlmostEqual(figures["vg_peak_all_v"], 1.54, delta=1e-6)

    def test_peak_before_window(self):
        figures = run_bench(Bench(spike=2.5, start=0.37 * PERIOD / 200))
        self.assertAlmostEqual(figures["vg_peak_v"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["vg_peak_all_v"], 2.5, delta=1e-6)

    def test_settling_output(self):
        # the fundamental 1 + 2 exp(-t / 10 T) times its final peak: the last ten of thirty cycles
        # read 1.36 dB above the final value, one cycle more or less about 0.07 dB apart
        bench = Bench(settling=(2.0, 10 * PERIOD))
        figures = run_bench(bench)
        want = settled_loss(bench, 20 * PERIOD)
        self.assertAlmostEqual(want, 1.3 - 1.362, delta=0.001)
        self.assertAlmostEqual(figures["loss_large_db"], want, delta=1e-3)
        self.assertAlmostEqual(figures["compression_db"], want - 0.8, delta=1e-3)
        for start in (19 * PERIOD, 21 * PERIOD):
            self.assertGreater(abs(settled_loss(bench, start) - want), 0.05)

    def test_printed_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            Bench().write(folder)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                figures = power.main(folder)
        lines = output.getvalue().splitlines()
        self.assertEqual(
            [line.split(" = ")[0] for line in lines],
            ["loss_large_db", "loss_small_db", "compression_db", "vg_peak_v", "vg_peak_all_v"],
        )
        for line in lines:
            name, value = line.split(" = ")
            self.assertAlmostEqual(float(value), figures[name], delta=1e-4)

    def test_voltage_names(self):
        bench = Bench()
        columns = bench.columns()
        renamed = {("v(" + name + ")" if name.startswith("ant") else name): value for name, value in columns.items()}
        with tempfile.TemporaryDirectory() as folder:
            bench.write(folder, renamed)
            with contextlib.redirect_stdout(io.StringIO()):
                figures = power.main(folder)
        self.assertAlmostEqual(figures["compression_db"], 0.5, delta=TOLERANCE_DB)


class Faults(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)
        self.bench = Bench(cycles=12, measured=4, steps_per_period=50)
        self.bench.write(self.folder)

    def assertFails(self, pattern):
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaisesRegex(PostError, pattern):
            power.main(self.folder)

    def edit(self, name, change):
        path = self.folder / name
        path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")

    def replace_field(self, line, column, text):
        def change(lines):
            fields = lines[line].split()
            fields[column] = text
            return lines[:line] + [" ".join(fields)] + lines[line + 1:]

        self.edit("power.dat", change)

    def test_missing_data(self):
        (self.folder / "power.dat").unlink()
        self.assertFails("power.dat is missing")

    def test_missing_info(self):
        (self.folder / "power.info").unlink()
        self.assertFails("power.info is missing")

    def test_missing_info_name(self):
        self.edit("power.info", lambda lines: [line for line in lines if not line.startswith("measured_cycles")])
        self.assertFails("lacks measured_cycles")

    def test_garbled_info(self):
        self.edit("power.info", lambda lines: [line.replace("= 17", "= 17dBm") for line in lines])
        self.assertFails("garbled value '17dBm' for large_dbm")

    def test_missing_column(self):
        for name in ("channel_antn", "gate_seriesp", "channel_midn", "gate_innern", "channel_outerp"):
            with self.subTest(name=name):
                columns = self.bench.columns()
                del columns[name]
                self.bench.write(self.folder, columns)
                self.assertFails(f"0 columns named {name}")

    def test_garbled_number(self):
        self.replace_field(20, 2, "0.1.2")
        self.assertFails("garbled number '0.1.2'")

    def test_not_a_number(self):
        self.replace_field(30, 4, "NaN")
        self.assertFails("not finite in column antn_ref")

    def test_uneven_step(self):
        def shift(lines):
            fields = lines[40].split()
            fields[0] = f"{float(fields[0]) * (1 + 1e-3):.8e}"
            return lines[:40] + [" ".join(fields)] + lines[41:]

        self.edit("power.dat", shift)
        self.assertFails("not uniform")

    def test_short_run(self):
        self.edit("power.info", lambda lines: [line.replace("cycles = 12", "cycles = 20") for line in lines])
        self.assertFails("before 20 cycles")

    def test_too_few_measured_cycles_in_data(self):
        bench = Bench(cycles=12, measured=4, steps_per_period=50, start=9 * PERIOD)
        bench.write(self.folder)
        self.assertFails("fewer than 4")

    def test_measured_more_than_run(self):
        self.edit("power.info", lambda lines: [line.replace("measured_cycles = 4", "measured_cycles = 14") for line in lines])
        self.assertFails("measures 14 of only 12 cycles")

    def test_fractional_cycles(self):
        self.edit("power.info", lambda lines: [line.replace("measured_cycles = 4", "measured_cycles = 4.5") for line in lines])
        self.assertFails("whole number")


class CommandLine(unittest.TestCase):
    def run_script(self, arguments, folder_variable):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder_variable))
        return subprocess.run(
            [sys.executable, str(POST / "power.py"), *arguments],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )

    def test_folder_from_environment(self):
        with tempfile.TemporaryDirectory() as folder:
            Bench(cycles=12, measured=4, steps_per_period=50).write(folder)
            result = self.run_script([], folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 5)
        for line in lines:
            self.assertRegex(line, r"^[a-z_]+ = -?[0-9.]+(e[+-]?[0-9]+)?$")

    def test_argument_over_environment(self):
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as empty:
            Bench(cycles=12, measured=4, steps_per_period=50).write(folder)
            result = self.run_script([empty], folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1)
        self.assertRegex(result.stderr, r"^error: .*power\.info is missing")


if __name__ == "__main__":
    unittest.main()
