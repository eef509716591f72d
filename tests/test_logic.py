import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/logic"
SLIPS = ROOT / "tests/cases/logic_slips"
BENCH = ROOT / "benches/logic.py"
NETLIST = ROOT / "build/flow/results/sky130hd/trsw_seq/base/6_final.v"
sys.path.insert(0, str(ROOT / "benches/post"))
specification = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)

from icarus import compile_bench  # noqa: E402
from icarus import run_bench as icarus_run  # noqa: E402


def log(*lines):
    return "".join(line + "\n" for line in lines)


class LogicLog(unittest.TestCase):
    def test_count_read_as_written(self):
        text = log("FAIL 10.000 ns: tx_on high for 0.000 ns",
                   "FAIL 12.000 ns: tx_path and rx_path both closed",
                   "FAIL 20.000 ns: receive: rx_on=0 tx_on=0, expected 01",
                   "checks = 120", "failures = 3", "notrsw_logic_tb.sv:380: $finish called at 20000 (1ps)")
        self.assertEqual(logic.logic_failures(text), 3)

    def test_clean_log(self):
        self.assertEqual(logic.logic_failures(log("checks = 86277", "failures = 0")), 0)

    def test_missing_summary(self):
        # a run cut short prints its FAIL lines and nothing after
        with self.assertRaisesRegex(logic.PostError, "no 'failures = N' line"):
            logic.logic_failures(log("FAIL 10.000 ns: tx_on high for 0.000 ns"))

    def test_repeated_line(self):
        with self.assertRaisesRegex(logic.PostError, "2 lines of failures"):
            logic.logic_failures(log("checks = 5", "failures = 0", "failures = 0"))

    def test_garbled_lines(self):
        for line in ("failures = three", "failures = -1", "failures = 3 ns", "failures: 3", "failures = 3.0"):
            with self.subTest(line=line), self.assertRaisesRegex(logic.PostError, "garbled line"):
                logic.logic_failures(log("checks = 5", line))

    def test_fail_lines_must_match_count(self):
        with self.assertRaisesRegex(logic.PostError, "failures = 0, but 1 FAIL lines"):
            logic.logic_failures(log("FAIL 10.000 ns: tx_on high for 0.000 ns", "checks = 5", "failures = 0"))

    def test_no_checks(self):
        with self.assertRaisesRegex(logic.PostError, "no checks"):
            logic.logic_failures(log("checks = 0", "failures = 0"))


class ResetLog(unittest.TestCase):
    def test_count_read_as_written(self):
        text = log("UNKNOWN 83.750 ns: unit 0 tx_on = x", "samples = 4096", "reset_unknowns = 3")
        self.assertEqual(logic.reset_unknowns(text), 3)

    def test_missing_line(self):
        with self.assertRaisesRegex(logic.PostError, "no 'reset_unknowns = N' line"):
            logic.reset_unknowns(log("samples = 4096"))

    def test_repeated_line(self):
        with self.assertRaisesRegex(logic.PostError, "2 lines of reset_unknowns"):
            logic.reset_unknowns(log("samples = 4096", "reset_unknowns = 0", "reset_unknowns = 1"))

    def test_garbled_line(self):
        with self.assertRaisesRegex(logic.PostError, "garbled line"):
            logic.reset_unknowns(log("samples = 4096", "reset_unknowns = x"))

    def test_no_samples(self):
        with self.assertRaisesRegex(logic.PostError, "no samples"):
            logic.reset_unknowns(log("samples = 0", "reset_unknowns = 0"))


def named(text):
    # kind and output of every line that reports one
    return {(line.split()[0], line.split()[5]) for line in text.splitlines() if line.startswith(("UNKNOWN", "HIGH"))}


def run_reset(folder, netlist):
    # the reset test alone on a case netlist with the kit's cell models
    binary = compile_bench(folder, "reset_case", (logic.RESET_BENCH, logic.MODEL, netlist, *logic.kit_cells()), ROOT,
                           logic.CELL_DEFINES)
    return icarus_run(folder, "reset_case", binary, [f"+model_table={logic.TABLE}"])


def run_bench(folder, *arguments):
    return subprocess.run(
        [sys.executable, str(BENCH), *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


class Bench(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def test_design_passes(self):
        if not NETLIST.is_file():
            raise AssertionError(f"{NETLIST} is missing: run make build/flow/figures.txt first")
        result = run_bench(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        failed = [line for line in (self.folder / "logic.log").read_text().splitlines() if line.startswith("FAIL")]
        self.assertEqual(result.stdout.splitlines(), ["failures = 0", "reset_unknowns = 0"], "\n".join(failed[:10]))

    def test_flop_without_reset_is_seen_at_gate_level(self):
        # the case's tx_on comes from a flop with no reset and the other commands from flops with one
        found = logic.figures(self.folder, CASES / "no_reset_netlist.v")
        rtl = (self.folder / "reset_rtl.log").read_text()
        gates = (self.folder / "reset_gates.log").read_text()
        self.assertEqual(logic.reset_unknowns(rtl), 0)

        # every tx_on and tx_path sample of 4 units over 4 cycles with the clock stopped and
        # 64 cycles after reset, at 4 samples a cycle
        self.assertEqual(logic.reset_unknowns(gates), 2176)
        self.assertEqual(named(gates), {("UNKNOWN", "tx_on"), ("UNKNOWN", "tx_path")})
        self.assertEqual(found, {"failures": 0, "reset_unknowns": 2176})

    def test_reset_through_the_clock_is_seen_with_the_clock_stopped(self):
        # tx_on is cleared through its data input, so it stays unknown until the clock starts:
        # tx_on and tx_path of 4 units over 4 cycles at 4 samples a cycle
        text = run_reset(self.folder, CASES / "sync_reset_netlist.v")
        self.assertEqual(logic.reset_unknowns(text), 128)
        self.assertEqual(named(text), {("UNKNOWN", "tx_on"), ("UNKNOWN", "tx_path")})

    def test_command_set_by_reset(self):
        # pa_en's flop is set by reset: high in every sample of the stopped clock, low after
        text = run_reset(self.folder, CASES / "set_in_reset_netlist.v")
        self.assertEqual(logic.reset_unknowns(text), 64)
        self.assertEqual(named(text), {("HIGH", "pa_en")})

    def test_missing_netlist(self):
        result = run_bench(self.folder, "--netlist", CASES / "absent.v")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: gate-level netlist .*absent\.v is missing")

    def test_netlist_that_does_not_compile(self):
        result = run_bench(self.folder, "--netlist", CASES / "cut_netlist.v")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: iverilog failed on reset_gates")

    def test_no_run_folder(self):
        result = run_bench(self.folder / "absent")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: run folder .*absent does not exist")


class Slips(unittest.TestCase):
    """Each deliberate slip of the sequencer, applied to a copy, fails the testbench by the rule it breaks."""

    def run_slip(self, name):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        copy = Path(folder.name)
        (copy / "rtl").mkdir()
        shutil.copy(logic.RTL, copy / "rtl")
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(SLIPS / f"{name}.patch")],
                                 capture_output=True, text=True)
        self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
        binary = compile_bench(copy, "logic", (logic.LOGIC_BENCH, logic.MODEL, copy / "rtl" / "trsw_seq.sv"), ROOT)
        text = icarus_run(copy, "logic", binary, [f"+model_table={logic.TABLE}"])
        self.assertGreater(logic.logic_failures(text), 0)
        return [line for line in text.splitlines() if line.startswith("FAIL ")]

    def test_break_before_make_between_the_receive_paths(self):
        failed = self.run_slip("break_before_make")
        self.assertTrue(any("both receive paths low" in line for line in failed))

    def test_pa_en_without_its_lead(self):
        failed = self.run_slip("late_pa_en")
        self.assertTrue(any(re.search(r"tx_on fell 0\.000 ns after pa_en fell", line) for line in failed))

    def test_shunt_command_missing_in_transmit(self):
        failed = self.run_slip("shunt_from_att")
        self.assertTrue(any("sh_on 0 with tx_on 1 and att_on 0" in line for line in failed))


if __name__ == "__main__":
    unittest.main()
