import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"
RUN = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "constraint.sdc"
RTL = ROOT / "rtl" / "trsw_seq.sv"

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

FIGURE_LINES = ("setup_slack_ns", "hold_slack_ns", "route_violations")


def case_args(case, order=("slow", "fast")):
    folder = CASES / case
    return (
        [(corner, str(folder / f"{corner}.log")) for corner in order],
        str(folder / "5_route_drc.rpt"),
        str(folder / "5_2_route.log"),
    )


def run_script(sta, drc, route, *extra):
    args = []
    for corner, path in sta:
        args += ["--sta", f"{corner}={path}"]
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args, "--drc-report", drc, "--route-log", route, *extra],
        capture_output=True, text=True, cwd=ROOT)


class KnownAnswer(unittest.TestCase):
    def test_slow_worse_in_setup_fast_in_hold(self):
        result, corners = figures.figures(*case_args("flow_slow_worse"))
        self.assertEqual(result, {
            "setup_slack_ns": -0.1234,
            "hold_slack_ns": 0.0421,
            "route_violations": 3,
        })
        self.assertEqual(corners["slow"]["setup"], -0.1234)
        self.assertEqual(corners["fast"]["setup"], 1.5577)

    def test_fast_worse_in_setup_slow_in_hold(self):
        result, _ = figures.figures(*case_args("flow_fast_worse"))
        self.assertEqual(result, {
            "setup_slack_ns": 0.2010,
            "hold_slack_ns": 0.0150,
            "route_violations": 0,
        })

    def test_corner_order_does_not_matter(self):
        for case in ("flow_slow_worse", "flow_fast_worse"):
            with self.subTest(case=case):
                first, _ = figures.figures(*case_args(case))
                second, _ = figures.figures(*case_args(case, order=("fast", "slow")))
                self.assertEqual(first, second)

    def test_command_line(self):
        result = run_script(*case_args("flow_slow_worse"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "setup_slack_ns = -0.1234",
            "hold_slack_ns = 0.0421",
            "route_violations = 3",
        ])


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def check(self, message, case="flow_slow_worse", sta=None, drc=None, route=None):
        default_sta, default_drc, default_route = case_args(case)
        args = (sta or default_sta, drc or default_drc, route or default_route)
        with self.assertRaisesRegex(figures.FigureError, message):
            figures.figures(*args)
        result = run_script(*args)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, "^figures: error: " + message)
        for name in FIGURE_LINES:
            self.assertNotIn(name, result.stdout)

    def edited(self, corner, old, new, case="flow_slow_worse"):
        """The case's corner logs, one of them with old replaced by new."""
        sta, _, _ = case_args(case)
        logs = []
        for name, path in sta:
            text = Path(path).read_text()
            if name == corner:
                self.assertIn(old, text)
                text = text.replace(old, new)
            copy = self.work / f"{name}.log"
            copy.write_text(text)
            logs.append((name, str(copy)))
        return logs

    def test_missing_timing_log(self):
        sta = [("slow", str(CASES / "flow_slow_worse" / "slow.log")),
               ("fast", str(CASES / "flow_slow_worse" / "absent.log"))]
        self.check(r"cannot read timing log .*absent\.log: No such file", sta=sta)

    def test_missing_drc_report(self):
        self.check(r"cannot read DRC report .*absent\.rpt: No such file",
                   drc=str(CASES / "flow_slow_worse" / "absent.rpt"))

    def test_missing_route_log(self):
        self.check(r"cannot read route log .*absent\.log: No such file",
                   route=str(CASES / "flow_slow_worse" / "absent.log"))

    def test_log_cut_off(self):
        self.check(r".*slow\.log has 0 worst max slack lines, not one", case="flow_garbled")

    def test_garbled_slack(self):
        sta = self.edited("fast", "worst slack max 1.5577", "worst slack max 1.55-77")
        self.check(r"worst max slack in .*fast\.log is not a number: 1\.55-77", sta=sta)

    def test_no_path_timed(self):
        sta = self.edited("slow", "worst slack min 0.6261", "worst slack min INF")
        self.check(r"worst min slack in .*slow\.log is INF: no path was timed", sta=sta)

    def test_slack_twice(self):
        sta = self.edited("slow", "worst slack max -0.1234\n",
                          "worst slack max -0.1234\nworst slack max 0.5000\n")
        self.check(r".*slow\.log has 2 worst max slack lines, not one", sta=sta)

    def test_logs_swapped(self):
        sta, _, _ = case_args("flow_slow_worse", order=("fast", "slow"))
        swapped = [("slow", sta[0][1]), ("fast", sta[1][1])]
        self.check(r".*fast\.log is the timing of corner fast, not slow", sta=swapped)

    def test_check_setup_finding(self):
        sta = self.edited("fast", "check_setup begin\n",
                          "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n")
        self.check(r".*fast\.log: check_setup found: Warning: There are 2 unconstrained", sta=sta)

    def test_parasitics_missing(self):
        sta = self.edited("slow", "Found 3 unannotated drivers.", "Found 41 unannotated drivers.")
        self.check(r".*slow\.log: parasitics missing on 41 drivers \(3 have no load\)", sta=sta)

    def test_tool_error(self):
        sta = self.edited("fast", "check_setup end\n",
                          "check_setup end\n[ERROR STA-0164] spef.spef line 12, unknown net.\n")
        self.check(r".*fast\.log has an error: \[ERROR STA-0164\]", sta=sta)

    def test_antenna_counts_differ(self):
        sta = self.edited("fast", "Found 1 net violations.", "Found 4 net violations.")
        self.check(r"antenna counts differ between corners: \[1, 4\]", sta=sta)

    def test_drc_report_disagrees_with_log(self):
        report = self.work / "drc.rpt"
        report.write_text("")
        self.check(r"DRC report .*drc\.rpt lists 0 violations, route log .* ends at 2",
                   drc=str(report))

    def test_route_log_without_count(self):
        log = self.work / "route.log"
        log.write_text("[INFO DRT-0180] Post processing.\n")
        self.check(r"route log .*route\.log has no violation count", route=str(log))

    def test_corner_timed_twice(self):
        sta, _, _ = case_args("flow_slow_worse", order=("slow", "slow"))
        self.check(r"a corner is timed twice", sta=sta)


class Constraint(unittest.TestCase):
    def ports(self, direction):
        header = RTL.read_text().split(");", 1)[0]
        return re.findall(rf"\b{direction}\s+logic\s+(\w+)", header)

    def group(self, name):
        found = re.findall(rf"^set {name} \[get_ports \{{([^}}]*)\}}\]$", SDC.read_text(), re.MULTILINE)
        self.assertEqual(len(found), 1, name)
        return found[0].split()

    def test_every_pin_constrained(self):
        inputs = self.ports("input")
        self.assertEqual(inputs[0], "clk")
        self.assertEqual(sorted(self.group("async_inputs")), sorted(inputs[1:]))
        self.assertEqual(sorted(self.group("outputs")), sorted(self.ports("output")))
        self.assertEqual(self.ports("output"), ["tx_on", "rx_on", "att_on", "sh_on", "pa_en"])

    def test_clock_and_derate(self):
        lines = SDC.read_text().splitlines()
        for line in ("set period 5.0", "create_clock -name clk -period $period [get_ports clk]",
                     "set_timing_derate -early 0.95", "set_timing_derate -late 1.05"):
            self.assertIn(line, lines)


class RunScript(unittest.TestCase):
    def run_flow(self, *args, **env):
        return subprocess.run(
            ["sh", str(RUN), *map(str, args)], capture_output=True, text=True, cwd=ROOT,
            env={**os.environ, **env}, timeout=120)

    def test_usage(self):
        result = self.run_flow()
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage: sh flow/run.sh OUTDIR", result.stderr)

    def test_flow_that_cannot_run(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_flow(folder, FLOW_HOME=str(Path(folder) / "nokit"))
            self.assertTrue((Path(folder) / "flow.log").exists())
        self.assertEqual(result.returncode, 1)
        self.assertIn("run.sh: flow failed", result.stderr)
        for name in FIGURE_LINES:
            self.assertNotIn(name, result.stdout)

    def test_path_that_make_cannot_take(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_flow(Path(folder) / "two words")
        self.assertEqual(result.returncode, 2)
        self.assertIn("has a character that make can't take", result.stderr)


if __name__ == "__main__":
    unittest.main()


class Placed(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.final = self.work / "final.v"
        self.final.write_text("module trsw_seq (clk);\n  input clk;\nendmodule\n")

    def tearDown(self):
        self.folder.cleanup()

    def placed(self, text):
        path = self.work / "placed.v"
        path.write_text(text)
        return str(path)

    def test_same_netlist(self):
        self.assertEqual(figures.same_netlist(str(self.final), self.placed(self.final.read_text())), 1)

    def test_netlist_differs_in_one_cell(self):
        self.assertEqual(figures.same_netlist(str(self.final), self.placed("module trsw_seq (rst);\n  input rst;\nendmodule\n")), 0)

    def test_printed_row(self):
        result = run_script(*case_args("flow_slow_worse"), "--placed", str(self.final), self.placed("module x;\nendmodule\n"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "netlist_placed = 0")

    def test_missing_placed_netlist(self):
        with self.assertRaisesRegex(figures.FigureError, "cannot read placed netlist"):
            figures.same_netlist(str(self.final), str(self.work / "absent.v"))

    def test_empty_final_netlist(self):
        self.final.write_text("\n")
        with self.assertRaisesRegex(figures.FigureError, "final netlist .* is empty"):
            figures.same_netlist(str(self.final), self.placed("module x;\nendmodule\n"))
