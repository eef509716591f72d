import contextlib
import importlib.util
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

import sparam  # noqa: E402
from icarus import compile_bench, run_bench  # noqa: E402
from rfdata import PostError  # noqa: E402

# element impedance laws of a made-up switch: on legs 4 ohm rising with frequency,
# off legs 30 fF, shunts of a few tens of fF with some loss
KNOWN = {
    "tx": {"series_ant_tx": (4.0, 2e-20, 50e-12, 0.0), "series_ant_rx": (0.5, 0.0, 0.0, 1 / 30e-15),
           "series_tx_rx": (20.0, 0.0, 0.0, 1 / 3e-15), "shunt_ant": (300.0, 0.0, 0.0, 1 / 60e-15),
           "shunt_tx": (500.0, 0.0, 0.0, 1 / 40e-15), "shunt_rx": (450.0, 0.0, 0.0, 1 / 35e-15)},
}
KNOWN["rx"] = {
    "series_ant_tx": KNOWN["tx"]["series_ant_rx"], "series_ant_rx": KNOWN["tx"]["series_ant_tx"],
    "series_tx_rx": KNOWN["tx"]["series_tx_rx"], "shunt_ant": KNOWN["tx"]["shunt_ant"],
    "shunt_tx": KNOWN["tx"]["shunt_rx"], "shunt_rx": KNOWN["tx"]["shunt_tx"],
}
# a 12 dB pi pad of 186.5 ohm and two 167.1 ohm shunts, less lossy by the off legs around it
KNOWN["att"] = {
    "series_ant_tx": KNOWN["tx"]["series_ant_rx"], "series_ant_rx": (186.5, 1e-19, 0.0, 1 / 40e-15),
    "series_tx_rx": KNOWN["tx"]["series_tx_rx"], "shunt_ant": (167.1, 0.0, 0.0, 1 / 500e-15),
    "shunt_tx": KNOWN["tx"]["shunt_rx"], "shunt_rx": (167.1, 0.0, 10e-12, 0.0),
}


def network(laws, frequency):
    omega = 2 * math.pi * frequency
    y = np.zeros((3, 3), dtype=complex)
    for name, (r0, r2, inductance, elastance) in laws.items():
        value = 1 / (r0 + r2 * frequency**2 + 1j * (omega * inductance - elastance / omega))
        if name in model.SERIES:
            i, j = model.SERIES[name]
            y[i, i] += value
            y[j, j] += value
            y[i, j] -= value
            y[j, i] -= value
        else:
            y[model.SHUNT[name], model.SHUNT[name]] += value
    identity = np.eye(3)
    return (identity - 100 * y) @ np.linalg.inv(identity + 100 * y)


def mixed_of(laws, frequency):
    mixed = np.zeros((len(frequency), 6, 6), dtype=complex)
    for index, value in enumerate(frequency):
        mixed[index, :3, :3] = network(laws, value)
    return mixed


FREQUENCY = np.linspace(2.4e9, 5.9e9, 36)


class Fit(unittest.TestCase):
    def check_laws(self, found, mode="tx"):
        for name, law in KNOWN[mode].items():
            for got, want, scale in zip(found[name], law, (1.0, 1e-20, 1e-12, 1e12)):
                self.assertAlmostEqual(got / scale, want / scale, delta=1e-6 * max(1.0, abs(want / scale)), msg=name)

    def test_recovers_element_laws(self):
        found, band = model.fit(FREQUENCY, mixed_of(KNOWN["tx"], FREQUENCY))
        self.check_laws(found)
        self.assertEqual(band, (2.4e9, 5.9e9))

    def test_recovers_the_pad(self):
        found, _ = model.fit(FREQUENCY, mixed_of(KNOWN["att"], FREQUENCY))
        self.check_laws(found, "att")

    def test_spot_is_not_fitted(self):
        # a wild 5.8 GHz point leaves the fit untouched, so the fit never sees the compared spot
        mixed = mixed_of(KNOWN["tx"], FREQUENCY)
        spot = int(np.argmin(np.abs(FREQUENCY - 5.8e9)))
        mixed[spot, :3, :3] = network(KNOWN["rx"], 5.8e9)
        found, _ = model.fit(FREQUENCY, mixed)
        self.check_laws(found)

    def test_missing_band_edge_fails(self):
        frequency = np.linspace(2.5e9, 5.9e9, 35)
        with self.assertRaisesRegex(PostError, "no point at 2.4 GHz"):
            model.fit(frequency, mixed_of(KNOWN["tx"], frequency))


class Figures(unittest.TestCase):
    MODEL = {"il_tx_db": 1.0, "il_rx_db": 1.4, "iso_db": 20.0, "iso_sweep_db": 21.0, "iso_top_db": 19.5, "settle_tx_ns": 27.0,
             "settle_rx_ns": 28.0, "settle_att_ns": 26.5, "small_loss_db": 1.1, "p1db_dbm": 24.2, "p1db_above_table": 0,
             "il_att_db": 12.3, "att_top_dbm": 15.0, "att_compression_top_db": 0.4}

    def test_model_below_the_transistors_reads_positive(self):
        figures = model.agreement(self.MODEL, {"loss_db": 0.5}, {"loss_db": 1.4})
        self.assertAlmostEqual(figures["il_tx_error_db"], 0.5)
        self.assertAlmostEqual(figures["il_error_db"], 0.5)

    def test_model_above_the_transistors_reads_the_magnitude(self):
        figures = model.agreement(self.MODEL, {"loss_db": 1.5}, {"loss_db": 1.4})
        self.assertAlmostEqual(figures["il_tx_error_db"], -0.5)
        self.assertAlmostEqual(figures["il_error_db"], 0.5)

    def test_receive_error_uses_the_receive_loss(self):
        figures = model.agreement(self.MODEL, {"loss_db": 1.0}, {"loss_db": 1.1})
        self.assertAlmostEqual(figures["il_rx_error_db"], 0.3)
        self.assertAlmostEqual(figures["il_error_db"], 0.3)
        self.assertAlmostEqual(figures["transistor_il_rx_db"], 1.1)
        self.assertAlmostEqual(figures["transistor_il_tx_db"], 1.0)

    def test_switching_delays_under_their_keys(self):
        delays = {"tx_close_ns": 2.1, "rx_close_ns": 2.9, "tx_open_ns": 0.4, "rx_open_ns": 0.6,
                  "close_ns": 2.9, "open_ns": 0.6}
        figures = model.switch_figures(delays, self.MODEL)
        for name, value in delays.items():
            self.assertEqual(figures[name], value, msg=name)
        self.assertEqual(figures["model_settle_ns"], 28.0)

    def test_settle_is_the_slowest_path(self):
        delays = {"tx_close_ns": 2.1, "rx_close_ns": 2.9, "tx_open_ns": 0.4, "rx_open_ns": 0.6,
                  "close_ns": 2.9, "open_ns": 0.6}
        for settle in ("settle_tx_ns", "settle_rx_ns", "settle_att_ns"):
            with self.subTest(slowest=settle):
                figures = model.switch_figures(delays, dict(self.MODEL, **{settle: 31.0}))
                self.assertEqual(figures["model_settle_ns"], 31.0)

    def test_attenuated_loss_against_the_transistors(self):
        # model 12.3 dB against 12.0 and 12.6 dB: the error keeps its sign
        small = {"loss_db": 12.0, "leak_db": 30.0}
        rows = [(-10, 0.0), (15, 0.4)]
        points = [(15, True, {"loss_db": 12.4, "leak_db": 29.0, "vg_peak_v": 1.2})]
        below = model.attenuated_figures(self.MODEL, rows, points, small)
        self.assertAlmostEqual(below["il_att_error_db"], 0.3)
        self.assertEqual(below["model_il_att_db"], 12.3)
        self.assertEqual(below["transistor_il_att_db"], 12.0)
        above = model.attenuated_figures(self.MODEL, rows, points, dict(small, loss_db=12.6))
        self.assertAlmostEqual(above["il_att_error_db"], -0.3)
        self.assertAlmostEqual(below["att_compression_15dbm_db"], 0.4)
        self.assertEqual(below["model_att_top_dbm"], 15.0)
        self.assertEqual(below["model_att_compression_top_db"], 0.4)

    def test_unfinished_attenuated_run_keeps_the_table_going(self):
        # finish pattern yes, no, yes: +10 dBm is dropped, +15 dBm stays the top
        small = {"loss_db": 12.0, "leak_db": 30.0}
        points = [(5, True, {"loss_db": 12.05, "leak_db": 30.0, "vg_peak_v": 1.0}),
                  (10, False, None),
                  (15, True, {"loss_db": 12.9, "leak_db": 29.0, "vg_peak_v": 1.5})]
        rows = model.attenuated_rows(small, points)
        self.assertEqual([row[0] for row in rows], [-10, 5, 15])
        self.assertAlmostEqual(rows[1][1], 0.05)
        self.assertAlmostEqual(rows[2][1], 0.9)
        figures = model.attenuated_figures(self.MODEL, rows, points, small)
        self.assertEqual(figures["att_table_top_dbm"], 15)
        self.assertEqual(figures["att_runs_unfinished"], 1)
        self.assertEqual(figures["att_power_10dbm_finished"], 0)
        self.assertEqual(figures["att_power_15dbm_finished"], 1)
        self.assertNotIn("att_compression_10dbm_db", figures)
        self.assertAlmostEqual(figures["att_compression_15dbm_db"], 0.9)

    def test_top_run_unfinished(self):
        small = {"loss_db": 12.0, "leak_db": 30.0}
        points = [(5, True, {"loss_db": 12.05, "leak_db": 30.0, "vg_peak_v": 1.0}), (15, False, None)]
        rows = model.attenuated_rows(small, points)
        figures = model.attenuated_figures(self.MODEL, rows, points, small)
        self.assertEqual(figures["att_table_top_dbm"], 5)
        self.assertNotIn("att_compression_15dbm_db", figures)


    def test_unfinished_run_keeps_the_table_going(self):
        # finish pattern yes, yes, no, yes: the fourth point stays, the third is dropped
        small = {"loss_db": 1.0, "leak_db": 20.0}
        points = [(14, True, {"loss_db": 1.1, "leak_db": 19.9, "vg_peak_v": 1.5}),
                  (16, True, {"loss_db": 1.2, "leak_db": 19.8, "vg_peak_v": 1.6}),
                  (18, False, None),
                  (19, True, {"loss_db": 2.5, "leak_db": 19.0, "vg_peak_v": 2.1})]
        rows = model.table_rows(small, points)
        self.assertEqual([row[0] for row in rows], [-10, 14, 16, 19])
        self.assertAlmostEqual(rows[-1][1], 1.5)
        self.assertAlmostEqual(rows[-1][2], 1.0)
        figures = model.power_figures(self.MODEL, rows, points, small, {"loss_db": 1.05}, {"loss_db": 1.0})
        self.assertEqual(figures["power_18dbm_finished"], 0)
        self.assertEqual(figures["power_19dbm_finished"], 1)
        self.assertEqual(figures["power_runs_unfinished"], 1)
        self.assertEqual(figures["table_top_dbm"], 19)
        self.assertNotIn("compression_18dbm_db", figures)
        self.assertAlmostEqual(figures["receive_compression_db"], 0.05)
        # gate stress crosses 1.98 V between 16 and 19 dBm
        self.assertAlmostEqual(figures["stress_limit_dbm"], 16 + 3 * 0.38 / 0.5)

    def test_p1db_only_from_a_crossing(self):
        rows = [(-10, 0.0, 0.0), (14, 0.2, 0.0)]
        points = [(14, True, {"loss_db": 1.2, "leak_db": 20.0, "vg_peak_v": 1.5})]
        small = {"loss_db": 1.0, "leak_db": 20.0}
        inside = model.power_figures(self.MODEL, rows, points, small, small, small)
        self.assertEqual(inside["p1db_dbm"], 24.2)
        self.assertNotIn("p1db_lower_bound_dbm", inside)
        above = model.power_figures(dict(self.MODEL, p1db_dbm=14.0, p1db_above_table=1), rows, points, small,
                                    small, small)
        self.assertNotIn("p1db_dbm", above)
        self.assertEqual(above["p1db_lower_bound_dbm"], 14.0)


class Runs(unittest.TestCase):
    RUNS = [("small_tx", 2.45e9, -10, 1, 0), ("att_15dbm", 2.45e9, 15, 0, 1), ("power_16dbm", 2.45e9, 16, 1, 0),
            ("small_att", 2.45e9, -10, 0, 1), ("power_14dbm", 2.45e9, 14, 1, 0), ("receive", 2.45e9, 10, 0, 0),
            ("att_10dbm", 2.45e9, 10, 0, 1)]

    def test_highest_power_first_in_either_order(self):
        want = ["power_16dbm", "att_15dbm", "power_14dbm", "receive", "att_10dbm", "small_tx", "small_att"]
        for runs in (self.RUNS, self.RUNS[::-1]):
            order = [run[0] for run in model.run_order(runs)]
            self.assertEqual(order[:3], want[:3])
            self.assertEqual(set(order[3:5]), set(want[3:5]))
            self.assertEqual(order[5:], want[5:])

    def write(self, folder, text):
        (folder / "carrier.info").write_text(text)

    INFO = "freq_hz = 2450000000\npin_dbm = 15\ntxmode = 0\nattmode = 1\nload_ohm = 100\ncycles = 30\nmeasured_cycles = 10\n"

    def test_run_as_asked(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), self.INFO)
            model.check_run(Path(name), 2.45e9, 15, 0, 1)

    def test_other_mode_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), self.INFO)
            with self.assertRaisesRegex(PostError, "attmode 1, expected .* attmode 0"):
                model.check_run(Path(name), 2.45e9, 15, 0, 0)
            self.write(Path(name), self.INFO.replace("attmode = 1", "attmode = 0"))
            with self.assertRaisesRegex(PostError, "attmode 0, expected .* attmode 1"):
                model.check_run(Path(name), 2.45e9, 15, 0, 1)

    def test_other_power_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), self.INFO)
            with self.assertRaisesRegex(PostError, "15 dBm"):
                model.check_run(Path(name), 2.45e9, 10, 0, 1)

    def test_deck_without_the_mode_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), self.INFO.replace("attmode = 1\n", ""))
            with self.assertRaisesRegex(PostError, "lacks attmode"):
                model.check_run(Path(name), 2.45e9, 15, 0, 1)

class Finished(unittest.TestCase):
    def write(self, folder, end):
        (folder / "carrier.info").write_text("freq_hz = 1e9\npin_dbm = 17\ntxmode = 1\nattmode = 0\nload_ohm = 100\n"
                                             "cycles = 30\nmeasured_cycles = 10\n")
        (folder / "tran_end.txt").write_text(f"{end}\n")

    def test_whole_run_and_cut_run(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, 30e-9)
            self.assertTrue(model.finished(folder))
            self.write(folder, 15e-9)
            self.assertFalse(model.finished(folder))

    def test_run_stopped_inside_its_window(self):
        # the last ten cycles, 20 to 30 ns, are measured: a stop anywhere in them is unfinished
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            for end in (20e-9, 25e-9, 29.9e-9):
                with self.subTest(end=end):
                    self.write(folder, end)
                    self.assertFalse(model.finished(folder))
            self.write(folder, "3.0000000000000004e-08")
            self.assertTrue(model.finished(folder))

    def test_missing_data_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), 30e-9)
            (Path(name) / "tran_end.txt").unlink()
            with self.assertRaisesRegex(PostError, "missing"):
                model.finished(Path(name))

    def test_garbled_end_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), "3e-8s")
            with self.assertRaisesRegex(PostError, "holds no time"):
                model.finished(Path(name))


class Log(unittest.TestCase):
    STOPPED = ("doAnalyses: TRAN:  Timestep too small; time = 5.0e-10, timestep = 2.5e-24: trouble with node \"vdd#branch\"\n"
               "\n\ntran simulation(s) aborted\n"
               "Error: incomplete or empty netlist\n"
               "       or no \".plot\", \".print\", or \".fourier\" lines in batch mode;\n"
               "no simulations run!\n")

    def test_stopped_run_left_to_finished(self):
        model.check_log(self.STOPPED, 1, True, "run.log")

    def test_stopped_run_fails_where_it_may_not_stop(self):
        with self.assertRaisesRegex(PostError, "exited with 1"):
            model.check_log(self.STOPPED, 1, False, "run.log")

    def test_other_error_fails_a_stopped_run(self):
        with self.assertRaisesRegex(PostError, "reported an error"):
            model.check_log(self.STOPPED + "Error: unknown subckt: xdut\n", 1, True, "run.log")

    def test_clean_run(self):
        model.check_log("No. of Data Rows : 6120\n", 0, False, "run.log")

    def test_exit_code_alone_fails(self):
        with self.assertRaisesRegex(PostError, "exited with 2"):
            model.check_log("No. of Data Rows : 6120\n", 2, True, "run.log")


class Crossing(unittest.TestCase):
    def test_known_crossing(self):
        points = [(14, 1.0), (15, 1.5), (16, 2.5)]
        self.assertAlmostEqual(model.interpolate_crossing(points, 1.98), 15.48)

    def test_not_reached_is_none(self):
        self.assertIsNone(model.interpolate_crossing([(14, 1.0), (22, 1.9)], 1.98))


class ModelOutput(unittest.TestCase):
    TEXT = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(model.MODEL_FIGURES))

    def test_known_values(self):
        values = model.read_model_output(self.TEXT + "\nother = 3\n")
        self.assertEqual(values["il_tx_db"], 0.5)
        self.assertEqual(values["p1db_dbm"], model.MODEL_FIGURES.index("p1db_dbm") + 0.5)

    def test_missing_line_fails(self):
        text = "\n".join(line for line in self.TEXT.splitlines() if not line.startswith("p1db_dbm"))
        with self.assertRaisesRegex(PostError, "does not print p1db_dbm"):
            model.read_model_output(text)

    def test_repeated_line_fails(self):
        with self.assertRaisesRegex(PostError, "twice"):
            model.read_model_output(self.TEXT + "\nil_tx_db = 2\n")

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(PostError, "garbled"):
            model.read_model_output(self.TEXT.replace("il_rx_db = 1.5", "il_rx_db = 1.5dB"))

    def test_nan_fails(self):
        with self.assertRaisesRegex(PostError, "nan"):
            model.read_model_output(self.TEXT.replace("iso_db = 2.5", "iso_db = nan"))


class Prepare(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "cells.spice").write_text(".subckt core a b\nr1 a b 1\n.ends core\n")
        (self.folder / "core.spice").write_text(".subckt core a b\nr1 a b 2\n.ends core\n")
        (self.folder / "level.spice").write_text(".subckt level a b\nxcore a b core\n.ends level\n")
        self.deck = self.folder / "bench" / "deck.sp"
        self.deck.parent.mkdir()
        self.deck.write_text("title\n.include ../core.spice\n.include ../level.spice\n"
                             ".param plarge=17 psmall=-10\n.csparam plarge=17\nr1 a 0 {plarge}\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_cells_dropped_and_parameters_set(self):
        text = model.prepare(self.deck, "/h.spice", self.folder / "cells.spice", {"plarge": 20})
        lines = text.splitlines()
        self.assertEqual(lines[:3], ["title", ".include /h.spice", f".include {self.folder / 'cells.spice'}"])
        self.assertNotIn("core.spice", text)
        self.assertIn(f".include {(self.folder / 'level.spice').resolve()}", lines)
        self.assertIn(".param plarge=20 psmall=-10", lines)
        self.assertIn(".csparam plarge=20", lines)
        self.assertIn("r1 a 0 {plarge}", lines)

    def test_options_follow_the_includes(self):
        text = model.prepare(self.deck, "/h.spice", self.folder / "cells.spice", options=["method=gear"])
        self.assertEqual(text.splitlines()[3], ".option method=gear")

    def test_step_budget_before_the_tran_line(self):
        self.deck.write_text(self.deck.read_text() + ".control\ntran 1p 10n\n.endc\n")
        lines = model.prepare(self.deck, "/h.spice", self.folder / "cells.spice", step_budget=500).splitlines()
        where = lines.index("tran 1p 10n")
        self.assertEqual(lines[where - 1], "stop after 500")
        self.assertEqual(lines[where + 1], "let tran_end = time[length(time) - 1]")

    def test_step_budget_without_tran_fails(self):
        with self.assertRaisesRegex(PostError, "0 tran lines"):
            model.prepare(self.deck, "/h.spice", self.folder / "cells.spice", step_budget=500)

    def test_unknown_parameter_fails(self):
        with self.assertRaisesRegex(PostError, "sets no parameter plarger"):
            model.prepare(self.deck, "/h.spice", self.folder / "cells.spice", {"plarger": 20})

    def test_missing_include_fails(self):
        (self.folder / "level.spice").unlink()
        with self.assertRaisesRegex(PostError, "missing"):
            model.prepare(self.deck, "/h.spice", self.folder / "cells.spice")


class Model(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_table(self, table):
        return model.run_model(self.folder, table, 2.45e9)

    def known_table(self, power_table, attenuated_table=((-10, 0.0), (15, 0.5)), name="known.table"):
        table = self.folder / name
        model.write_table(table, "test", KNOWN, (2.4e9, 5.9e9), power_table, attenuated_table, 10.0, 2.0, 0.5)
        return table

    def edited_table(self, old, new):
        # the series case with one line changed
        text = (CASES / "model_series" / "table.txt").read_text()
        self.assertEqual(text.count(old), 1, msg=old)
        table = self.folder / "edited.table"
        table.write_text(text.replace(old, new))
        return table

    def assert_refused(self, table, message):
        with self.assertRaisesRegex(PostError, "model run failed"):
            self.run_table(table)
        self.assertIn(message, (self.folder / "model.log").read_text())

    def test_series_resistor_known_answer(self):
        # 10 ohm between two 100 ohm ports: |S21| = 200 / 210
        values = self.run_table(CASES / "model_series" / "table.txt")
        want = -20 * math.log10(200 / 210)
        self.assertAlmostEqual(values["il_tx_db"], want, places=5)
        self.assertAlmostEqual(values["il_rx_db"], want, places=5)
        # compression 0.6 dB at 18 dBm, 2.6 dB at 22 dBm
        self.assertAlmostEqual(values["p1db_dbm"], 18.8, places=2)
        self.assertEqual(values["p1db_above_table"], 0)
        # five clock cycles of sequencer, less the 0.1 ns offset, plus the 3 ns close
        self.assertAlmostEqual(values["settle_tx_ns"], 27.9, places=3)
        self.assertAlmostEqual(values["settle_att_ns"], 27.9, places=3)
        # an exact 12 dB pi pad for 100 ohm, and its table's 0.8 dB at +15 dBm
        self.assertAlmostEqual(values["il_att_db"], 12.0, places=5)
        self.assertEqual(values["att_top_dbm"], 15.0)
        self.assertAlmostEqual(values["att_compression_top_db"], 0.8, places=5)

    def test_equations_against_numpy(self):
        values = self.run_table(self.known_table([(-10, 0.0, 0.0), (14, 0.1, 0.0), (22, 0.4, 0.0)]))
        spot = network(KNOWN["tx"], 5.8e9)
        self.assertAlmostEqual(values["il_tx_db"], -20 * math.log10(abs(spot[1, 0])), places=4)
        self.assertAlmostEqual(values["iso_db"], -20 * math.log10(abs(spot[2, 1])), places=4)
        spot = network(KNOWN["rx"], 5.8e9)
        self.assertAlmostEqual(values["il_rx_db"], -20 * math.log10(abs(spot[2, 0])), places=4)
        sweep = network(KNOWN["att"], 2.45e9)
        self.assertAlmostEqual(values["il_att_db"], -20 * math.log10(abs(sweep[2, 0])), places=4)

    def test_attenuated_sweep_stops_at_its_own_top(self):
        values = self.run_table(self.known_table([(-10, 0.0, 0.0), (22, 0.4, 0.0)], [(-10, 0.0), (5, 0.2), (8, 1.1)]))
        self.assertEqual(values["att_top_dbm"], 8.0)
        self.assertAlmostEqual(values["att_compression_top_db"], 1.1, places=5)

    def test_isolation_follows_the_power_table(self):
        # 1.5 dB more leakage at the table's top
        values = self.run_table(self.known_table([(-10, 0.0, 0.0), (14, 0.1, 0.5), (22, 0.4, 1.5)]))
        self.assertAlmostEqual(values["iso_sweep_db"] - values["iso_top_db"], 1.5, delta=1e-4)

    def test_no_compression_point_inside_the_table(self):
        values = self.run_table(self.known_table([(-10, 0.0, 0.0), (14, 0.1, 0.0), (22, 0.4, 0.0)]))
        self.assertEqual(values["p1db_above_table"], 1)
        self.assertAlmostEqual(values["p1db_dbm"], 22.0, delta=0.011)

    def test_garbled_table_fails(self):
        table = self.folder / "garbled.table"
        text = (CASES / "model_series" / "table.txt").read_text()
        table.write_text(text.replace("tx.series_ant_tx.r0 10", "tx.series_ant_tx.r 10"))
        with self.assertRaisesRegex(PostError, "model run failed"):
            self.run_table(table)
        self.assertIn("expected tx.series_ant_tx.r0", (self.folder / "model.log").read_text())

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(PostError, "model run failed"):
            self.run_table(self.folder / "absent.table")

    def test_table_without_the_attenuated_mode_fails(self):
        text = (CASES / "model_series" / "table.txt").read_text()
        table = self.folder / "old.table"
        table.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("att")))
        self.assert_refused(table, "expected att.series_ant_tx.r0, read 'power.points'")

    def test_garbled_attenuated_table_fails(self):
        self.assert_refused(self.edited_table("att_power.dbm.2 10", "att_power.dbm.2 ten"),
                            "expected att_power.dbm.2, read 'att_power.dbm.2' (1 fields)")

    def test_attenuated_points_must_rise(self):
        self.assert_refused(self.edited_table("att_power.dbm.2 10", "att_power.dbm.2 5"),
                            "att_power points do not rise at 2")

    def test_attenuated_table_starts_uncompressed(self):
        self.assert_refused(self.edited_table("att_power.compression_db.0 0", "att_power.compression_db.0 0.1"),
                            "att_power.compression_db.0 is 0.1, expected 0")

    def test_attenuated_point_count(self):
        self.assert_refused(self.edited_table("att_power.points 4", "att_power.points 1"),
                            "1 points in att_power.points")

    def test_line_after_the_end_fails(self):
        self.assert_refused(self.edited_table("switch.open_ns 1\n", "switch.open_ns 1\natt_power.dbm.4 20\n"),
                            "unexpected line after switch.open_ns")


class Sources(unittest.TestCase):
    def test_every_model_file_declares_its_nets(self):
        files = sorted((ROOT / "model").glob("*.sv"))
        self.assertTrue(files)
        for path in files:
            lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
            self.assertEqual(lines[0], "`default_nettype none", msg=path.name)
            self.assertEqual(lines[-1], "`default_nettype wire", msg=path.name)

    def test_lint(self):
        # the model view's lint, with the waivers of model/notrsw_model.vlt
        self.assertIsNotNone(shutil.which("verilator"), "verilator is not installed")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "notrsw_model",
                                     str(ROOT / "model" / "notrsw_model.vlt"), str(ROOT / "model" / "notrsw_model.sv"),
                                     str(ROOT / "rtl" / "trsw_seq.sv")], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


class Bench(unittest.TestCase):
    """The bench's figures from tests/cases/model_bench, written by its record.py: the
    S-parameters of a made-up switch, carrier runs of two cycles with losses, leaks and gate
    peaks set by hand, and a switching run. The +20 dBm run stopped inside its measured cycle."""

    RECORDED = CASES / "model_bench"

    @classmethod
    def setUpClass(cls):
        cls.figures = cls.figures_of()

    @classmethod
    def figures_of(cls, change=None):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name) / "runs"
            shutil.copytree(cls.RECORDED, folder)
            if change:
                change(folder)
            return model.bench_figures(folder, "test")

    def recorded_db(self, mode, frequency, output, source):
        # the recorded network's own transmission at one of its grid points
        grid, s = sparam.read_sparameters(self.RECORDED / "sparam" / f"sp_{mode}.dat")
        index = int(np.argmin(np.abs(grid - frequency)))
        self.assertAlmostEqual(grid[index], frequency, delta=1.0)
        return -20 * math.log10(abs(sparam.mixed_mode(grid, s)[index, output, source]))

    def assertFails(self, change, message):
        with self.assertRaisesRegex(PostError, message):
            self.figures_of(change)

    def test_compression_from_the_reference_at_the_carrier(self):
        # transmit loss 0.50 dB at -10 dBm and 2.45 GHz, 0.80 dB at 5.8 GHz; at +22 and +23 dBm
        # 1.20 and 1.60 dB, so 0.70 and 1.10 dB of compression and P1dB at +22.75 dBm
        self.assertAlmostEqual(self.figures["small_loss_db"], 0.50, delta=1e-4)
        self.assertAlmostEqual(self.figures["compression_22dbm_db"], 0.70, delta=1e-4)
        self.assertAlmostEqual(self.figures["compression_23dbm_db"], 1.10, delta=1e-4)
        self.assertAlmostEqual(self.figures["compression_top_db"], 2.30, delta=1e-4)
        self.assertAlmostEqual(self.figures["p1db_dbm"], 22.75, delta=0.01)
        self.assertEqual(self.figures["p1db_in_table"], 1)

    def test_unfinished_run_left_out(self):
        # the +20 dBm run holds 2.0 dB of compression and a 2.5 V gate peak, and stopped at 1.5 of
        # its 2 cycles, so the table and the gate stress go from +19 to +21 dBm without it
        self.assertEqual(self.figures["power_20dbm_finished"], 0)
        self.assertEqual(self.figures["power_21dbm_finished"], 1)
        self.assertEqual(self.figures["power_runs_unfinished"], 1)
        self.assertNotIn("compression_20dbm_db", self.figures)
        self.assertNotIn("vg_peak_20dbm_v", self.figures)
        self.assertEqual(self.figures["table_top_dbm"], 26)
        # gate peak 1.90 V at +22 dBm and 2.00 V at +23 dBm
        self.assertAlmostEqual(self.figures["stress_limit_dbm"], 22.8, delta=1e-4)

    def test_receive_compression(self):
        # receive loss 0.60 dB at -10 dBm and 0.68 dB at +10 dBm
        self.assertAlmostEqual(self.figures["receive_compression_db"], 0.08, delta=1e-4)

    def test_isolation(self):
        self.assertAlmostEqual(self.figures["small_isolation_db"], 26.0, delta=1e-4)
        self.assertAlmostEqual(self.figures["isolation_23dbm_db"], 24.0, delta=1e-4)
        self.assertAlmostEqual(self.figures["model_iso_sweep_db"], self.recorded_db("tx", 2.45e9, 2, 1), delta=1e-4)
        # 3.5 dB more leakage at +26 dBm than at -10 dBm
        self.assertAlmostEqual(self.figures["model_iso_sweep_db"] - self.figures["model_iso_top_db"], 3.5, delta=1e-4)

    def test_model_against_the_spot_runs(self):
        # the model's 5.8 GHz losses are the recorded network's own 5.8 GHz points, which the fit
        # never saw; the transistors' are 0.80 and 0.95 dB
        tx = self.recorded_db("tx", 5.8e9, 1, 0)
        rx = self.recorded_db("rx", 5.8e9, 2, 0)
        self.assertAlmostEqual(self.figures["model_il_tx_db"], tx, delta=1e-4)
        self.assertAlmostEqual(self.figures["model_il_rx_db"], rx, delta=1e-4)
        self.assertAlmostEqual(self.figures["model_iso_db"], self.recorded_db("tx", 5.8e9, 2, 1), delta=1e-4)
        self.assertAlmostEqual(self.figures["il_tx_error_db"], tx - 0.80, delta=1e-4)
        self.assertAlmostEqual(self.figures["il_rx_error_db"], rx - 0.95, delta=1e-4)
        self.assertAlmostEqual(self.figures["transistor_il_rx_db"], 0.95, delta=1e-4)

    def test_attenuated_path(self):
        # 12.00 dB at -10 dBm, 12.50 dB at +15 dBm
        self.assertAlmostEqual(self.figures["transistor_il_att_db"], 12.0, delta=1e-4)
        loss = self.recorded_db("att", 2.45e9, 2, 0)
        self.assertAlmostEqual(self.figures["model_il_att_db"], loss, delta=1e-4)
        self.assertAlmostEqual(self.figures["il_att_error_db"], loss - 12.0, delta=1e-4)
        self.assertAlmostEqual(self.figures["att_compression_15dbm_db"], 0.5, delta=1e-4)
        self.assertAlmostEqual(self.figures["model_att_compression_top_db"], 0.5, delta=1e-4)
        self.assertEqual(self.figures["att_table_top_dbm"], 15)

    def test_switching_delays_into_the_model(self):
        # the receive path closes slower (11 ns against 10 ns) and the transmit path opens slower
        # (2 ns against 1.5 ns); the model settles five cycles less 0.1 ns after a pin edge, plus
        # the close, on a 0.05 ns grid
        self.assertAlmostEqual(self.figures["close_ns"], 11.0, delta=0.01)
        self.assertAlmostEqual(self.figures["open_ns"], 2.0, delta=0.01)
        self.assertAlmostEqual(self.figures["rx_close_ns"], 11.0, delta=0.01)
        self.assertAlmostEqual(self.figures["tx_open_ns"], 2.0, delta=0.01)
        self.assertAlmostEqual(self.figures["model_settle_ns"], 24.9 + 11.0, delta=0.06)

    def test_main_prints_the_figures(self):
        # main's simulations replaced by copies of the recorded runs
        simulated = []

        def recorded(folder, name, text, may_stop=False):
            simulated.append((folder.name, name, may_stop, f"stop after {model.CARRIER_STEPS}" in text))
            shutil.copytree(self.RECORDED / folder.name, folder)

        with tempfile.TemporaryDirectory() as name:
            netlist = Path(name) / "cells.spice"
            netlist.write_text(".subckt trsw_core a b\n.ends trsw_core\n")
            environment = {"SIGNOFF_DIR": str(Path(name) / "runs"), "SIGNOFF_HEADER": "/header.spice",
                           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "test"}
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), mock.patch.object(model, "simulate", recorded), \
                    contextlib.redirect_stdout(output):
                model.main()
        carriers = {(name, "carrier", True, True) for name, *_ in model.CARRIER_RUNS}
        self.assertEqual(sorted(simulated), sorted(carriers | {("sparam", "sparam", False, False),
                                                               ("switch", "switch", False, False)}))
        printed = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertEqual(list(printed), list(self.figures))
        for name, value in self.figures.items():
            self.assertAlmostEqual(float(printed[name]), value, delta=1e-5 * max(1.0, abs(value)), msg=name)

    def test_missing_run_fails(self):
        self.assertFails(lambda folder: shutil.rmtree(folder / "power_22dbm"), "power_22dbm/carrier.info is missing")
        self.assertFails(lambda folder: (folder / "power_22dbm" / "tran_end.txt").unlink(), "tran_end.txt is missing")
        self.assertFails(lambda folder: shutil.rmtree(folder / "switch"), "switch.info is missing")
        self.assertFails(lambda folder: (folder / "sparam" / "sp_att.dat").unlink(), "sp_att.dat is missing")

    def test_run_of_another_power_fails(self):
        def change(folder):
            info = folder / "receive" / "carrier.info"
            info.write_text(info.read_text().replace("pin_dbm = 10", "pin_dbm = 5"))

        self.assertFails(change, "receive ran at 2.45e\\+09 Hz, 5 dBm")

    def test_garbled_end_fails(self):
        self.assertFails(lambda folder: (folder / "power_16dbm" / "tran_end.txt").write_text("4.1e-10s\n"), "holds no time")

    def test_unfinished_reference_fails(self):
        def change(folder):
            (folder / "small_rx" / "tran_end.txt").write_text("6.1e-10\n")

        self.assertFails(change, "the small_rx run at -10 dBm did not finish")

    def test_no_finished_power_run_fails(self):
        def change(folder):
            for dbm in model.POWERS_DBM:
                (folder / f"power_{dbm}dbm" / "tran_end.txt").write_text("6.1e-10\n")

        self.assertFails(change, "no power run of the table finished")


class Valid(unittest.TestCase):
    """Outside the band, above the table and above the receive range the outputs stay
    finite, hold the nearest modelled value and valid falls."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        sources = [ROOT / "tests" / "model" / "notrsw_valid_tb.sv", *(ROOT / name for name in model.MODEL_SOURCES[1:])]
        binary = compile_bench(cls.folder, "valid", sources, ROOT)
        table = cls.folder / "valid.table"
        model.write_table(table, "test", KNOWN, (2.4e9, 5.9e9), [(-10, 0.0, 0.0), (14, 0.1, 0.2), (22, 0.7, 1.0)],
                          [(-10, 0.0), (5, 0.1), (10, 0.3), (15, 0.8)], 10.0, 2.0, 0.5)
        text = run_bench(cls.folder, "valid", binary, [f"+model_table={table}"])
        cls.values = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) == 4 and words[2] == "=":
                cls.values[words[0], words[1]] = words[3]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def value(self, case, name):
        value = float(self.values[case, name])
        self.assertTrue(math.isfinite(value), msg=f"{case} {name}")
        return value

    def test_valid_inside(self):
        for case in ("tx_band", "tx_table", "tx_top", "rx_range", "att_band", "att_table", "att_top"):
            self.assertEqual(self.value(case, "valid"), 1, msg=case)

    def test_attenuated_path(self):
        pad = network(KNOWN["att"], 2.45e9)
        self.assertAlmostEqual(self.value("att_band", "ant_rx_db"), 20 * math.log10(abs(pad[2, 0])), places=4)
        self.assertAlmostEqual(self.value("att_band", "ant_tx_db"), 20 * math.log10(abs(pad[1, 0])), places=4)
        # 0.3 dB at +10 dBm rising to 0.8 dB at +15 dBm gives 0.55 dB at +12.5 dBm
        drop = self.value("att_band", "ant_rx_db") - self.value("att_table", "ant_rx_db")
        self.assertAlmostEqual(drop, 0.55, delta=1e-4)
        self.assertAlmostEqual(self.value("att_table", "ant_tx_db"), self.value("att_band", "ant_tx_db"), places=6)

    def test_above_the_attenuated_table_holds_its_top(self):
        self.assertEqual(self.value("att_above", "valid"), 0)
        self.assertAlmostEqual(self.value("att_above", "ant_rx_db"), self.value("att_top", "ant_rx_db"), places=6)
        drop = self.value("att_band", "ant_rx_db") - self.value("att_top", "ant_rx_db")
        self.assertAlmostEqual(drop, 0.8, delta=1e-4)

    def test_overlap_of_the_receive_paths(self):
        self.assertEqual((self.values["overlap", "rx_path"], self.values["overlap", "att_path"]), ("1", "1"))
        self.assertEqual(self.value("overlap", "valid"), 0)
        for name in ("ant_tx_db", "ant_rx_db", "tx_rx_db"):
            self.value("overlap", name)

    def test_unknown_path(self):
        self.assertEqual(self.values["unknown", "tx_path"], "x")
        self.assertEqual(self.value("unknown", "valid"), 0)
        for name in ("ant_tx_db", "ant_rx_db", "tx_rx_db"):
            self.value("unknown", name)

    def test_unknown_power(self):
        self.assertEqual(self.value("rx_nan_power", "valid"), 0)
        self.assertAlmostEqual(self.value("rx_nan_power", "ant_rx_db"), self.value("rx_range", "ant_rx_db"), places=6)

    def test_interpolated_compression(self):
        # 0.1 dB at 14 dBm rising to 0.7 dB at 22 dBm gives 0.55 dB at 20 dBm
        drop = self.value("tx_band", "ant_tx_db") - self.value("tx_table", "ant_tx_db")
        self.assertAlmostEqual(drop, 0.55, delta=1e-4)
        leak = self.value("tx_table", "tx_rx_db") - self.value("tx_band", "tx_rx_db")
        self.assertAlmostEqual(leak, 0.2 + 0.8 * 6 / 8, delta=1e-4)

    def test_above_the_table_holds_the_top(self):
        self.assertEqual(self.value("tx_above", "valid"), 0)
        self.assertAlmostEqual(self.value("tx_above", "ant_tx_db"), self.value("tx_top", "ant_tx_db"), places=6)

    def test_outside_the_band_holds_the_edge(self):
        for case in ("tx_below_band", "tx_above_band", "tx_nan_band"):
            self.assertEqual(self.value(case, "valid"), 0, msg=case)
            for name in ("ant_tx_db", "ant_rx_db", "tx_rx_db"):
                self.value(case, name)
        edge = network(KNOWN["tx"], 5.9e9)
        self.assertAlmostEqual(self.value("tx_above_band", "ant_tx_db"), 20 * math.log10(abs(edge[1, 0])), places=4)

    def test_receive_range(self):
        self.assertEqual(self.value("rx_above", "valid"), 0)
        self.assertAlmostEqual(self.value("rx_above", "ant_rx_db"), self.value("rx_range", "ant_rx_db"), places=6)

    def test_supply_window(self):
        # 1.62 to 1.98 V of vdd - vss, the window's edges inside, also where 2.18 - 0.2
        # rounds to a hair above 1.98
        for case in ("supply_1v62", "supply_1v80", "supply_1v98", "supply_vss_0v50", "supply_vss_0v20_top"):
            self.assertEqual(self.value(case, "valid"), 1, msg=case)
            self.assertEqual(self.values[case, "tx_path"], "1", msg=case)
            self.assertAlmostEqual(self.value(case, "ant_tx_db"), self.value("tx_band", "ant_tx_db"), places=6, msg=case)
        for case in ("supply_1v60", "supply_2v00", "supply_vss_0v20", "supply_nan"):
            self.assertEqual(self.value(case, "valid"), 0, msg=case)
            self.assertEqual(self.values[case, "tx_path"], "0", msg=case)

    def test_paths_open_outside_the_supply_window(self):
        # the transmit command stays high, but the outputs are those of every path off
        self.assertEqual(self.value("off", "valid"), 1)
        for case in ("supply_1v60", "supply_2v00", "supply_vss_0v20", "supply_nan"):
            for name in ("ant_tx_db", "ant_rx_db", "tx_rx_db"):
                self.assertAlmostEqual(self.value(case, name), self.value("off", name), places=6, msg=f"{case} {name}")
        self.assertLess(self.value("supply_1v60", "ant_tx_db"), self.value("tx_band", "ant_tx_db") - 10)


if __name__ == "__main__":
    unittest.main()
