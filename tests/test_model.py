import importlib.util
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

from rfdata import PostError  # noqa: E402

# element impedance laws of a made-up switch: on legs 4 ohm rising with frequency,
# off legs 30 fF, shunts of a few tens of fF with some loss
KNOWN = {
    "tx": {"at": (4.0, 2e-20, 50e-12, 0.0), "ar": (0.5, 0.0, 0.0, 1 / 30e-15),
           "tr": (20.0, 0.0, 0.0, 1 / 3e-15), "a": (300.0, 0.0, 0.0, 1 / 60e-15),
           "t": (500.0, 0.0, 0.0, 1 / 40e-15), "r": (450.0, 0.0, 0.0, 1 / 35e-15)},
}
KNOWN["rx"] = {
    "at": KNOWN["tx"]["ar"], "ar": KNOWN["tx"]["at"], "tr": KNOWN["tx"]["tr"],
    "a": KNOWN["tx"]["a"], "t": KNOWN["tx"]["r"], "r": KNOWN["tx"]["t"],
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
    def test_recovers_element_laws(self):
        found = model.fit(FREQUENCY, mixed_of(KNOWN["tx"], FREQUENCY))
        for name, law in KNOWN["tx"].items():
            for got, want, scale in zip(found[name], law, (1.0, 1e-20, 1e-12, 1e12)):
                self.assertAlmostEqual(got / scale, want / scale, delta=1e-6 * max(1.0, abs(want / scale)), msg=name)

    def test_transistor_loss_at_the_spot(self):
        mixed = mixed_of(KNOWN["tx"], FREQUENCY)
        index = int(np.argmin(np.abs(FREQUENCY - 5.8e9)))
        want = -20 * math.log10(abs(mixed[index, 1, 0]))
        self.assertAlmostEqual(model.transistor_loss(FREQUENCY, mixed, 1), want, places=9)
        self.assertGreater(want, 0)

    def test_missing_band_edge_fails(self):
        frequency = np.linspace(2.5e9, 5.9e9, 35)
        with self.assertRaisesRegex(PostError, "no point at 2.4 GHz"):
            model.fit(frequency, mixed_of(KNOWN["tx"], frequency))


class Finished(unittest.TestCase):
    def write(self, folder, end):
        (folder / "power.info").write_text("freq_hz = 1e9\nlarge_dbm = 17\nsmall_dbm = -10\nload_ohm = 100\n"
                                           "cycles = 30\nmeasured_cycles = 10\n")
        (folder / "tran_end.txt").write_text(f"{end}\n")

    def test_whole_run_and_cut_run(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, 30e-9)
            self.assertTrue(model.finished(folder))
            self.write(folder, 15e-9)
            self.assertFalse(model.finished(folder))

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


@unittest.skipIf(shutil.which("iverilog") is None, "needs iverilog")
class Model(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_table(self, table):
        return model.run_model(self.folder, table, 2.45e9)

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

    def test_equations_against_numpy(self):
        table = self.folder / "known.table"
        power_table = [(-10, 0.0), (14, 0.1), (22, 0.4)]
        model.write_table(table, "test", KNOWN, power_table, 2.0, 0.5)
        values = self.run_table(table)
        spot = network(KNOWN["tx"], 5.8e9)
        self.assertAlmostEqual(values["il_tx_db"], -20 * math.log10(abs(spot[1, 0])), places=4)
        self.assertAlmostEqual(values["iso_db"], -20 * math.log10(abs(spot[2, 1])), places=4)
        spot = network(KNOWN["rx"], 5.8e9)
        self.assertAlmostEqual(values["il_rx_db"], -20 * math.log10(abs(spot[2, 0])), places=4)

    def test_no_compression_point_inside_the_table(self):
        table = self.folder / "flat.table"
        model.write_table(table, "test", KNOWN, [(-10, 0.0), (14, 0.1), (22, 0.4)], 2.0, 0.5)
        values = self.run_table(table)
        self.assertEqual(values["p1db_above_table"], 1)
        self.assertAlmostEqual(values["p1db_dbm"], 22.0, delta=0.011)

    def test_garbled_table_fails(self):
        table = self.folder / "garbled.table"
        text = (CASES / "model_series" / "table.txt").read_text()
        table.write_text(text.replace("tx.at.r0 10", "tx.at.r 10"))
        with self.assertRaisesRegex(PostError, "model run failed"):
            self.run_table(table)
        self.assertIn("expected tx.at.r0", (self.folder / "model.log").read_text())

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(PostError, "model run failed"):
            self.run_table(self.folder / "absent.table")


if __name__ == "__main__":
    unittest.main()
