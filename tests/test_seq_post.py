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


def good_run():
    return seq.read_run(CASES / "seq_good", "seq", seq.COLUMNS)


def with_pulse(table, name, start, stop):
    # NAME high from START to STOP (ns), crossing vdd/2 exactly there, over what it was
    corners = [edge * NS + offset for edge in (start, stop) for offset in (-EDGE / 2, EDGE / 2)]
    time = np.union1d(table["time"], [corner for corner in corners if 0 <= corner <= table["time"][-1]])
    result = {column: np.interp(time, table["time"], values) for column, values in table.items()}
    rise = np.clip((time - corners[0]) / EDGE, 0, 1)
    fall = np.clip((time - corners[2]) / EDGE, 0, 1)
    result[name] = np.maximum(result[name], VDD * (rise - fall))
    return result


class SeqTest(unittest.TestCase):
    def copy(self, case):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        shutil.copytree(CASES / case, folder.name, dirs_exist_ok=True)
        return Path(folder.name)

    def test_good_run(self):
        found = seq.figures(CASES / "seq_good")
        self.assertEqual(found["seq_faults"], 0)
        self.assertEqual(found["changes"], 2)
        self.assertAlmostEqual(found["clock_ns"], 5.0, places=6)
        # rx_on rises 15 ns after tx_on falls, and tx_on 15 ns after rx_on
        self.assertAlmostEqual(found["gap1_ns"], 15.0, places=6)
        self.assertAlmostEqual(found["gap2_ns"], 15.0, places=6)
        self.assertAlmostEqual(found["delay1_ns"], 75.425 - 50.275, delta=0.001)

    def test_planted_faults(self):
        expected = {
            "seq_short_gap": {"faults_gap": 1, "seq_faults": 1},
            "seq_overlap": {"faults_gap": 2, "faults_both_on": 2, "seq_faults": 4},
            "seq_on_in_reset": {"faults_reset": 1, "seq_faults": 1},
            "seq_glitch": {"faults_mode": 1, "seq_faults": 1},
        }
        for case, faults in expected.items():
            with self.subTest(case=case):
                found = seq.figures(CASES / case)
                for name, count in faults.items():
                    self.assertEqual(found[name], count, name)

    def test_output_stuck_after_a_change_fails_the_mode(self):
        folder = self.copy("seq_good")
        data = folder / "seq.dat"
        lines = data.read_text().splitlines()
        names = lines[0].split()
        index = names.index("rxon")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[index] = "0.0"
        data.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
        found = seq.figures(folder)
        self.assertEqual(found["faults_mode"], 1)
        self.assertEqual(found["faults_gap"], 2)

    def test_both_outputs_high_at_time_zero(self):
        # high in the first sample alone, as from a wrong operating point
        vdd, table = good_run()
        for name in ("txon", "rxon"):
            table = with_pulse(table, name, -1, 0.025)
        found = seq.measure(vdd, table)
        self.assertEqual(found["faults_both_on"], 1)
        self.assertEqual(found["faults_reset"], 2)
        self.assertEqual(found["seq_faults"], 3)

    def test_gap_of_one_and_a_half_cycles(self):
        # tx_on rises 7.5 ns after rx_on falls at 110.425 ns instead of 15 ns
        vdd, table = good_run()
        found = seq.measure(vdd, with_pulse(table, "txon", 110.425 + 7.5, 200))
        self.assertAlmostEqual(found["gap2_ns"], 7.5, places=6)
        self.assertAlmostEqual(found["gap1_ns"], 15.0, places=6)
        self.assertEqual(found["faults_gap"], 1)
        self.assertEqual(found["seq_faults"], 1)

    def test_two_edge_glitch(self):
        # rx_on high for 2 ns in transmit, while tx_on is still low
        vdd, table = good_run()
        found = seq.measure(vdd, with_pulse(table, "rxon", 20, 22))
        self.assertEqual(found["faults_mode"], 1)
        self.assertEqual(found["faults_both_on"], 0)
        self.assertEqual(found["seq_faults"], 1)

    def test_reset_high_at_time_zero_fails(self):
        # rst_n high until 2 ns, so the run starts out of reset
        vdd, table = good_run()
        with self.assertRaisesRegex(seq.PostError, "reset is not asserted at the start"):
            seq.measure(vdd, with_pulse(table, "rst_n", -1, 2))

    def test_run_without_both_changes_fails(self):
        with self.assertRaisesRegex(seq.PostError, "no change from transmit to receive"):
            seq.figures(CASES / "seq_no_change")

    def test_missing_inputs_fail(self):
        for name in ("seq.dat", "seq.info"):
            with self.subTest(name=name):
                folder = self.copy("seq_good")
                (folder / name).unlink()
                with self.assertRaisesRegex(seq.PostError, "missing"):
                    seq.figures(folder)

    def test_missing_column_fails(self):
        folder = self.copy("seq_good")
        data = folder / "seq.dat"
        data.write_text(data.read_text().replace("rst_n", "reset", 1))
        with self.assertRaisesRegex(seq.PostError, "rst_n"):
            seq.figures(folder)

    def test_garbled_inputs_fail(self):
        folder = self.copy("seq_good")
        data = folder / "seq.dat"
        lines = data.read_text().splitlines()
        lines[10] = lines[10].replace("e+00", "e+0o", 1)
        data.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(seq.PostError, "garbled"):
            seq.figures(folder)

    def test_script_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/post/seq.py"), folder],
                                    capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*seq\.info is missing")


if __name__ == "__main__":
    unittest.main()
