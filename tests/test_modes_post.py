import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "modes.py"
sys.path.insert(0, str(SCRIPT.parent))

specification = importlib.util.spec_from_file_location("modes", SCRIPT)
modes = importlib.util.module_from_spec(specification)
specification.loader.exec_module(modes)

VDD = 1.8
VCM = 0.648
CARRIER = 2.45e9
STEP = 10e-12
STOP = 300e-9
PERIOD = 5e-9
SOURCE = math.sqrt(2 * 100 * 1e-3)
ON = 0.8 * SOURCE
LEAK = 0.05 * SOURCE
TOLERANCE = 0.05


def ramp(time, centre, width):
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def logic(time, start, edges, width=0.2e-9):
    level = start * np.ones_like(time)
    for edge in edges:
        index = min(np.searchsorted(time, edge), len(time) - 1)
        level += (-1 if level[index] > 0.5 else 1) * ramp(time, edge, width)
    return VDD * level


def path(time, moves, start=LEAK):
    # each move (time, target, tau) heads from the present amplitude to the target
    amplitude = np.full_like(time, start)
    value = start
    moves = sorted(moves)
    for index, (moment, target, tau) in enumerate(moves):
        until = moves[index + 1][0] if index + 1 < len(moves) else np.inf
        inside = (time >= moment) & (time < until)
        amplitude[inside] = target + (value - target) * np.exp(-(time[inside] - moment) / tau)
        if np.isfinite(until):
            value = target + (value - target) * math.exp(-(until - moment) / tau)
    return amplitude


def expected_settle(pin, gate, tau, target=ON, start=LEAK):
    return (gate - pin + tau * math.log((target - start) / ((1 - 0.9) * target))) * 1e9


def synthesize(tau_first=4e-9, tau_second=2e-9, pin_first=100.3e-9, pin_second=200.3e-9,
               skew=0.0, fall_delay=10.3e-9, gap=12.5e-9, overlap_second=None,
               receive_level=ON, transmit_leak=LEAK, transmit_level=ON, receive_leak=LEAK,
               receive_dead=False, sleep_second=False, sleep_leak=False, glitch=False,
               vcm_start=VCM, vcm_bump=0.0):
    # the run selects transmit after reset, receive at pin_first and transmit again at pin_second
    # the new path rises from LEAK with its own time constant once its gate driver crosses vdd/2,
    # so its settling time is expected_settle(pin, gate, tau)
    time = np.round(np.arange(0.0, STOP + STEP / 2, STEP), 15)
    clock = np.zeros_like(time)
    for rise in np.arange(0.0, STOP, PERIOD):
        clock += ramp(time, rise, 0.1e-9) - ramp(time, rise + PERIOD / 2, 0.1e-9)
    clock *= VDD

    release = 20e-9
    gate_on = 25e-9
    fall_first = pin_first + fall_delay
    rise_first = fall_first + gap
    fall_second = pin_second + fall_delay
    rise_second = fall_second + (gap if overlap_second is None else -overlap_second)

    # pins
    table = {"time": time, "clk": clock}
    table["rst_n"] = logic(time, 0, [release])
    if sleep_second:
        table["tx"] = logic(time, 1, [pin_first])
        table["rx"] = logic(time, 0, [pin_first + skew])
        table["sleep"] = logic(time, 0, [pin_second])
    else:
        table["tx"] = logic(time, 1, [pin_first, pin_second + skew])
        table["rx"] = logic(time, 0, [pin_first + skew, pin_second])
        table["sleep"] = logic(time, 0, [])

    # gate drivers
    table["gtx"] = logic(time, 0, [gate_on, fall_first] + ([] if sleep_second else [rise_second]), 0.5e-9)
    grx_edges = [rise_first, fall_second]
    if glitch:
        grx_edges += [60e-9, 61e-9]
    table["grx"] = logic(time, 0, sorted(grx_edges), 0.5e-9)

    # rf envelopes
    fast = 1e-9
    transmit_moves = [(gate_on, ON, fast), (fall_first, transmit_leak, fast)]
    if not sleep_second:
        transmit_moves.append((rise_second, transmit_level, tau_second))
    receive_moves = [] if receive_dead else [(rise_first, receive_level, tau_first)]
    if not sleep_leak:
        receive_moves.append((fall_second, receive_leak, fast))
    carrier = np.sin(2 * np.pi * CARRIER * time + 0.7)
    for pair, moves in (("tx", transmit_moves), ("rx", receive_moves)):
        difference = path(time, moves) * carrier
        table[pair + "p"] = VCM + difference / 2
        table[pair + "n"] = VCM - difference / 2

    vcm = VCM + (vcm_start - VCM) * np.exp(-time / 2e-9)
    vcm += vcm_bump * np.exp(-(((time - 150e-9) / 1e-9) ** 2))
    table["vcm"] = vcm

    info = {"vdd": VDD, "vcm_op": VCM, "carrier_hz": CARRIER, "carrier_dbm": 0.0, "source_ohm": 100.0}
    return table, info


def write(folder, table, info, columns=modes.COLUMNS, rows=None):
    folder = Path(folder)
    with open(folder / "modes.info", "w") as handle:
        for name, value in info.items():
            handle.write(f"{name} = {value:.6e}\n")
    data = np.column_stack([table[name] for name in columns])
    if rows is not None:
        data = data[:rows]
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    (folder / "modes.dat").write_text("\n".join(lines) + "\n")


def short_case():
    table, info = synthesize()
    return {name: values[:2000] for name, values in table.items()}, info


class Measure(unittest.TestCase):

    def check_settle(self, results, number, expected):
        self.assertAlmostEqual(results[f"settle{number}_ns"], expected, delta=TOLERANCE)

    def test_first_change_slower(self):
        results = modes.measure(*synthesize(tau_first=4e-9, tau_second=2e-9))
        first = expected_settle(100.3e-9, 123.1e-9, 4e-9)
        second = expected_settle(200.3e-9, 223.1e-9, 2e-9)
        self.check_settle(results, 1, first)
        self.check_settle(results, 2, second)
        self.assertAlmostEqual(results["settle_ns"], first, delta=TOLERANCE)
        self.assertEqual(results["mode_faults"], 0)
        self.assertEqual(results["changes"], 2)
        self.assertAlmostEqual(results["edge1_ns"], 100.3, delta=0.01)
        self.assertAlmostEqual(results["edge2_ns"], 200.3, delta=0.01)
        self.assertAlmostEqual(results["gap1_ns"], 12.5, delta=0.01)
        self.assertAlmostEqual(results["gap2_ns"], 12.5, delta=0.01)
        self.assertAlmostEqual(results["clock_ns"], 5.0, delta=0.01)
        self.assertAlmostEqual(results["release_ns"], 20.0, delta=0.01)
        self.assertAlmostEqual(results["amplitude1_v"], ON, delta=0.002 * ON)
        self.assertAlmostEqual(results["isolation1_db"], 20 * math.log10(ON / LEAK), delta=0.05)

    def test_second_change_slower(self):
        results = modes.measure(*synthesize(tau_first=2e-9, tau_second=5e-9, fall_delay=8.1e-9))
        first = expected_settle(100.3e-9, 120.9e-9, 2e-9)
        second = expected_settle(200.3e-9, 220.9e-9, 5e-9)
        self.check_settle(results, 1, first)
        self.check_settle(results, 2, second)
        self.assertAlmostEqual(results["settle_ns"], second, delta=TOLERANCE)
        self.assertEqual(results["mode_faults"], 0)

    def test_edge_is_first_pin_to_move(self):
        results = modes.measure(*synthesize(skew=0.4e-9))
        self.assertAlmostEqual(results["edge1_ns"], 100.3, delta=0.01)
        self.assertAlmostEqual(results["edge2_ns"], 200.3, delta=0.01)
        self.check_settle(results, 1, expected_settle(100.3e-9, 123.1e-9, 4e-9))
        self.assertEqual(results["changes"], 2)

    def test_short_gap(self):
        results = modes.measure(*synthesize(gap=7.5e-9))
        self.assertAlmostEqual(results["gap1_ns"], 7.5, delta=0.01)
        self.assertEqual(results["faults_gap"], 2)
        self.assertEqual(results["mode_faults"], 2)
        self.check_settle(results, 1, expected_settle(100.3e-9, 118.1e-9, 4e-9))

    def test_short_gap_first_change_only(self):
        table, info = synthesize(gap=7.5e-9)
        reference, _ = synthesize()
        for name in ("gtx", "grx", "txp", "txn", "rxp", "rxn"):
            late = table["time"] > 150e-9
            table[name][late] = reference[name][late]
        results = modes.measure(table, info)
        self.assertEqual(results["faults_gap"], 1)
        self.assertEqual(results["faults_both_on"], 0)
        self.assertEqual(results["mode_faults"], 1)

    def test_overlapping_gates(self):
        results = modes.measure(*synthesize(overlap_second=2e-9))
        self.assertEqual(results["faults_both_on"], 1)
        self.assertEqual(results["faults_gap"], 1)
        self.assertAlmostEqual(results["gap2_ns"], -2.0, delta=0.01)
        self.assertEqual(results["mode_faults"], 2)

    def test_both_gates_on_from_start(self):
        for overlap, expected in ((None, 1), (2e-9, 2)):
            with self.subTest(overlap=overlap):
                table, info = synthesize(overlap_second=overlap)
                early = VDD * (1 - ramp(table["time"], 10e-9, 0.5e-9))
                for gate in ("gtx", "grx"):
                    table[gate] = np.maximum(table[gate], early)
                results = modes.measure(table, info)
                self.assertEqual(results["faults_both_on"], expected)
                self.assertEqual(results["mode_faults"], expected + (overlap is not None))

    def test_gate_glitch(self):
        results = modes.measure(*synthesize(glitch=True))
        self.assertEqual(results["faults_both_on"], 1)
        self.assertEqual(results["mode_faults"], 1)

    def test_dead_path(self):
        results = modes.measure(*synthesize(receive_dead=True, transmit_leak=ON))
        self.assertEqual(results["faults_wrong_path"], 1)
        self.assertEqual(results["mode_faults"], 1)
        self.assertAlmostEqual(results["settle1_ns"], 100.0, delta=0.01)
        self.assertAlmostEqual(results["settle2_ns"], 0.0, delta=0.01)
        self.assertAlmostEqual(results["settle_ns"], 100.0, delta=0.01)

    def test_lossy_path(self):
        results = modes.measure(*synthesize(receive_level=0.45 * SOURCE))
        self.assertEqual(results["faults_wrong_path"], 1)
        self.assertEqual(results["mode_faults"], 1)

    def test_loss_just_within(self):
        results = modes.measure(*synthesize(receive_level=0.55 * SOURCE))
        self.assertEqual(results["mode_faults"], 0)

    def test_source_level_in_volts(self):
        # 0 dBm from 100 ohm gives 0.447 V differential peak in a matched load, so 0.2 V is 7 dB down
        self.assertEqual(modes.measure(*synthesize(receive_level=0.2))["faults_wrong_path"], 1)
        self.assertEqual(modes.measure(*synthesize(receive_level=0.3))["faults_wrong_path"], 0)

    def test_poor_isolation(self):
        results = modes.measure(*synthesize(transmit_leak=0.25 * ON))
        self.assertEqual(results["faults_wrong_path"], 1)
        self.assertEqual(results["mode_faults"], 1)
        self.check_settle(results, 1, expected_settle(100.3e-9, 123.1e-9, 4e-9))

    def test_isolation_against_selected_path(self):
        # the leak is 16.5 dB under the source but only 12 dB under the lossy selected path
        leak, level = 0.15 * SOURCE, 0.6 * SOURCE
        self.assertLess(leak, 10 ** (-modes.ISOLATION_DB / 20) * SOURCE)
        cases = ((1, dict(receive_level=level, transmit_leak=leak)),
                 (2, dict(transmit_level=level, receive_leak=leak)))
        for number, values in cases:
            with self.subTest(change=number):
                results = modes.measure(*synthesize(**values))
                self.assertAlmostEqual(results[f"isolation{number}_db"], 20 * math.log10(level / leak), delta=0.05)
                self.assertAlmostEqual(results[f"amplitude{number}_v"], level, delta=0.002 * level)
                self.assertEqual(results["faults_wrong_path"], 1)
                self.assertEqual(results["mode_faults"], 1)

    def test_isolation_just_within(self):
        results = modes.measure(*synthesize(transmit_leak=0.17 * ON))
        self.assertEqual(results["mode_faults"], 0)

    def test_sleep(self):
        results = modes.measure(*synthesize(sleep_second=True))
        self.assertEqual(results["mode_faults"], 0)
        self.assertNotIn("settle2_ns", results)
        self.assertNotIn("gap2_ns", results)
        self.assertAlmostEqual(results["settle_ns"], expected_settle(100.3e-9, 123.1e-9, 4e-9), delta=TOLERANCE)

    def test_sleep_leak(self):
        results = modes.measure(*synthesize(sleep_second=True, sleep_leak=True))
        self.assertEqual(results["faults_wrong_path"], 1)

    def test_vcm_start(self):
        results = modes.measure(*synthesize(vcm_start=VCM + 0.08))
        self.assertAlmostEqual(results["vcm_start_v"], VCM + 0.08, delta=1e-6)
        self.assertEqual(results["faults_vcm"], 1)
        self.assertEqual(results["mode_faults"], 1)

    def test_vcm_bump(self):
        results = modes.measure(*synthesize(vcm_bump=0.06))
        self.assertAlmostEqual(results["vcm_excursion_v"], 0.06, delta=1e-3)
        self.assertEqual(results["faults_vcm"], 1)

    def test_vcm_within(self):
        results = modes.measure(*synthesize(vcm_start=VCM - 0.04, vcm_bump=0.04))
        self.assertEqual(results["faults_vcm"], 0)

    def test_no_change(self):
        table, info = synthesize()
        table["tx"] = VDD * np.ones_like(table["time"])
        table["rx"] = np.zeros_like(table["time"])
        with self.assertRaisesRegex(modes.PostError, "no mode change"):
            modes.measure(table, info)

    def test_interval_too_short(self):
        with self.assertRaisesRegex(modes.PostError, "too short"):
            modes.measure(*synthesize(pin_second=299.6e-9))

    def test_uneven_step(self):
        table, info = synthesize()
        table = {name: np.delete(values, 5000) for name, values in table.items()}
        with self.assertRaisesRegex(modes.PostError, "not uniform"):
            modes.measure(table, info)


class Files(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments, environment=None):
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                              capture_output=True, text=True, env=environment, timeout=60)

    def assertFails(self, pattern):
        result = self.run_script(str(self.path))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertRegex(result.stderr, pattern)

    def test_whole_run(self):
        write(self.path, *synthesize())
        environment = dict(os.environ, SIGNOFF_DIR=str(self.path))
        result = self.run_script(environment=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            self.assertNotIn(name, figures)
            figures[name] = float(value)
        self.assertAlmostEqual(figures["settle_ns"], expected_settle(100.3e-9, 123.1e-9, 4e-9), delta=TOLERANCE)
        self.assertEqual(figures["mode_faults"], 0)
        for name in ("faults_wrong_path", "faults_gap", "faults_both_on", "faults_vcm",
                     "vcm_start_v", "edge1_ns", "gap1_ns", "settle1_ns", "edge2_ns", "gap2_ns", "settle2_ns"):
            self.assertIn(name, figures)

    def test_spice_vector_names(self):
        table, info = short_case()
        table["rst_n"][:] = VDD
        table["tx"] = logic(table["time"], 1, [5e-9])
        table["rx"] = logic(table["time"], 0, [5e-9])
        labels = {name: name if name == "time" else f"v({name})" for name in modes.COLUMNS}
        write(self.path, {labels[name]: values for name, values in table.items()}, info,
              columns=[labels[name] for name in modes.COLUMNS])
        result = self.run_script(str(self.path))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("changes = 1", result.stdout)

    def test_missing_data(self):
        write(self.path, *short_case())
        (self.path / "modes.dat").unlink()
        self.assertFails("modes.dat")

    def test_missing_info(self):
        write(self.path, *short_case())
        (self.path / "modes.info").unlink()
        self.assertFails("modes.info")

    def test_missing_folder(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = self.run_script(environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_missing_column(self):
        write(self.path, *short_case(), columns=[name for name in modes.COLUMNS if name != "vcm"])
        self.assertFails("no column vcm")

    def test_missing_info_key(self):
        table, info = short_case()
        del info["vcm_op"]
        write(self.path, table, info)
        self.assertFails("lacks vcm_op")

    def test_garbled_number(self):
        write(self.path, *short_case())
        lines = (self.path / "modes.dat").read_text().splitlines()
        lines[100] = lines[100].replace("e-", "e-x", 1)
        (self.path / "modes.dat").write_text("\n".join(lines) + "\n")
        self.assertFails("garbled")

    def test_garbled_text(self):
        write(self.path, *short_case())
        with open(self.path / "modes.dat", "a") as handle:
            handle.write("Error: simulation interrupted\n")
        self.assertFails("has 3 columns, the header has 13")

    def test_short_row(self):
        write(self.path, *short_case())
        lines = (self.path / "modes.dat").read_text().splitlines()
        lines[50] = lines[50].rsplit(" ", 1)[0]
        (self.path / "modes.dat").write_text("\n".join(lines) + "\n")
        self.assertFails("line 51 has 12 columns, the header has 13")

    def test_garbled_info(self):
        write(self.path, *short_case())
        with open(self.path / "modes.info", "a") as handle:
            handle.write("carrier_hz 2.45e9\n")
        self.assertFails("modes.info")

    def test_nan(self):
        table, info = short_case()
        table["rxp"][700] = np.nan
        write(self.path, table, info)
        self.assertFails("not finite in column rxp")

    def test_nan_in_info(self):
        table, info = short_case()
        info["vcm_op"] = float("nan")
        write(self.path, table, info)
        self.assertFails("modes.info")

    def test_no_header(self):
        write(self.path, *short_case())
        lines = (self.path / "modes.dat").read_text().splitlines()
        (self.path / "modes.dat").write_text("\n".join(lines[1:]) + "\n")
        self.assertFails("header")

    def test_empty(self):
        write(self.path, *short_case())
        (self.path / "modes.dat").write_text("")
        self.assertFails("empty")


if __name__ == "__main__":
    unittest.main()
