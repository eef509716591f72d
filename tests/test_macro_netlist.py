import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import macro_netlist  # noqa: E402

RF = ROOT / "spice/trsw_rf.spice"
TOP = ROOT / "spice/notrsw.spice"
PATH_PINS = ("ANTP", "ANTN", "TXP", "TXN", "RXP", "RXN")

# the leaves as black boxes, so netgen compares the levels above them
LEAVES = """.subckt trsw_core antp antn txp txn rxp rxn gtx grx gatt gsh pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4
+ pw5 dnw5 pw6 dnw6 pw7 dnw7 pw8 dnw8 pw9 dnw9 pw10 dnw10 vdd vss
.ends
.subckt gate_drv in out vdd vss
.ends
.subckt trsw_seq clk rst_n tx rx att sleep tx_on rx_on att_on sh_on pa_en vdd vss
.ends
"""

# what extraction cannot see, as netgen reads it: wells with nothing drawn, paths of zero ohm
UNSEEN = (".subckt sw_wells " + " ".join(f"pw{k} dnw{k}" for k in range(1, 11)) + " vss\n.ends\n"
          + ".subckt trsw_paths " + " ".join(PATH_PINS) + " " + " ".join(f"{pin.lower()}_core" for pin in PATH_PINS) + "\n"
          + "".join(f"r{pin.lower()} {pin} {pin.lower()}_core 0\n" for pin in PATH_PINS) + ".ends\n")


def netgen_match(first, second, work):
    result = subprocess.run(["netgen", "-batch", "lvs", f"{first} notrsw", f"{second} notrsw", "/dev/null", str(work / "lvs.out")],
                            capture_output=True, text=True, cwd=work, timeout=120)
    report = (work / "lvs.out").read_text(errors="replace") if (work / "lvs.out").is_file() else ""
    finals = [line for line in report.splitlines() if line.startswith("Final result:")]
    if result.returncode != 0 or not finals:
        raise AssertionError(f"netgen gave no final result:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return finals[-1] == "Final result: Circuits match uniquely."


class Netlist(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.lvs = self.work / "notrsw_lvs.spice"
        macro_netlist.main(["--rf", str(RF), "--top", str(TOP), "--out", str(self.lvs)])

    def tearDown(self):
        self.folder.cleanup()

    def test_wells_gone_and_paths_joined(self):
        text = self.lvs.read_text()
        self.assertNotIn("sw_wells", text.split("\n", 2)[2])
        self.assertNotIn("trsw_paths", text.split("\n", 2)[2])
        core = next(line for line in text.splitlines() if line.startswith("xcore "))
        self.assertEqual(core.split()[1:7], list(PATH_PINS))
        self.assertIn("pw1 dnw1", core)

    def test_netgen_matches_the_simulated_levels(self):
        simulated = self.work / "simulated.spice"
        simulated.write_text(LEAVES + UNSEEN + RF.read_text() + TOP.read_text())
        drawn = self.work / "drawn.spice"
        drawn.write_text(LEAVES + self.lvs.read_text())
        self.assertTrue(netgen_match(simulated, drawn, self.work))

    def test_netgen_refuses_a_pwell_tied_to_ground(self):
        simulated = self.work / "simulated.spice"
        simulated.write_text(LEAVES + UNSEEN + RF.read_text() + TOP.read_text())
        text = self.lvs.read_text()
        self.assertIn(" GSH pw1 ", text)
        drawn = self.work / "drawn.spice"
        drawn.write_text(LEAVES + text.replace(" GSH pw1 ", " GSH VSS "))
        self.assertFalse(netgen_match(simulated, drawn, self.work))


class Refusals(unittest.TestCase):
    def rf(self, body):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "trsw_rf.spice"
        path.write_text(body)
        return path

    def check(self, body, message):
        with self.assertRaisesRegex(macro_netlist.NetlistError, message):
            macro_netlist.lvs_rf(macro_netlist.subcircuit(self.rf(body), "trsw_rf"))

    def test_no_wells(self):
        self.check(".subckt trsw_rf A B\nxpaths A B C D E F a b c d e f trsw_paths\nxcore a b trsw_core\n.ends\n",
                   "places sw_wells 0 times")

    def test_paths_twice(self):
        line = "xpaths A B C D E F a b c d e f trsw_paths\n"
        self.check(".subckt trsw_rf A B\n" + line + line.replace("xpaths", "xpaths2") + "xwells p VSS sw_wells\nxcore a b trsw_core\n.ends\n",
                   "places trsw_paths 2 times")

    def test_paths_short_of_nodes(self):
        self.check(".subckt trsw_rf A B\nxpaths A B a b trsw_paths\nxwells p VSS sw_wells\n.ends\n",
                   "trsw_paths instance has 4 nodes")

    def test_inner_node_unused(self):
        self.check(".subckt trsw_rf A B C D E F\nxpaths A B C D E F a b c d e f trsw_paths\nxwells p VSS sw_wells\nxcore a b c d e trsw_core\n.ends\n",
                   "no instance uses the inner path nodes f")

    def test_no_subcircuit(self):
        with self.assertRaisesRegex(macro_netlist.NetlistError, "has no subcircuit trsw_rf"):
            macro_netlist.subcircuit(self.rf(".subckt other A\n.ends\n"), "trsw_rf")

    def test_no_ends(self):
        with self.assertRaisesRegex(macro_netlist.NetlistError, "has no .ends"):
            macro_netlist.subcircuit(self.rf(".subckt trsw_rf A\nxcore A trsw_core\n"), "trsw_rf")

    def test_missing_file(self):
        with self.assertRaisesRegex(macro_netlist.NetlistError, "is missing"):
            macro_netlist.subcircuit(Path("/nonexistent/trsw_rf.spice"), "trsw_rf")


if __name__ == "__main__":
    unittest.main()
