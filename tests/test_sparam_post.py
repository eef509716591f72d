import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
sys.path.insert(0, str(POST))

import sparam  # noqa: E402
from rfdata import PostError  # noqa: E402

ANTP, ANTN, TXP, TXN, RXP, RXN = range(6)
Z0 = 50.0
GRID = np.linspace(2.4e9, 5.9e9, 36)
TOLERANCE_DB = 0.01
LEG_OHMS = 2.0


def db(value):
    return 20 * math.log10(abs(value))


def resistor(ohms):
    return lambda omega: 1 / ohms


def capacitor(farads):
    return lambda omega: 1j * omega * farads


def solve(elements, frequency):
    # nodes 0 to 5 are the ports, higher numbers are internal, -1 is ground
    count = max(6, 1 + max(max(first, second) for first, second, _ in elements))
    s = np.empty((len(frequency), 6, 6), dtype=complex)
    for index, value in enumerate(frequency):
        omega = 2 * math.pi * value
        admittance = np.zeros((count, count), dtype=complex)
        for first, second, element in elements:
            y = element(omega)
            for node in (first, second):
                if node >= 0:
                    admittance[node, node] += y
            if first >= 0 and second >= 0:
                admittance[first, second] -= y
                admittance[second, first] -= y
        # fold internal nodes into the ports
        ports = admittance[:6, :6]
        if count > 6:
            ports = ports - admittance[:6, 6:] @ np.linalg.solve(admittance[6:, 6:], admittance[6:, :6])
        unit = np.eye(6)
        s[index] = np.linalg.solve(unit + Z0 * ports, unit - Z0 * ports)
    return s


def h_pad(antenna, path, loss_db, internal):
    # matched to 100 ohm differential, its common mode is not matched
    k = 10 ** (loss_db / 20)
    series = Z0 * (k - 1) / (k + 1)
    across = 4 * Z0 * k / (k * k - 1)
    middle_p, middle_n = internal
    return [
        (antenna[0], middle_p, resistor(series)),
        (middle_p, path[0], resistor(series)),
        (antenna[1], middle_n, resistor(series)),
        (middle_n, path[1], resistor(series)),
        (middle_p, middle_n, resistor(across)),
    ]


def h_pad_common_db(loss_db):
    k = 10 ** (loss_db / 20)
    series = Z0 * (k - 1) / (k + 1)
    return -db(2 * Z0 / (2 * Z0 + 2 * series))


def through(frequency, pairs):
    s = np.zeros((len(frequency), 6, 6), dtype=complex)
    for (to, source), value in pairs.items():
        s[:, to, source] = value
    return s


def write_sparameters(path, frequency, s, row_outer=False):
    if row_outer:
        order = [(row, col) for row in range(6) for col in range(6)]
    else:
        order = [(row, col) for col in range(6) for row in range(6)]
    names = ["frequency"]
    for row, col in order:
        names += [f"s_{row + 1}_{col + 1}"] * 2
    lines = [" " + "".join(f"{name:<20}" for name in names)]
    for index, value in enumerate(frequency):
        fields = [value]
        for row, col in order:
            fields += [s[index, row, col].real, s[index, row, col].imag]
        lines.append(" " + " ".join(f"{field: .12e}" for field in fields))
    Path(path).write_text("\n".join(lines) + "\n")


def permute(s, first, second):
    order = list(range(6))
    order[first], order[second] = order[second], order[first]
    return s[:, order][:, :, order]


class Case:
    # the attenuated mode is a 12 dB h pad from ANT to RX unless one is given
    def __init__(self, tx, rx, frequency=GRID, rx_frequency=None, att=None, att_frequency=None):
        self.tx = tx
        self.rx = rx
        self.frequency = frequency
        self.rx_frequency = frequency if rx_frequency is None else rx_frequency
        self.att_frequency = frequency if att_frequency is None else att_frequency
        if att is None:
            att = solve(h_pad((ANTP, ANTN), (RXP, RXN), 12.0, (6, 7)), self.att_frequency)
        self.att = att

    def write(self, folder, row_outer=False):
        write_sparameters(Path(folder) / "sp_tx.dat", self.frequency, self.tx, row_outer)
        write_sparameters(Path(folder) / "sp_rx.dat", self.rx_frequency, self.rx, row_outer)
        write_sparameters(Path(folder) / "sp_att.dat", self.att_frequency, self.att, row_outer)


def pads_case():
    tx = solve(h_pad((ANTP, ANTN), (TXP, TXN), 1.5, (6, 7)), GRID)
    rx = solve(h_pad((ANTP, ANTN), (RXP, RXN), 2.0, (6, 7)), GRID)
    return Case(tx, rx)


def capacitor_case(tx_farads=30e-15, rx_farads=100e-15):
    def coupling(farads):
        return [(TXP, RXP, capacitor(farads)), (TXN, RXN, capacitor(farads))]

    return Case(solve(coupling(tx_farads), GRID), solve(coupling(rx_farads), GRID))


def series_case(tx_ohms, rx_ohms):
    def legs(path, ohms):
        return [(ANTP, path[0], resistor(ohms[0])), (ANTN, path[1], resistor(ohms[1]))]

    return Case(solve(legs((TXP, TXN), tx_ohms), GRID), solve(legs((RXP, RXN), rx_ohms), GRID))


def series_expected(ohms):
    through_p, through_n = (2 * Z0 / (2 * Z0 + r) for r in ohms)
    reflect_p, reflect_n = (r / (2 * Z0 + r) for r in ohms)
    return {
        "il": -db((through_p + through_n) / 2),
        "rl": db((reflect_p + reflect_n) / 2),
        "scd": db((through_p - through_n) / 2) if ohms[0] != ohms[1] else -300.0,
    }


def reactive_leg(antenna, port, kind, value):
    if kind == "shunt":
        return [(antenna, -1, capacitor(value)), (antenna, port, resistor(LEG_OHMS))]
    if kind == "series":
        return [(antenna, port, capacitor(value))]
    return [(antenna, port, resistor(value))]


def reactive_case(tx, rx):
    def legs(path, kind, value):
        return reactive_leg(ANTP, path[0], kind, value) + reactive_leg(ANTN, path[1], kind, value)

    return Case(solve(legs((TXP, TXN), *tx), GRID), solve(legs((RXP, RXN), *rx), GRID))


def reactive_reflection(kind, value, frequency):
    # half circuit with the far port matched
    omega = 2 * math.pi * frequency
    if kind == "shunt":
        impedance = 1 / (1j * omega * value + 1 / (LEG_OHMS + Z0))
    elif kind == "series":
        impedance = Z0 + 1 / (1j * omega * value)
    else:
        impedance = Z0 + value
    return abs((impedance - Z0) / (impedance + Z0))


def directional_case(frequency=GRID, **values):
    # uncoupled legs with chosen non-reciprocal transmissions, so Sdd is the
    # mean and Scd half the difference of the two legs
    chosen = dict(
        tx_forward=0.8, tx_reverse=0.8, tx_leak_forward=0.05, tx_leak_reverse=0.05,
        tx_skew_forward=0.01, tx_skew_reverse=0.01, tx_reflect=0.1, tx_reflect_across=0.0,
        rx_forward=0.8, rx_reverse=0.8, rx_skew_forward=0.01, rx_skew_reverse=0.01,
        rx_reflect=0.1, rx_reflect_across=0.0,
    )
    chosen.update(values)

    def mode(path, forward, reverse, skew_forward, skew_reverse, reflect, across, leak_forward, leak_reverse):
        p, n = path
        pairs = {
            (p, ANTP): forward + skew_forward, (n, ANTN): forward - skew_forward,
            (ANTP, p): reverse + skew_reverse, (ANTN, n): reverse - skew_reverse,
            (ANTP, ANTP): reflect, (ANTN, ANTN): reflect,
            (ANTP, ANTN): across, (ANTN, ANTP): across,
            (RXP, TXP): leak_forward, (RXN, TXN): leak_forward,
            (TXP, RXP): leak_reverse, (TXN, RXN): leak_reverse,
        }
        return through(frequency, pairs)

    tx = mode((TXP, TXN), chosen["tx_forward"], chosen["tx_reverse"], chosen["tx_skew_forward"],
              chosen["tx_skew_reverse"], chosen["tx_reflect"], chosen["tx_reflect_across"],
              chosen["tx_leak_forward"], chosen["tx_leak_reverse"])
    rx = mode((RXP, RXN), chosen["rx_forward"], chosen["rx_reverse"], chosen["rx_skew_forward"],
              chosen["rx_skew_reverse"], chosen["rx_reflect"], chosen["rx_reflect_across"], 0.01, 0.01)
    return Case(tx, rx, frequency)


def attenuated_network(frequency=GRID, forward=0.25, reverse=0.25, ant_reflect=0.05, ant_across=0.0,
                       rx_reflect=0.05, rx_across=0.0, leak=0.01):
    # uncoupled legs, so Sdd from ANT to RX is the leg's transmission and Sdd at a port is reflect - across
    pairs = {
        (RXP, ANTP): forward, (RXN, ANTN): forward, (ANTP, RXP): reverse, (ANTN, RXN): reverse,
        (ANTP, ANTP): ant_reflect, (ANTN, ANTN): ant_reflect, (ANTP, ANTN): ant_across, (ANTN, ANTP): ant_across,
        (RXP, RXP): rx_reflect, (RXN, RXN): rx_reflect, (RXP, RXN): rx_across, (RXN, RXP): rx_across,
        (TXP, ANTP): leak, (TXN, ANTN): leak, (ANTP, TXP): leak, (ANTN, TXN): leak,
    }
    return through(frequency, pairs)


def attenuated_case(frequency=GRID, **values):
    case = directional_case(frequency)
    return Case(case.tx, case.rx, frequency, att=attenuated_network(frequency, **values))


def run_case(case, row_outer=False):
    with tempfile.TemporaryDirectory() as folder:
        case.write(folder, row_outer)
        with contextlib.redirect_stdout(io.StringIO()):
            return sparam.main(folder)


class KnownAnswers(unittest.TestCase):
    def assertFigure(self, figures, name, expected):
        self.assertAlmostEqual(figures[name], expected, delta=TOLERANCE_DB, msg=name)

    def test_pads(self):
        figures = run_case(pads_case())
        self.assertFigure(figures, "il_tx_db", 1.5)
        self.assertFigure(figures, "il_rx_db", 2.0)
        self.assertLess(figures["rl_ant_db"], -100)

    def test_pads_from_ngspice(self):
        with contextlib.redirect_stdout(io.StringIO()):
            figures = sparam.main(ROOT / "tests" / "cases" / "sparam_pads")
        self.assertFigure(figures, "il_tx_db", 1.5)
        self.assertFigure(figures, "il_rx_db", 2.0)
        self.assertLess(figures["rl_ant_db"], -100)
        self.assertGreater(figures["iso_db"], 100)
        self.assertFigure(figures, "att_min_db", 12.0)
        self.assertFigure(figures, "att_max_db", 12.0)
        self.assertLess(figures["rl_att_ant_db"], -100)
        self.assertLess(figures["rl_att_rx_db"], -100)

    def test_attenuated_pad(self):
        case = pads_case()
        for loss in (6.0, 12.0):
            with self.subTest(loss=loss):
                att = solve(h_pad((ANTP, ANTN), (RXP, RXN), loss, (6, 7)), GRID)
                figures = run_case(Case(case.tx, case.rx, att=att))
                self.assertFigure(figures, "att_min_db", loss)
                self.assertFigure(figures, "att_max_db", loss)
                self.assertFigure(figures, "il_rx_db", 2.0)

    def test_attenuated_series_resistors(self):
        # 100 ohm in each leg from ANT to RX: 2 x 50 / 200 through, 100 / 200 reflected at both ends
        legs = [(ANTP, RXP, resistor(100.0)), (ANTN, RXN, resistor(100.0))]
        case = series_case((5.0, 5.0), (5.0, 5.0))
        figures = run_case(Case(case.tx, case.rx, att=solve(legs, GRID)))
        self.assertFigure(figures, "att_min_db", -db(0.5))
        self.assertFigure(figures, "att_max_db", -db(0.5))
        self.assertFigure(figures, "rl_att_ant_db", db(0.5))
        self.assertFigure(figures, "rl_att_rx_db", db(0.5))

    def test_attenuated_mode_leaves_other_figures(self):
        case = series_case((2.0, 12.0), (5.0, 5.0))
        plain = run_case(case)
        other = run_case(Case(case.tx, case.rx, att=attenuated_network(forward=0.9, leak=0.5, ant_reflect=0.4)))
        for name in ("il_tx_db", "il_rx_db", "iso_db", "rl_ant_db", "scd_db"):
            self.assertEqual(plain[name], other[name], name)

    def test_either_column_order(self):
        case = directional_case(tx_forward=0.7, tx_skew_forward=0.03)
        self.assertEqual(run_case(case), run_case(case, row_outer=True))

    def test_capacitor_isolation(self):
        figures = run_case(capacitor_case())
        reactance = 1 / (2 * math.pi * 5.9e9 * 30e-15)
        self.assertFigure(figures, "iso_db", 10 * math.log10(1 + (reactance / (2 * Z0)) ** 2))

    def test_series_asymmetry(self):
        tx, rx = series_expected((2.0, 12.0)), series_expected((5.0, 5.0))
        figures = run_case(series_case((2.0, 12.0), (5.0, 5.0)))
        self.assertFigure(figures, "il_tx_db", tx["il"])
        self.assertFigure(figures, "il_rx_db", rx["il"])
        self.assertFigure(figures, "rl_ant_db", tx["rl"])
        self.assertFigure(figures, "scd_db", tx["scd"])

    def test_series_asymmetry_in_rx(self):
        tx, rx = series_expected((5.0, 5.0)), series_expected((1.0, 15.0))
        figures = run_case(series_case((5.0, 5.0), (1.0, 15.0)))
        self.assertFigure(figures, "il_tx_db", tx["il"])
        self.assertFigure(figures, "il_rx_db", rx["il"])
        self.assertFigure(figures, "rl_ant_db", rx["rl"])
        self.assertFigure(figures, "scd_db", rx["scd"])

    def test_figure_names(self):
        figures = run_case(pads_case())
        self.assertEqual(list(figures), ["il_tx_db", "il_rx_db", "iso_db", "rl_ant_db", "scd_db",
                                         "att_min_db", "att_max_db", "rl_att_ant_db", "rl_att_rx_db"])

    def test_printed_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            series_case((2.0, 12.0), (5.0, 5.0)).write(folder)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                figures = sparam.main(folder)
        lines = output.getvalue().splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], list(figures))
        for line in lines:
            name, value = line.split(" = ")
            self.assertAlmostEqual(float(value), figures[name], delta=1e-4)


class WorstOf(unittest.TestCase):
    def test_insertion_loss_forward_worse(self):
        figures = run_case(directional_case(tx_forward=0.7, tx_reverse=0.8, rx_forward=0.6, rx_reverse=0.9))
        self.assertAlmostEqual(figures["il_tx_db"], -db(0.7), delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["il_rx_db"], -db(0.6), delta=TOLERANCE_DB)

    def test_insertion_loss_reverse_worse(self):
        figures = run_case(directional_case(tx_forward=0.8, tx_reverse=0.7, rx_forward=0.9, rx_reverse=0.6))
        self.assertAlmostEqual(figures["il_tx_db"], -db(0.7), delta=TOLERANCE_DB)
        self.assertAlmostEqual(figures["il_rx_db"], -db(0.6), delta=TOLERANCE_DB)

    def test_isolation_both_directions(self):
        figures = run_case(directional_case(tx_leak_forward=0.1, tx_leak_reverse=0.05))
        self.assertAlmostEqual(figures["iso_db"], 20.0, delta=TOLERANCE_DB)
        figures = run_case(directional_case(tx_leak_forward=0.05, tx_leak_reverse=0.1))
        self.assertAlmostEqual(figures["iso_db"], 20.0, delta=TOLERANCE_DB)

    def test_return_loss_both_modes(self):
        # the across term separates Sdd (reflect - across) from Scc (reflect + across)
        figures = run_case(directional_case(tx_reflect=0.15, tx_reflect_across=-0.05, rx_reflect=0.1))
        self.assertAlmostEqual(figures["rl_ant_db"], db(0.2), delta=TOLERANCE_DB)
        figures = run_case(directional_case(tx_reflect=0.1, rx_reflect=0.15, rx_reflect_across=-0.1))
        self.assertAlmostEqual(figures["rl_ant_db"], db(0.25), delta=TOLERANCE_DB)

    def test_return_loss_worst_frequency(self):
        # a shunt capacitor reflects most at 5.9 GHz and a series one at 2.4 GHz
        shunt, series, flat = ("shunt", 0.4e-12), ("series", 1.2e-12), ("resistor", LEG_OHMS)
        cases = [
            (shunt, flat, reactive_reflection(*shunt, 5.9e9)),
            (flat, shunt, reactive_reflection(*shunt, 5.9e9)),
            (series, flat, reactive_reflection(*series, 2.4e9)),
            (flat, series, reactive_reflection(*series, 2.4e9)),
        ]
        self.assertGreater(db(reactive_reflection(*shunt, 5.9e9)) - db(reactive_reflection(*shunt, 2.4e9)), 6)
        self.assertGreater(db(reactive_reflection(*series, 2.4e9)) - db(reactive_reflection(*series, 5.9e9)), 6)
        for tx, rx, expected in cases:
            with self.subTest(tx=tx, rx=rx):
                figures = run_case(reactive_case(tx, rx))
                self.assertAlmostEqual(figures["rl_ant_db"], db(expected), delta=TOLERANCE_DB)

    def test_conversion_each_direction_and_mode(self):
        cases = [
            (dict(tx_skew_forward=0.04), 0.04),
            (dict(tx_skew_reverse=0.05), 0.05),
            (dict(rx_skew_forward=0.06), 0.06),
            (dict(rx_skew_reverse=0.07), 0.07),
        ]
        for values, expected in cases:
            with self.subTest(values=values):
                figures = run_case(directional_case(**values))
                self.assertAlmostEqual(figures["scd_db"], db(expected), delta=TOLERANCE_DB)

    def test_worst_frequency_inside_band(self):
        frequency = np.linspace(2.0e9, 6.5e9, 46)
        dip = 0.8 - 0.1 * np.exp(-(((frequency - 4.0e9) / 0.3e9) ** 2))
        outside = (frequency < 2.35e9) | (frequency > 5.95e9)
        forward = np.where(outside, 0.1, dip)
        figures = run_case(directional_case(frequency, tx_forward=forward))
        self.assertAlmostEqual(figures["il_tx_db"], -db(0.7), delta=TOLERANCE_DB)

    def test_conversion_only_at_spot_frequency(self):
        skew = np.where(np.abs(GRID - 5.8e9) < 1e3, 0.04, 0.2)
        figures = run_case(directional_case(tx_skew_forward=skew))
        self.assertAlmostEqual(figures["scd_db"], db(0.04), delta=TOLERANCE_DB)


class AttenuatedWorstOf(unittest.TestCase):
    def assertFigure(self, figures, name, expected):
        self.assertAlmostEqual(figures[name], expected, delta=TOLERANCE_DB, msg=name)

    def test_both_directions(self):
        # the stronger direction sets the least attenuation and the weaker the most
        for forward, reverse in ((0.25, 0.2), (0.2, 0.25)):
            with self.subTest(forward=forward, reverse=reverse):
                figures = run_case(attenuated_case(forward=forward, reverse=reverse))
                self.assertFigure(figures, "att_min_db", -db(0.25))
                self.assertFigure(figures, "att_max_db", -db(0.2))

    def test_both_band_edges(self):
        # attenuation rising or falling with frequency, held at both ends of the band
        rising = np.linspace(0.3, 0.2, len(GRID))
        for forward in (rising, rising[::-1]):
            with self.subTest(first=forward[0]):
                figures = run_case(attenuated_case(forward=forward, reverse=forward))
                self.assertFigure(figures, "att_min_db", -db(0.3))
                self.assertFigure(figures, "att_max_db", -db(0.2))

    def test_outside_band_ignored(self):
        frequency = np.linspace(2.0e9, 6.5e9, 46)
        outside = (frequency < 2.35e9) | (frequency > 5.95e9)
        forward = np.where(outside, 0.9, 0.25)
        figures = run_case(attenuated_case(frequency, forward=forward, reverse=np.where(outside, 0.01, 0.25)))
        self.assertFigure(figures, "att_min_db", -db(0.25))
        self.assertFigure(figures, "att_max_db", -db(0.25))

    def test_reflection_at_each_port(self):
        # the across term separates Sdd (reflect - across) from Scc (reflect + across)
        cases = (
            (dict(ant_reflect=0.2, ant_across=-0.1, rx_reflect=0.05), 0.3, 0.05),
            (dict(ant_reflect=0.05, rx_reflect=0.1, rx_across=-0.15), 0.05, 0.25),
            (dict(ant_reflect=0.2, ant_across=0.15, rx_reflect=0.05, rx_across=0.1), 0.05, 0.05),
        )
        for values, ant, rx in cases:
            with self.subTest(values=values):
                figures = run_case(attenuated_case(**values))
                self.assertFigure(figures, "rl_att_ant_db", db(ant))
                self.assertFigure(figures, "rl_att_rx_db", db(rx))

    def test_reflection_worst_frequency(self):
        peak = 0.05 + 0.25 * np.exp(-(((GRID - 5.9e9) / 0.5e9) ** 2))
        for name, values in (("rl_att_ant_db", dict(ant_reflect=peak)), ("rl_att_rx_db", dict(rx_reflect=peak[::-1]))):
            with self.subTest(name=name):
                self.assertFigure(run_case(attenuated_case(**values)), name, db(0.3))

    def test_transmit_port_not_read(self):
        # a pair mix-up that reads TX in place of RX sees the 0.01 leak, 40 dB
        figures = run_case(attenuated_case(forward=0.25, leak=0.01))
        self.assertFigure(figures, "att_min_db", -db(0.25))
        self.assertGreater(abs(-db(0.01) - figures["att_max_db"]), 20)


class Mapping(unittest.TestCase):
    def expected(self):
        return {"il_tx_db": 1.5, "il_rx_db": 2.0}

    def test_sign_error_is_caught(self):
        # the common mode of an h pad loses less than its differential mode
        self.assertGreater(abs(h_pad_common_db(1.5) - 1.5), 0.5)

        def summed(frequency, s):
            rows = np.zeros((6, 6))
            for pair in range(3):
                rows[pair, 2 * pair] = rows[pair, 2 * pair + 1] = 1 / math.sqrt(2)
                rows[3 + pair, 2 * pair] = 1 / math.sqrt(2)
                rows[3 + pair, 2 * pair + 1] = -1 / math.sqrt(2)
            return rows @ s @ rows.T

        with mock.patch.object(sparam, "mixed_mode", summed):
            figures = run_case(pads_case())
        self.assertAlmostEqual(figures["il_tx_db"], h_pad_common_db(1.5), delta=TOLERANCE_DB)
        self.assertGreater(abs(figures["il_tx_db"] - 1.5), 0.5)

    def test_reference_impedance_is_caught(self):
        with mock.patch.object(sparam, "DIFFERENTIAL_OHM", 50.0), mock.patch.object(sparam, "COMMON_OHM", 50.0):
            figures = run_case(pads_case())
        self.assertGreater(abs(figures["il_tx_db"] - 1.5), 0.1)

    def test_swapped_pairs_are_caught(self):
        case = pads_case()
        swapped = Case(permute(permute(case.tx, ANTP, RXP), ANTN, RXN), case.rx)
        figures = run_case(swapped)
        self.assertGreater(abs(figures["il_tx_db"] - 1.5), 10)

    def test_swapped_legs_across_pairs_are_caught(self):
        case = pads_case()
        figures = run_case(Case(permute(case.tx, TXN, RXP), permute(case.rx, TXN, RXP)))
        self.assertGreater(abs(figures["il_tx_db"] - 1.5), 1)

    def test_swapped_legs_within_pair_are_harmless(self):
        # swapping P and N of one pair only turns the sign of its differential
        # and common terms, so no magnitude changes and no figure can see it
        case = series_case((2.0, 12.0), (1.0, 15.0))
        swapped = Case(permute(case.tx, TXP, TXN), permute(case.rx, TXP, TXN))
        plain, turned = run_case(case), run_case(swapped)
        for name in plain:
            self.assertAlmostEqual(plain[name], turned[name], delta=1e-6, msg=name)


class Faults(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)
        series_case((2.0, 12.0), (5.0, 5.0)).write(self.folder)

    def assertFails(self, pattern):
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaisesRegex(PostError, pattern):
            sparam.main(self.folder)

    def edit(self, name, change):
        path = self.folder / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")

    def test_missing_file(self):
        for name in ("sp_rx.dat", "sp_att.dat"):
            with self.subTest(name=name):
                series_case((2.0, 12.0), (5.0, 5.0)).write(self.folder)
                (self.folder / name).unlink()
                self.assertFails(f"{name} is missing")

    def test_attenuated_grid(self):
        case = series_case((2.0, 12.0), (5.0, 5.0))
        keep = GRID <= 5.8e9 + 1e3
        att = solve(h_pad((ANTP, ANTN), (RXP, RXN), 12.0, (6, 7)), GRID[keep])
        Case(case.tx, case.rx, att=att, att_frequency=GRID[keep]).write(self.folder)
        self.assertFails("sp_att.dat has no point at 5.9 GHz")

    def test_attenuated_garbled(self):
        def garble(lines):
            fields = lines[3].split()
            fields[5] = "0.2x"
            return lines[:3] + [" ".join(fields)] + lines[4:]

        self.edit("sp_att.dat", garble)
        self.assertFails("sp_att.dat line 4 has a garbled number '0.2x'")

    def test_missing_folder(self):
        with self.assertRaisesRegex(PostError, "does not exist"):
            sparam.main(self.folder / "nokit")

    def test_missing_column(self):
        def drop(lines):
            header = lines[0].split()
            keep = [index for index, name in enumerate(header) if name != "s_3_4"]
            return [" ".join(line.split()[index] for index in keep) for line in lines]

        self.edit("sp_tx.dat", drop)
        self.assertFails("0 columns named s_3_4")

    def test_missing_imaginary_column(self):
        def drop(lines):
            header = lines[0].split()
            last = max(index for index, name in enumerate(header) if name == "s_6_6")
            return [" ".join(field for index, field in enumerate(line.split()) if index != last) for line in lines]

        self.edit("sp_tx.dat", drop)
        self.assertFails("1 columns named s_6_6")

    def test_short_row(self):
        self.edit("sp_rx.dat", lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:])
        self.assertFails("line 6 has 72 columns")

    def test_no_header(self):
        self.edit("sp_tx.dat", lambda lines: lines[1:])
        self.assertFails("no header")

    def test_garbled_number(self):
        def garble(lines):
            fields = lines[3].split()
            fields[7] = "1.2.3e-01"
            return lines[:3] + [" ".join(fields)] + lines[4:]

        self.edit("sp_tx.dat", garble)
        self.assertFails("garbled number '1.2.3e-01'")

    def test_not_a_number(self):
        def spoil(lines):
            fields = lines[4].split()
            fields[9] = "nan"
            return lines[:4] + [" ".join(fields)] + lines[5:]

        self.edit("sp_rx.dat", spoil)
        self.assertFails("not finite")

    def test_infinite(self):
        def spoil(lines):
            fields = lines[2].split()
            fields[1] = "-inf"
            return lines[:2] + [" ".join(fields)] + lines[3:]

        self.edit("sp_tx.dat", spoil)
        self.assertFails("not finite")

    def test_grid_without_spot_frequency(self):
        keep = np.abs(GRID - 5.8e9) > 1e3
        case = series_case((2.0, 12.0), (5.0, 5.0))
        Case(case.tx[keep], case.rx[keep], GRID[keep]).write(self.folder)
        self.assertFails("no point at 5.8 GHz")

    def test_grid_off_by_more_than_tolerance(self):
        grid = GRID + 2e3
        case = series_case((2.0, 12.0), (5.0, 5.0))
        Case(case.tx, case.rx, GRID, grid).write(self.folder)
        self.assertFails("sp_rx.dat has no point at 2.4 GHz")

    def test_grid_short_of_band(self):
        grid = np.linspace(2.4e9, 5.8e9, 35)
        case = series_case((2.0, 12.0), (5.0, 5.0))
        Case(case.tx[:35], case.rx[:35], grid).write(self.folder)
        self.assertFails("no point at 5.9 GHz")

    def test_coarse_grid(self):
        grid = np.array([2.4e9, 4.0e9, 5.8e9, 5.9e9])
        case = series_case((2.0, 12.0), (5.0, 5.0))
        pick = [0, 16, 34, 35]
        Case(case.tx[pick], case.rx[pick], grid).write(self.folder)
        self.assertFails("steps more than 0.1 GHz")

    def test_frequency_order(self):
        self.edit("sp_tx.dat", lambda lines: [lines[0], lines[2], lines[1]] + lines[3:])
        self.assertFails("do not increase")


class CommandLine(unittest.TestCase):
    def run_script(self, arguments, folder_variable=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder_variable is not None:
            environment["SIGNOFF_DIR"] = str(folder_variable)
        return subprocess.run(
            [sys.executable, str(POST / "sparam.py"), *arguments],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )

    def test_folder_from_environment(self):
        with tempfile.TemporaryDirectory() as folder:
            series_case((2.0, 12.0), (5.0, 5.0)).write(folder)
            result = self.run_script([], folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 9)
        for line in lines:
            self.assertRegex(line, r"^[a-z_]+ = -?[0-9.]+(e[+-]?[0-9]+)?$")

    def test_missing_file_exit(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script([folder])
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1)
        self.assertRegex(result.stderr, r"^error: .*sp_tx\.dat is missing")

    def test_no_folder(self):
        result = self.run_script([])
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex(result.stderr, "SIGNOFF_DIR")


if __name__ == "__main__":
    unittest.main()
