import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/post"))
spec = importlib.util.spec_from_file_location("seq_post", ROOT / "benches/post/seq.py")
seq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq)

VDD = 1.8
NS = 1e-9
EDGE = 0.05 * NS
FAULTS = ("faults_reset", "faults_mode", "faults_gap", "faults_overlap", "faults_pa",
          "faults_shunt", "faults_both_on")


def good_run():
    return seq.read_run(CASES / "seq_good", "seq", seq.COLUMNS)


def with_level(table, name, start, stop, high=True):
    # NAME forced high (or low) from START to STOP (ns), crossing vdd/2 exactly there
    corners = [edge * NS + offset for edge in (start, stop) for offset in (-EDGE / 2, EDGE / 2)]
    time = np.union1d(table["time"], [corner for corner in corners if 0 <= corner <= table["time"][-1]])
    result = {column: np.interp(time, table["time"], values) for column, values in table.items()}
    rise = np.clip((time - corners[0]) / EDGE, 0, 1)
    fall = np.clip((time - corners[2]) / EDGE, 0, 1)
    pulse = VDD * (rise - fall)
    result[name] = np.maximum(result[name], pulse) if high else np.minimum(result[name], VDD - pulse)
    return result


def cut(table, stop):
    kept = table["time"] <= stop * NS
    return {column: values[kept] for column, values in table.items()}


class SeqTest(unittest.TestCase):
    def copy(self, case):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        shutil.copytree(CASES / case, folder.name, dirs_exist_ok=True)
        return Path(folder.name)

    def faults(self, found, **expected):
        # every fault count as given, the others zero, and the total their sum
        for name in FAULTS:
            self.assertEqual(found[name], expected.get(name, 0), name)
        self.assertEqual(found["seq_faults"], sum(expected.values()))

    def test_good_run(self):
        found = seq.figures(CASES / "seq_good")
        self.faults(found)
        self.assertEqual(found["changes"], 6)
        self.assertAlmostEqual(found["clock_ns"], 5.0, places=6)
        # outputs rise 0.40 ns and fall 0.45 ns after their clock edge
        for number in (1, 6):
            self.assertAlmostEqual(found[f"overlap{number}_ns"], 5.05, places=6)
            self.assertAlmostEqual(found[f"delay{number}_ns"], 15.15, places=6)
        for number in (2, 3, 4, 5):
            self.assertAlmostEqual(found[f"gap{number}_ns"], 9.95, places=6)
            self.assertAlmostEqual(found[f"delay{number}_ns"], 25.15, places=6)
        for number in (2, 4):
            self.assertAlmostEqual(found[f"pa_delay{number}_ns"], 5.0, places=6)
        for number in (3, 5):
            self.assertAlmostEqual(found[f"pa_lead{number}_ns"], 5.0, places=6)
        self.assertNotIn("gap1_ns", found)
        self.assertNotIn("overlap2_ns", found)

    def test_one_cycle_gap(self):
        found = seq.figures(CASES / "seq_one_cycle_gap")
        self.faults(found, faults_gap=4)
        for number in (2, 3, 4, 5):
            self.assertAlmostEqual(found[f"gap{number}_ns"], 4.95, places=6)

    def test_break_before_make(self):
        found = seq.figures(CASES / "seq_break_before_make")
        self.faults(found, faults_overlap=2)
        self.assertAlmostEqual(found["overlap1_ns"], -9.95, places=6)
        self.assertAlmostEqual(found["overlap6_ns"], -9.95, places=6)

    def test_pa_en_falls_with_tx_on(self):
        found = seq.figures(CASES / "seq_pa_late")
        self.faults(found, faults_pa=2)
        self.assertAlmostEqual(found["pa_lead3_ns"], 0.0, places=6)
        self.assertAlmostEqual(found["pa_lead5_ns"], 0.0, places=6)

    def test_short_gap_in_one_change_only(self):
        # transmit to receive with receive one cycle early, then attenuated to transmit
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "rxon", 135.4, 150))
        self.faults(found, faults_gap=1)
        self.assertAlmostEqual(found["gap3_ns"], 4.95, places=6)
        self.assertAlmostEqual(found["gap2_ns"], 9.95, places=6)

        for name in ("txon", "shon", "paen"):
            table = with_level(table, name, 100.4 + (name == "paen") * 5, 111)
        found = seq.measure(vdd, table)
        self.faults(found, faults_gap=1)
        self.assertAlmostEqual(found["gap2_ns"], 4.95, places=6)
        self.assertAlmostEqual(found["gap3_ns"], 9.95, places=6)

    def test_overlap_of_two_cycles(self):
        # receive falls a cycle late in the change to attenuated
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "rxon", 60, 70.45))
        self.faults(found, faults_overlap=1)
        self.assertAlmostEqual(found["overlap1_ns"], 10.05, places=6)

    def test_pa_en_with_tx_on(self):
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "paen", 105.4, 111))
        self.faults(found, faults_pa=1)
        self.assertAlmostEqual(found["pa_delay2_ns"], 0.0, places=6)

    def test_pa_en_after_tx_on(self):
        # pa_en falls 2.55 ns after tx_on and is sampled high with tx_on low once
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "paen", 120, 133))
        self.faults(found, faults_pa=2)
        self.assertAlmostEqual(found["pa_lead3_ns"], -2.55, places=6)

    def test_shunt_in_receive(self):
        # sh_on high from 141 to 149 ns, sampled at two falling clock edges
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "shon", 141, 149))
        self.faults(found, faults_shunt=2, faults_mode=1)

    def test_shunt_missing_in_attenuated(self):
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "shon", 211, 219, high=False))
        self.faults(found, faults_shunt=2, faults_mode=1)

    def test_glitch(self):
        # rx_on high for 2 ns in attenuated receive
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "rxon", 212, 214))
        self.faults(found, faults_mode=1)

    def test_output_stuck_low(self):
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "atton", 0, 260, high=False))
        self.assertEqual(found["faults_overlap"], 2)
        self.assertEqual(found["faults_gap"], 2)
        self.assertGreater(found["faults_mode"], 0)

    def test_output_high_in_reset(self):
        vdd, table = good_run()
        found = seq.measure(vdd, with_level(table, "paen", 2, 4))
        self.faults(found, faults_reset=1)

    def test_both_paths_high_at_time_zero(self):
        # high in the first sample alone, as from a wrong operating point
        vdd, table = good_run()
        for name in ("txon", "rxon"):
            table = with_level(table, name, -1, 0.025)
        found = seq.measure(vdd, table)
        self.faults(found, faults_both_on=1, faults_reset=2)

    def test_decode(self):
        self.assertEqual(seq.decode(True, False, True, False), seq.TRANSMIT)
        self.assertEqual(seq.decode(False, True, True, False), seq.ATTENUATED)
        self.assertEqual(seq.decode(False, True, False, False), seq.RECEIVE)
        self.assertEqual(seq.decode(True, True, False, False), seq.OFF)
        self.assertEqual(seq.decode(False, False, True, False), seq.OFF)
        self.assertEqual(seq.decode(False, True, False, True), seq.OFF)

    def test_reset_high_at_time_zero_fails(self):
        vdd, table = good_run()
        with self.assertRaisesRegex(seq.PostError, "reset is not asserted at the start"):
            seq.measure(vdd, with_level(table, "rst_n", -1, 2))

    def test_reset_never_released_fails(self):
        vdd, table = good_run()
        with self.assertRaisesRegex(seq.PostError, "reset is never released"):
            seq.measure(vdd, with_level(table, "rst_n", 0, 260, high=False))

    def test_run_cut_short_fails(self):
        vdd, table = good_run()
        with self.assertRaisesRegex(seq.PostError, "no change from attenuated to receive"):
            seq.measure(vdd, cut(table, 215))

    def test_missing_inputs_fail(self):
        for name in ("seq.dat", "seq.info"):
            with self.subTest(name=name):
                folder = self.copy("seq_good")
                (folder / name).unlink()
                with self.assertRaisesRegex(seq.PostError, "missing"):
                    seq.figures(folder)

    def test_missing_column_fails(self):
        for name in ("att", "atton", "paen"):
            with self.subTest(name=name):
                folder = self.copy("seq_good")
                data = folder / "seq.dat"
                lines = data.read_text().splitlines()
                lines[0] = " ".join("other" if word == name else word for word in lines[0].split())
                data.write_text("\n".join(lines) + "\n")
                with self.assertRaisesRegex(seq.PostError, f"0 columns named {name}"):
                    seq.figures(folder)

    def test_garbled_inputs_fail(self):
        folder = self.copy("seq_good")
        data = folder / "seq.dat"
        lines = data.read_text().splitlines()
        lines[10] = lines[10].replace("e+00", "e+0o", 1)
        data.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(seq.PostError, "garbled"):
            seq.figures(folder)

    def test_script_prints_the_figures(self):
        result = subprocess.run([sys.executable, str(ROOT / "benches/post/seq.py"), str(CASES / "seq_good")],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("seq_faults = 0", result.stdout.splitlines())
        self.assertIn("gap3_ns = 9.95", result.stdout.splitlines())

    def test_script_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/post/seq.py"), folder],
                                    capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*seq\.info is missing")


if __name__ == "__main__":
    unittest.main()
