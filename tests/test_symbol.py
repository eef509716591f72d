import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "symbol.py"
NETLIST = ROOT / "spice" / "notrsw.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import symbol  # noqa: E402

PORTS = "ANTP ANTN TXP TXN RXP RXN TX RX ATT SLEEP CLK RST_N PA_EN VDD VSS"
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def pins(text):
    # name, direction and centre of every pin box, in file order
    found = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)", text, re.MULTILINE):
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        found.append((match.group(5), match.group(6), x, y))
    return found


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def run_script(self, netlist, name="notrsw"):
        out = self.folder / "notrsw.sym"
        result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), name, str(out)],
                                capture_output=True, text=True, timeout=60)
        return result, out

    def case(self, text):
        path = self.folder / "case.spice"
        path.write_text(text)
        return path


class Netlist(Folder):
    def test_xschem_places_every_pin_in_order(self):
        # a cell that brings every pin of the macro out to its own port, each placed on the pin's end
        self.assertIsNotNone(shutil.which("xschem"), "xschem is not installed")
        result, symbol_path = self.run_script(NETLIST)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 "C {notrsw.sym} 0 0 0 0 {name=xswitch}"]
        for number, (name, direction, x, y) in enumerate(pins(symbol_path.read_text()), start=1):
            lines.append(f"C {{{PIN_SYMBOLS[direction]}}} {x:g} {y:g} 0 0 {{name=p{number} lab=chip_{name.lower()}}}")
        schematic = self.folder / "wrapper.sch"
        schematic.write_text("\n".join(lines) + "\n")
        rcfile = self.folder / "xschemrc"
        rcfile.write_text(f"source {ROOT / 'xschem' / 'xschemrc'}\nappend XSCHEM_LIBRARY_PATH :{self.folder}\n")
        home = self.folder / "home"
        (home / ".xschem").mkdir(parents=True)

        run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rcfile),
                              "-o", str(self.folder / "out"), str(schematic)],
                             capture_output=True, text=True, timeout=120, cwd=self.folder,
                             env={**os.environ, "HOME": str(home)})
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        text = (self.folder / "out" / "wrapper.spice").read_text().replace("\n+", " ")
        instances = [line.split() for line in text.splitlines() if line.startswith("xswitch ")]
        self.assertEqual(len(instances), 1, text)
        want = ["xswitch", *(f"chip_{port.lower()}" for port in PORTS.split()), "notrsw"]
        self.assertEqual(instances[0], want)
        # no empty subcircuit that would shadow the macro's netlist
        self.assertNotIn(".subckt notrsw", text.lower())


class Symbol(Folder):
    def test_pins_follow_the_subcircuit(self):
        result, out = self.run_script(NETLIST)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = pins(out.read_text())
        self.assertEqual(" ".join(name for name, _, _, _ in found), PORTS)
        directions = {name: direction for name, direction, _, _ in found}
        self.assertEqual(directions["PA_EN"], "out")
        self.assertEqual([name for name, direction in directions.items() if direction == "in"],
                         ["TX", "RX", "ATT", "SLEEP", "CLK", "RST_N"])
        ends = [(x, y) for _, _, x, y in found]
        self.assertEqual(len(set(ends)), len(ends), "two pins share an end")

    def test_continued_port_list(self):
        path = self.case(".subckt notrsw ANTP ANTN TXP TXN RXP RXN TX RX\n+ ATT SLEEP CLK RST_N PA_EN\n+ VDD VSS\n.ends\n")
        self.assertEqual(" ".join(symbol.ports(path, "notrsw")), PORTS)

    def test_unplaced_pin_fails(self):
        result, out = self.run_script(self.case(f".subckt notrsw {PORTS} VBIAS\n.ends notrsw\n"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("no place for pin VBIAS", result.stderr)
        self.assertFalse(out.exists())

    def test_missing_pin_fails(self):
        result, out = self.run_script(self.case(f".subckt notrsw {PORTS.replace(' VSS', '')}\n.ends notrsw\n"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("has no pin VSS", result.stderr)
        self.assertFalse(out.exists())

    def test_repeated_pin_fails(self):
        with self.assertRaisesRegex(symbol.SymbolError, "repeats a port"):
            symbol.ports(self.case(f".subckt notrsw {PORTS} VDD\n.ends\n"), "notrsw")

    def test_garbled_pin_fails(self):
        with self.assertRaisesRegex(symbol.SymbolError, "garbled port 'PA_EN;'"):
            symbol.ports(self.case(f".subckt notrsw {PORTS.replace('PA_EN', 'PA_EN;')}\n.ends\n"), "notrsw")

    def test_missing_subcircuit_fails(self):
        result, out = self.run_script(self.case(".subckt trsw_rf a b\n.ends\n"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("defines subcircuit notrsw 0 times", result.stderr)
        self.assertFalse(out.exists())

    def test_missing_netlist_fails(self):
        result, out = self.run_script(self.folder / "absent.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent.spice is missing", result.stderr)
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
