import contextlib
import io
import math
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import numpy as np
import skrf

from tests.test_sparam_post import GRID, Case, attenuated_network, directional_case, write_sparameters

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "touchstone.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import sparam  # noqa: E402
import touchstone  # noqa: E402
from rfdata import PostError  # noqa: E402

CORNER = "tt_27C_1v80"
MODES = ("transmit", "receive", "attenuated")


def db(value):
    return 20 * math.log10(value)


# uncoupled legs with chosen transmissions, so each mixed-mode figure is one of them
def known_case():
    case = directional_case(tx_forward=0.8, tx_reverse=0.85, tx_leak_forward=0.05, tx_leak_reverse=0.04,
                            tx_reflect=0.1, rx_forward=0.75, rx_reverse=0.7, rx_reflect=0.12)
    att = attenuated_network(forward=0.25, reverse=0.26, ant_reflect=0.05, rx_reflect=0.07)
    return Case(case.tx, case.rx, att=att)


KNOWN = {
    "sparam.il_tx_db": -db(0.8),
    "sparam.il_rx_db": -db(0.7),
    "sparam.iso_db": -db(0.05),
    "sparam.rl_ant_db": db(0.12),
    "sparam.scd_db": db(0.01),
    "sparam.att_min_db": -db(0.26),
    "sparam.att_max_db": -db(0.25),
    "sparam.rl_att_ant_db": db(0.05),
    "sparam.rl_att_rx_db": db(0.07),
}


def values_text(figures, corner=CORNER):
    lines = ["row,where,value,unit,netlist"]
    for row, figure in touchstone.ROWS:
        lines.append(f"{row},{corner},{figures[figure]:.6g},dB,schematic")
    # mismatch samples, which the check leaves alone
    lines.append(f"conversion,{corner} sample 1,-61.2,dB,schematic")
    return "\n".join(lines) + "\n"


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.run_folder = self.root / "sparam" / CORNER
        self.run_folder.mkdir(parents=True)
        self.out = self.root / "touchstone"

    def write_case(self, case=None):
        (case or known_case()).write(self.run_folder)

    def check(self, values):
        path = self.root / "values.csv"
        path.write_text(values)
        with contextlib.redirect_stdout(io.StringIO()) as output:
            touchstone.check(self.out, path, [self.run_folder])
        return output.getvalue()


class KnownAnswer(Folder):
    def test_figures_read_back(self):
        self.write_case()
        touchstone.write_run(self.run_folder, self.out)
        found = touchstone.read_back(self.out, CORNER)
        self.assertEqual(set(found), set(KNOWN))
        for name, value in KNOWN.items():
            self.assertAlmostEqual(found[name], value, delta=1e-9, msg=name)

    def test_check_passes_on_the_printed_figures(self):
        self.write_case()
        text = self.check(values_text(KNOWN))
        self.assertIn(f"{len(touchstone.ROWS)} rows reproduced to 6 digits from 1 corners", text)
        self.assertIn("conversion: not compared", text)

    def test_sixth_digit_off_fails_either_way(self):
        self.write_case()
        for step in (1, -1):
            with self.subTest(step=step):
                # -db(0.8) = 1.93820 prints as 1.9382, so the sixth digit is the fifth decimal
                figures = dict(KNOWN, **{"sparam.il_tx_db": KNOWN["sparam.il_tx_db"] + step * 1e-5})
                with self.assertRaisesRegex(PostError, r"il_ant_tx at tt_27C_1v80: 1\.938(19|21) in the table, 1\.9382 read"):
                    self.check(values_text(figures))

    def test_rows_of_each_mode_are_told_apart(self):
        # the transmit and receive losses swapped in the table
        self.write_case()
        figures = dict(KNOWN, **{"sparam.il_tx_db": KNOWN["sparam.il_rx_db"], "sparam.il_rx_db": KNOWN["sparam.il_tx_db"]})
        with self.assertRaisesRegex(PostError, "il_ant_tx at tt_27C_1v80.*\n.*il_ant_rx at tt_27C_1v80"):
            self.check(values_text(figures))


class ReadBack(Folder):
    def distinct_case(self):
        # every entry of every mode its own value, so a moved entry shows
        def mode(offset):
            s = np.empty((len(GRID), 6, 6), dtype=complex)
            for row in range(6):
                for column in range(6):
                    s[:, row, column] = (offset + 10 * (row + 1) + column + 1) / 1000 * np.exp(1j * GRID / 1e9)
            return s
        return Case(mode(0), mode(100), att=mode(200))

    def test_file_holds_the_bench_data(self):
        case = self.distinct_case()
        self.write_case(case)
        paths = touchstone.write_run(self.run_folder, self.out)
        self.assertEqual([path.name for path in paths], [f"notrsw_{CORNER}_{mode}.s6p" for mode in MODES])
        for path, source, want in zip(paths, ("sp_tx.dat", "sp_rx.dat", "sp_att.dat"), (case.tx, case.rx, case.att)):
            network = skrf.Network(str(path))
            frequency, s = sparam.read_sparameters(self.run_folder / source)
            self.assertTrue(np.array_equal(network.f, frequency), msg=path.name)
            self.assertTrue(np.array_equal(network.s, s), msg=path.name)
            self.assertTrue(np.allclose(network.s, want, rtol=1e-11, atol=0), msg=path.name)
            self.assertTrue(np.all(network.z0 == 50.0), msg=path.name)

    def test_port_order(self):
        self.write_case(self.distinct_case())
        path = touchstone.write_run(self.run_folder, self.out)[0]
        network = skrf.Network(str(path))
        self.assertEqual(network.port_names, ["ANTP", "ANTN", "TXP", "TXN", "RXP", "RXN"])
        # s_3_1 of the bench, into TXP from ANTP
        self.assertAlmostEqual(abs(network.s[0, 2, 0]), 0.031, places=12)
        text = path.read_text()
        self.assertIn("! port order 1 ANTP, 2 ANTN, 3 TXP, 4 TXN, 5 RXP, 6 RXN\n", text)
        self.assertIn(f"! notrsw at {CORNER}, transmit mode", text)

    def test_ports_named_in_another_order_fail(self):
        self.write_case()
        path = touchstone.write_run(self.run_folder, self.out)[0]
        text = path.read_text().replace("Port[3] = TXP", "Port[3] = RXP").replace("Port[5] = RXP", "Port[5] = TXP")
        path.write_text(text)
        with self.assertRaisesRegex(PostError, "names its ports ANTP ANTN RXP TXN TXP RXN"):
            touchstone.read_touchstone(path)

    def test_either_column_order_of_the_bench(self):
        case = self.distinct_case()
        for row_outer in (False, True):
            with self.subTest(row_outer=row_outer):
                case.write(self.run_folder, row_outer)
                path = touchstone.write_run(self.run_folder, self.out)[0]
                self.assertTrue(np.allclose(skrf.Network(str(path)).s, case.tx, rtol=1e-11, atol=0))


class BadInput(Folder):
    def test_missing_mode_writes_nothing(self):
        self.write_case()
        (self.run_folder / "sp_att.dat").unlink()
        with self.assertRaisesRegex(PostError, "sp_att.dat is missing"):
            touchstone.write_run(self.run_folder, self.out)
        self.assertFalse(self.out.exists())

    def test_missing_run_folder(self):
        with self.assertRaisesRegex(PostError, "does not exist"):
            touchstone.write_run(self.root / "absent", self.out)

    def test_garbled_bench_data(self):
        self.write_case()
        path = self.run_folder / "sp_rx.dat"
        lines = path.read_text().splitlines()
        fields = lines[3].split()
        fields[5] = "0.1x"
        lines[3] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(PostError, "garbled number '0.1x'"):
            touchstone.write_run(self.run_folder, self.out)

    def test_grid_without_the_band_edge(self):
        case = known_case()
        case.write(self.run_folder)
        write_sparameters(self.run_folder / "sp_tx.dat", GRID[1:], case.tx[1:])
        with self.assertRaisesRegex(PostError, "no point at 2.4 GHz"):
            touchstone.write_run(self.run_folder, self.out)

    def test_cut_touchstone_file(self):
        self.write_case()
        path = touchstone.write_run(self.run_folder, self.out)[1]
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-3]) + "\n")
        with self.assertRaisesRegex(PostError, "not a readable Touchstone file"):
            touchstone.read_touchstone(path)

    def test_missing_touchstone_file(self):
        self.write_case()
        touchstone.write_run(self.run_folder, self.out)
        (self.out / f"notrsw_{CORNER}_attenuated.s6p").unlink()
        with self.assertRaisesRegex(PostError, "attenuated.s6p is missing"):
            touchstone.read_back(self.out, CORNER)

    def test_missing_values(self):
        self.write_case()
        with self.assertRaisesRegex(PostError, "values.csv is missing"):
            touchstone.check(self.out, self.root / "values.csv", [self.run_folder])

    def test_missing_row(self):
        self.write_case()
        text = "".join(line + "\n" for line in values_text(KNOWN).splitlines() if not line.startswith("isolation_with_pad"))
        with self.assertRaisesRegex(PostError, "no isolation_with_pad row at tt_27C_1v80"):
            self.check(text)

    def test_other_corner_only(self):
        self.write_case()
        with self.assertRaisesRegex(PostError, "no il_ant_tx row at tt_27C_1v80"):
            self.check(values_text(KNOWN, "ss_85C_1v62"))

    def test_garbled_value(self):
        self.write_case()
        with self.assertRaisesRegex(PostError, "garbled value '1.9382dB' for il_ant_tx"):
            self.check(values_text(KNOWN).replace(",1.9382,", ",1.9382dB,"))

    def test_repeated_row(self):
        self.write_case()
        text = values_text(KNOWN)
        with self.assertRaisesRegex(PostError, "holds return_loss at tt_27C_1v80 twice"):
            self.check(text + text.splitlines()[4] + "\n")

    def test_command_line_fails_with_a_message(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "check", str(self.out), str(self.root / "values.csv"),
                                 str(self.run_folder)], capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^error: .*values.csv is missing")


class Rows(unittest.TestCase):
    def test_every_sparam_row_of_the_signoff_is_compared_or_named(self):
        figures = {}
        for name in ("notrsw.toml", "notrsw.limits.toml"):
            with open(ROOT / "signoff" / name, "rb") as file:
                for spec in tomllib.load(file).get("spec", []):
                    if spec.get("figure", "").startswith("sparam."):
                        figures[spec["name"]] = spec["figure"]
        self.assertEqual(figures, dict(touchstone.ROWS) | touchstone.SKIPPED)


if __name__ == "__main__":
    unittest.main()
