import importlib.util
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
SCRIPT = ROOT / "benches" / "post" / "modes.py"
sys.path.insert(0, str(SCRIPT.parent))

specification = importlib.util.spec_from_file_location("modes", SCRIPT)
modes = importlib.util.module_from_spec(specification)
specification.loader.exec_module(modes)

TRANSMIT, RECEIVE, ATTENUATED, OFF = "transmit", "receive", "attenuated", "off"
COLUMNS = ("time", "clk", "tx", "rx", "att", "sleep", "rst_n", "gtx", "grx", "gatt", "gsh", "pa_en",
           "txp", "txn", "rxp", "rxn", "vcm")

VDD = 1.8
VCM = 0.648
CARRIER = 2.45e9
STEP = 10e-12
PERIOD = 5e-9
RELEASE = 20e-9
FIRST_GATE = 25e-9
RISE = 0.4e-9
FALL = 0.3e-9
FLOP = 0.1e-9
SOURCE = math.sqrt(2 * 100 * 1e-3)
ON = 0.8 * SOURCE
PAD = 10 ** (-12 / 20) * SOURCE
LEAK = 0.05 * SOURCE
FAST = 1e-9
TOLERANCE = 0.05

# receive, attenuated, transmit, receive, transmit, attenuated, receive: all six ordered changes
WALK = (RECEIVE, ATTENUATED, TRANSMIT, RECEIVE, TRANSMIT, ATTENUATED, RECEIVE)
PINS = {TRANSMIT: (1, 0, 0), RECEIVE: (0, 1, 0), ATTENUATED: (0, 1, 1), OFF: (0, 0, 0)}
GATES = ("gtx", "grx", "gatt", "gsh", "pa_en")
LEVELS = {
    TRANSMIT: (1, 0, 0, 1, 1),
    RECEIVE: (0, 1, 0, 0, 0),
    ATTENUATED: (0, 0, 1, 1, 0),
    OFF: (0, 0, 0, 0, 0),
}
PATH = {TRANSMIT: "gtx", RECEIVE: "grx", ATTENUATED: "gatt"}
SELECTED = {TRANSMIT: "tx", RECEIVE: "rx", ATTENUATED: "rx"}


def ramp(time, centre, width):
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def logic(time, start, edges, width=0.2e-9):
    level = start * np.ones_like(time)
    for edge in edges:
        index = min(np.searchsorted(time, edge), len(time) - 1)
        level += (-1 if level[index] > 0.5 else 1) * ramp(time, edge, width)
    return VDD * level


def tail_value(start, moves, moment):
    # amplitude at MOMENT after the moves (time, target, tau) from START
    value = start
    for index, (when, target, tau) in enumerate(moves):
        if when >= moment:
            break
        until = min(moves[index + 1][0] if index + 1 < len(moves) else np.inf, moment)
        value = target + (value - target) * math.exp(-(until - when) / tau)
    return value


def path(time, moves, start):
    amplitude = np.full_like(time, start)
    value = start
    for index, (moment, target, tau) in enumerate(moves):
        until = moves[index + 1][0] if index + 1 < len(moves) else np.inf
        inside = (time >= moment) & (time < until)
        amplitude[inside] = target + (value - target) * np.exp(-(time[inside] - moment) / tau)
        if np.isfinite(until):
            value = target + (value - target) * math.exp(-(until - moment) / tau)
    return amplitude


class Walk:
    # a pin edge comes 0.3 ns after clock edge 0. the old path falls at edge 3 and the new one
    # rises at edge 5, except between the receive paths, where the new one rises at edge 3 and
    # the old one falls at edge 4. pa_en falls at edge 2 on leaving transmit and rises at edge 6.
    # gate commands rise 0.4 ns and fall 0.3 ns after their clock edge, and an envelope heads for its new target
    # from the moment its gate command crosses vdd/2. the intervals are long enough for every
    # envelope to settle well before the final amplitude is taken.

    def __init__(self, walk=WALK, first=50.3e-9, spacing=60e-9, att_in_transmit=0, tau=2e-9, taus=None,
                 receive_level=ON, transmit_level=ON, pad_level=PAD, transmit_leak=LEAK, receive_leak=LEAK,
                 vcm_start=VCM, vcm_bump=0.0):
        self.walk = walk
        self.pins = [(first + index * spacing, mode) for index, mode in enumerate(walk[1:])]
        self.stop = first + (len(walk) - 1) * spacing - 0.3e-9
        self.att_in_transmit = att_in_transmit
        self.taus = taus or {}
        self.tau = tau
        self.receive_level, self.transmit_level, self.pad_level = receive_level, transmit_level, pad_level
        self.transmit_leak, self.receive_leak = transmit_leak, receive_leak
        self.vcm_start, self.vcm_bump = vcm_start, vcm_bump
        self.events = {gate: [] for gate in GATES}
        self.schedule()

    def edge(self, pin, count, delay):
        return math.floor(pin / PERIOD) * PERIOD + count * PERIOD + delay

    def at(self, number, count, delay=RISE):
        # ns of clock edge COUNT after the pin edge of change NUMBER, plus DELAY
        return self.edge(self.pins[number - 1][0], count, delay) * 1e9

    def add(self, gate, moment, level, number):
        self.events[gate].append([moment, level, number])

    def schedule(self):
        first = self.walk[0]
        for gate, high in zip(GATES, LEVELS[first]):
            if high:
                self.add(gate, FIRST_GATE + (PERIOD if gate == "pa_en" else 0), 1, 0)
        for number, (pin, new) in enumerate(self.pins, 1):
            old = self.walk[number - 1]
            if old == TRANSMIT and new != TRANSMIT:
                self.add("pa_en", self.edge(pin, 2, FLOP), 0, number)
            if {old, new} == {RECEIVE, ATTENUATED}:
                rise, fall = 3, 4
            else:
                rise, fall = 5, 3
            for index, gate in enumerate(GATES[:4]):
                before, after = LEVELS[old][index], LEVELS[new][index]
                if gate == "gsh" and before and after and rise == 5:
                    # transmit to attenuated and back: sh_on follows tx_on and att_on down and up
                    self.add(gate, self.edge(pin, fall, FALL), 0, number)
                    self.add(gate, self.edge(pin, rise, RISE), 1, number)
                elif before and not after:
                    self.add(gate, self.edge(pin, fall, FALL), 0, number)
                elif after and not before:
                    self.add(gate, self.edge(pin, rise, RISE), 1, number)
            if new == TRANSMIT:
                self.add("pa_en", self.edge(pin, 6, FLOP), 1, number)

    def move(self, gate, number, time=None, level=None, delete=False):
        # retime (ns) or delete the event of GATE that belongs to change NUMBER
        event = next(event for event in self.events[gate] if event[2] == number and level in (None, event[1]))
        if time is not None:
            event[0] = time * 1e-9
        if delete:
            self.events[gate].remove(event)

    def pulse(self, gate, start, stop, number, level=1):
        # GATE at LEVEL from START to STOP (ns)
        self.add(gate, start * 1e-9, level, number)
        self.add(gate, stop * 1e-9, 1 - level, number)

    def gate_wave(self, time, gate):
        wave = np.zeros_like(time)
        level = 0
        for moment, target, _ in sorted(self.events[gate]):
            wave += (target - level) * ramp(time, moment, 0.5e-9 if gate != "pa_en" else 0.2e-9)
            level = target
        return VDD * wave

    def states(self, gates):
        # the gate levels after each event of GATES, in time order
        merged = sorted((moment, gate, level, number) for gate in gates for moment, level, number in self.events[gate])
        present = {gate: 0 for gate in gates}
        for moment, gate, level, number in merged:
            present[gate] = level
            yield moment, dict(present), number

    def moves(self, pair):
        gates = ("gtx",) if pair == "tx" else ("grx", "gatt")
        leak = self.transmit_leak if pair == "tx" else self.receive_leak
        target, moves = leak, []
        for moment, present, number in self.states(gates):
            if pair == "tx":
                wanted = self.transmit_level if present["gtx"] else leak
            else:
                wanted = self.receive_level if present["grx"] else self.pad_level if present["gatt"] else leak
            if wanted != target:
                tau = FAST if wanted == leak or number == 0 else self.taus.get(number, self.tau)
                moves.append((moment, wanted, tau))
                target = wanted
        return moves

    def expected_settle(self, number):
        # ns from the pin edge to the last time the selected envelope is outside 90% to 111% of its final value
        pin, new = self.pins[number - 1]
        pair = SELECTED[new]
        moves = self.moves(pair)
        stop = self.pins[number][0] if number < len(self.pins) else self.stop
        moment, final, tau = [move for move in moves if pin <= move[0] < stop][-1]
        start = tail_value(self.transmit_leak if pair == "tx" else self.receive_leak, moves, moment)
        band = 0.1 * final if start < final else (1 / 0.9 - 1) * final
        return (moment - pin + tau * math.log(abs(start - final) / band)) * 1e9

    def table(self):
        time = np.round(np.arange(0.0, self.stop + STEP / 2, STEP), 15)
        clock = np.zeros_like(time)
        for rise in np.arange(0.0, self.stop, PERIOD):
            clock += ramp(time, rise, 0.1e-9) - ramp(time, rise + PERIOD / 2, 0.1e-9)
        table = {"time": time, "clk": VDD * clock, "rst_n": logic(time, 0, [RELEASE])}

        # pins
        levels = [PINS[self.walk[0]]] + [PINS[mode] for _, mode in self.pins]
        sleeps = [self.walk[0] == OFF] + [mode == OFF for _, mode in self.pins]
        for index, pin in enumerate(("tx", "rx", "att")):
            values = [level[index] for level in levels]
            if pin == "att":
                values = [self.att_in_transmit if mode == TRANSMIT else value
                          for mode, value in zip([self.walk[0]] + [mode for _, mode in self.pins], values)]
            edges = [moment for (moment, _), before, after in zip(self.pins, values, values[1:]) if before != after]
            table[pin] = logic(time, values[0], edges)
        edges = [moment for (moment, _), before, after in zip(self.pins, sleeps, sleeps[1:]) if before != after]
        table["sleep"] = logic(time, sleeps[0], edges)

        for gate in GATES:
            table[gate] = self.gate_wave(time, gate)

        # rf envelopes
        carrier = np.sin(2 * np.pi * CARRIER * time + 0.7)
        for pair, leak in (("tx", self.transmit_leak), ("rx", self.receive_leak)):
            difference = path(time, self.moves(pair), leak) * carrier
            table[pair + "p"] = VCM + difference / 2
            table[pair + "n"] = VCM - difference / 2

        vcm = VCM + (self.vcm_start - VCM) * np.exp(-time / 2e-9)
        table["vcm"] = vcm + self.vcm_bump * np.exp(-(((time - 150e-9) / 1e-9) ** 2))
        info = {"vdd": VDD, "vcm_op": VCM, "carrier_hz": CARRIER, "carrier_dbm": 0.0, "source_ohm": 100.0}
        return table, info

    def measure(self):
        return modes.measure(*self.table())


def write(folder, table, info, columns=COLUMNS, rows=None):
    folder = Path(folder)
    with open(folder / "modes.info", "w") as handle:
        for name, value in info.items():
            handle.write(f"{name} = {value:.6e}\n")
    data = np.column_stack([table[name] for name in columns])
    if rows is not None:
        data = data[:rows]
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    (folder / "modes.dat").write_text("\n".join(lines) + "\n")


def short_case():
    table, info = Walk().table()
    return {name: values[:2000] for name, values in table.items()}, info


FAULTS = ("faults_wrong_path", "faults_gap", "faults_both_on", "faults_pa_en", "faults_break",
          "faults_gsh", "faults_gate_level", "faults_vcm")
ORIGINAL_SETTLE = modes.settle_time


def one_sided(time, values, edge, stop, final, high=None):
    # the settling time as it was before the upper edge of the band was added
    return ORIGINAL_SETTLE(time, values, edge, stop, final)


class Clean(unittest.TestCase):

    def test_walk(self):
        walk = Walk()
        results = walk.measure()
        for name in FAULTS:
            self.assertEqual(results[name], 0, name)
        self.assertEqual(results["mode_faults"], 0)
        self.assertEqual(results["changes"], 6)
        self.assertAlmostEqual(results["clock_ns"], 5.0, delta=0.01)
        self.assertAlmostEqual(results["release_ns"], 20.0, delta=0.01)
        for number in range(1, 7):
            self.assertAlmostEqual(results[f"edge{number}_ns"], 50.3 + 60 * (number - 1), delta=0.01)
            self.assertAlmostEqual(results[f"settle{number}_ns"], walk.expected_settle(number), delta=TOLERANCE)
        worst = max(walk.expected_settle(number) for number in range(1, 7))
        self.assertAlmostEqual(results["settle_ns"], worst, delta=TOLERANCE)

        # two cycles off at the four transmit changes, one cycle of overlap between the receive paths
        for number in (2, 3, 4, 5):
            self.assertAlmostEqual(results[f"gap{number}_ns"], 10.1, delta=0.01)
        for number in (1, 6):
            self.assertAlmostEqual(results[f"overlap{number}_ns"], 4.9, delta=0.01)
            self.assertNotIn(f"gap{number}_ns", results)

        # amplitudes and margins
        for number, level in ((1, PAD), (2, ON), (3, ON), (5, PAD)):
            self.assertAlmostEqual(results[f"amplitude{number}_v"], level, delta=0.002 * level)
            self.assertAlmostEqual(results[f"isolation{number}_db"], 20 * math.log10(level / LEAK), delta=0.05)

    def test_settle_is_the_worst_change(self):
        # receive to attenuated (1) is slowed in one run and transmit to receive (3) in the other
        for slow, other in ((1, 3), (3, 1)):
            with self.subTest(slow=slow):
                walk = Walk(walk=WALK[:4], spacing=90e-9, taus={slow: 5e-9})
                results = walk.measure()
                self.assertAlmostEqual(results[f"settle{slow}_ns"], walk.expected_settle(slow), delta=TOLERANCE)
                self.assertAlmostEqual(results["settle_ns"], walk.expected_settle(slow), delta=TOLERANCE)
                self.assertGreater(results[f"settle{slow}_ns"], results[f"settle{other}_ns"] + 3)
                self.assertEqual(results["mode_faults"], 0)

    def test_falling_amplitude_is_timed(self):
        # receive to attenuated: the envelope falls from ON to the pad level once grx falls at edge 4,
        # 20 ns after the pin, and comes under 111% of its final value tau ln((ON - PAD) / (PAD / 9)) later
        tau = 3e-9
        walk = Walk(taus={1: tau})
        expected = 20.0 + tau * 1e9 * math.log((ON - PAD) / (PAD * (1 / 0.9 - 1)))
        self.assertAlmostEqual(walk.expected_settle(1), expected, delta=1e-6)
        self.assertAlmostEqual(walk.measure()["settle1_ns"], expected, delta=TOLERANCE)

        # a one-sided 90% threshold never sees a falling envelope, which starts above it
        with mock.patch.object(modes, "settle_time", one_sided):
            self.assertAlmostEqual(walk.measure()["settle1_ns"], 0.0, delta=1e-9)

    def test_rising_changes_as_before(self):
        # the band's upper edge leaves every rising change at its one-sided 90% figure
        walk = Walk(taus={2: 4e-9, 3: 3e-9})
        results = walk.measure()
        with mock.patch.object(modes, "settle_time", one_sided):
            before = walk.measure()
        for number in (2, 3, 4, 5, 6):
            self.assertAlmostEqual(results[f"settle{number}_ns"], before[f"settle{number}_ns"], delta=1e-9)
        self.assertNotAlmostEqual(results["settle1_ns"], before["settle1_ns"], delta=1.0)

    def test_att_ignored_in_transmit(self):
        results = Walk(att_in_transmit=1).measure()
        self.assertEqual(results["changes"], 6)
        self.assertEqual(results["mode_faults"], 0)

    def test_edge_is_first_pin_to_move(self):
        # transmit to receive (3): tx moves 0.4 ns before rx in one run and after it in the other
        walk = Walk()
        transmit_edges = [walk.pins[number][0] for number in (1, 2, 3, 4)]
        for late in ("tx", "rx"):
            with self.subTest(late=late):
                table, info = walk.table()
                edges = [moment + (0.4e-9 if number == 1 else 0) for number, moment in enumerate(transmit_edges)]
                table[late] = logic(table["time"], 0 if late == "tx" else 1, edges)
                results = modes.measure(table, info)
                self.assertAlmostEqual(results["edge3_ns"], 170.3, delta=0.01)
                self.assertEqual(results["changes"], 6)
                self.assertEqual(results["mode_faults"], 0)

    def test_sleep(self):
        walk = Walk(walk=(RECEIVE, TRANSMIT, OFF, ATTENUATED))
        results = walk.measure()
        self.assertEqual(results["mode_faults"], 0)
        self.assertEqual(results["changes"], 3)
        self.assertNotIn("settle2_ns", results)
        self.assertNotIn("gap2_ns", results)
        self.assertAlmostEqual(results["settle3_ns"], walk.expected_settle(3), delta=TOLERANCE)

    def test_sleep_leak(self):
        # the transmit path stays on in sleep
        walk = Walk(walk=(RECEIVE, TRANSMIT, OFF))
        walk.move("gtx", 2, delete=True)
        walk.move("gsh", 2, delete=True)
        results = walk.measure()
        self.assertEqual(results["faults_wrong_path"], 1)
        self.assertEqual(results["faults_gate_level"], 1)
        self.assertEqual(results["faults_gsh"], 1)
        self.assertEqual(results["mode_faults"], 3)


class SettleTime(unittest.TestCase):
    time = np.arange(0, 50e-9, 10e-12)

    def test_rising(self):
        values = np.where(self.time < 10e-9, 0.1, 1 - 0.9 * np.exp(-(self.time - 10e-9) / 2e-9))
        expected = 10e-9 + 2e-9 * math.log(0.9 / 0.1) - 5e-9
        for high in (None, 1 / 0.9):
            with self.subTest(high=high):
                settle = modes.settle_time(self.time, values, 5e-9, 50e-9, 1.0, high)
                self.assertAlmostEqual(settle, expected, delta=1e-12)

    def test_falling(self):
        values = np.where(self.time < 10e-9, 4.0, 1 + 3 * np.exp(-(self.time - 10e-9) / 2e-9))
        expected = 5e-9 + 2e-9 * math.log(3 / (1 / 0.9 - 1))
        self.assertAlmostEqual(modes.settle_time(self.time, values, 5e-9, 50e-9, 1.0, 1 / 0.9), expected, delta=1e-12)
        self.assertEqual(modes.settle_time(self.time, values, 5e-9, 50e-9, 1.0), 0.0)

    def test_overshoot(self):
        # a rise that overshoots to 130% is timed to its return under 111%
        values = np.where(self.time < 10e-9, 0.0, 1 + 0.3 * np.exp(-(self.time - 10e-9) / 3e-9))
        expected = 5e-9 + 3e-9 * math.log(0.3 / (1 / 0.9 - 1))
        self.assertAlmostEqual(modes.settle_time(self.time, values, 5e-9, 50e-9, 1.0, 1 / 0.9), expected, delta=2e-12)
        self.assertAlmostEqual(modes.settle_time(self.time, values, 5e-9, 50e-9, 1.0), 5e-9, delta=1e-11)

    def test_never_settles(self):
        values = np.where(self.time < 10e-9, 0.0, 2.0)
        self.assertIsNone(modes.settle_time(self.time, values, 5e-9, 50e-9, 1.0, 1 / 0.9))


class Paths(unittest.TestCase):

    def test_dead_receive_path(self):
        # receive holds only the leak at changes 3 and 6
        results = Walk(receive_level=LEAK).measure()
        self.assertEqual(results["faults_wrong_path"], 2)
        self.assertEqual(results["mode_faults"], 2)
        self.assertAlmostEqual(results["settle3_ns"], 60.0, delta=0.01)
        self.assertAlmostEqual(results["settle_ns"], 60.0, delta=0.01)

    def test_lossy_path(self):
        self.assertEqual(Walk(receive_level=0.45 * SOURCE).measure()["faults_wrong_path"], 2)
        self.assertEqual(Walk(receive_level=0.55 * SOURCE).measure()["mode_faults"], 0)

    def test_source_level_in_volts(self):
        # 0 dBm from 100 ohm gives 0.447 V differential peak in a matched load, so 0.2 V is 7 dB down
        self.assertEqual(Walk(transmit_level=0.2).measure()["faults_wrong_path"], 2)
        self.assertEqual(Walk(transmit_level=0.3).measure()["faults_wrong_path"], 0)

    def test_pad_window(self):
        # 9 to 15 dB under the source's matched amplitude, judged at changes 1 and 5
        for loss, wrong in ((8.5, 2), (9.5, 0), (14.5, 0), (15.5, 2)):
            with self.subTest(loss=loss):
                level = 10 ** (-loss / 20) * SOURCE
                results = Walk(pad_level=level, transmit_leak=0.02 * SOURCE).measure()
                self.assertAlmostEqual(results["amplitude1_v"], level, delta=0.002 * level)
                self.assertEqual(results["faults_wrong_path"], wrong)
                self.assertEqual(results["mode_faults"], wrong)

    def test_transmit_leak_in_attenuated_receive(self):
        # TX must stay 6 dB under the pad's output, while 15 dB under RX passes in receive
        for margin, wrong in ((5.0, 2), (7.0, 0)):
            with self.subTest(margin=margin):
                results = Walk(transmit_leak=10 ** (-margin / 20) * PAD).measure()
                self.assertAlmostEqual(results["isolation1_db"], margin, delta=0.05)
                self.assertGreater(results["isolation3_db"], 14.0)
                self.assertEqual(results["faults_wrong_path"], wrong)

    def test_isolation_against_selected_path(self):
        # the leak is 16.5 dB under the source but only 12 dB under the lossy selected path
        leak, level = 0.15 * SOURCE, 0.6 * SOURCE
        self.assertLess(leak, 10 ** (-14.0 / 20) * SOURCE)
        cases = ((2, dict(transmit_level=level, receive_leak=leak)),
                 (3, dict(receive_level=level, transmit_leak=leak, pad_level=0.35 * SOURCE)))
        for number, values in cases:
            with self.subTest(change=number):
                results = Walk(**values).measure()
                self.assertAlmostEqual(results[f"isolation{number}_db"], 20 * math.log10(level / leak), delta=0.05)
                self.assertAlmostEqual(results[f"amplitude{number}_v"], level, delta=0.002 * level)
                self.assertEqual(results["faults_wrong_path"], 2)
                self.assertEqual(results["mode_faults"], 2)

    def test_isolation_in_transmit(self):
        # the receive leak 15.4 dB and 13.6 dB under the transmit path, judged at changes 2 and 4
        self.assertEqual(Walk(receive_leak=0.17 * ON).measure()["mode_faults"], 0)
        self.assertEqual(Walk(receive_leak=0.21 * ON).measure()["faults_wrong_path"], 2)


class Sequence(unittest.TestCase):

    def test_pa_en_before_gtx(self):
        # pa_en rises at edge 4 of attenuated to transmit, a cycle before gtx
        walk = Walk()
        walk.move("pa_en", 2, time=walk.at(2, 4, FLOP))
        results = walk.measure()
        self.assertEqual(results["faults_pa_en"], 1)
        self.assertEqual(results["mode_faults"], 1)

    def test_pa_en_too_soon_after_gtx(self):
        for delay, faults in ((2.0, 1), (3.0, 0)):
            with self.subTest(delay=delay):
                walk = Walk()
                walk.move("pa_en", 4, time=walk.at(4, 5) + delay)
                results = walk.measure()
                self.assertEqual(results["faults_pa_en"], faults)
                self.assertEqual(results["mode_faults"], faults)

    def test_pa_en_falls_too_late(self):
        # pa_en falls 2 ns before gtx, 1 ns after it, and 3.3 ns before it on leaving transmit (3)
        walk = Walk()
        gtx_fall = walk.at(3, 3, FALL)
        for moment, faults in ((gtx_fall - 2.0, 1), (gtx_fall + 1.0, 1), (gtx_fall - 3.3, 0)):
            with self.subTest(moment=moment):
                walk = Walk()
                walk.move("pa_en", 3, time=moment)
                results = walk.measure()
                self.assertEqual(results["faults_pa_en"], faults)
                self.assertEqual(results["mode_faults"], faults)

    def test_pa_en_exit_by_sleep(self):
        walk = Walk(walk=(RECEIVE, TRANSMIT, OFF, ATTENUATED))
        walk.move("pa_en", 2, time=walk.at(2, 3, FALL) - 1.3)
        self.assertEqual(walk.measure()["faults_pa_en"], 1)

    def test_pa_en_never_asserted(self):
        walk = Walk()
        walk.move("pa_en", 2, delete=True)
        walk.move("pa_en", 3, delete=True)
        results = walk.measure()
        self.assertEqual(results["faults_pa_en"], 1)
        self.assertEqual(results["mode_faults"], 1)

    def test_pa_en_left_on(self):
        # pa_en never falls after transmit (3): high with gtx low, and high in receive
        walk = Walk()
        walk.move("pa_en", 3, delete=True)
        walk.move("pa_en", 4, delete=True)
        self.assertEqual(walk.measure()["faults_pa_en"], 2)

    def test_transmit_with_pad(self):
        # gatt rises at edge 2 of transmit to attenuated (5), before gtx falls at edge 3
        walk = Walk()
        walk.move("gatt", 5, time=walk.at(5, 2))
        results = walk.measure()
        self.assertEqual(results["faults_both_on"], 1)
        self.assertEqual(results["faults_gap"], 1)
        self.assertAlmostEqual(results["gap5_ns"], -4.9, delta=0.01)
        self.assertEqual(results["mode_faults"], 2)

    def test_transmit_with_receive(self):
        walk = Walk()
        walk.move("grx", 3, time=walk.at(3, 2))
        results = walk.measure()
        self.assertEqual(results["faults_both_on"], 1)
        self.assertEqual(results["faults_gap"], 1)
        self.assertEqual(results["mode_faults"], 2)

    def test_both_on_from_start(self):
        table, info = Walk().table()
        early = VDD * (1 - ramp(table["time"], 10e-9, 0.5e-9))
        for gate in ("gtx", "gatt"):
            table[gate] = np.maximum(table[gate], early)
        results = modes.measure(table, info)
        self.assertEqual(results["faults_both_on"], 1)
        self.assertEqual(results["mode_faults"], 1)

    def test_short_gap(self):
        # one cycle from gtx falling to gatt rising (5), and from gatt falling to gtx rising (2)
        for number in (5, 2):
            with self.subTest(number=number):
                walk = Walk()
                walk.move(PATH[walk.walk[number]], number, time=walk.at(number, 4))
                results = walk.measure()
                self.assertAlmostEqual(results[f"gap{number}_ns"], 5.1, delta=0.01)
                self.assertEqual(results["faults_gap"], 1)
                self.assertEqual(results["mode_faults"], 1)

    def test_gap_short_of_two_periods_by_driver_skew(self):
        # gatt falls 14 ps later after edge 3 than gtx rises after edge 5 (2), a gap of 9.986 ns
        # that still holds two clock edges, as the drawn drivers give; one cycle less is a fault
        walk = Walk()
        walk.move("gatt", 2, time=walk.at(2, 3, RISE + 0.014e-9))
        results = walk.measure()
        self.assertAlmostEqual(results["gap2_ns"], 9.986, delta=0.002)
        self.assertEqual(results["gap2_cycles"], 2)
        self.assertEqual(results["faults_gap"], 0)
        walk = Walk()
        walk.move("gatt", 2, time=walk.at(2, 4, RISE + 0.014e-9))
        results = walk.measure()
        self.assertEqual(results["gap2_cycles"], 1)
        self.assertEqual(results["faults_gap"], 1)

    def test_glitch_in_gap(self):
        # grx pulses in the gap of transmit to attenuated (5), so the gap runs from its fall
        walk = Walk()
        walk.pulse("grx", walk.at(5, 4) - 1.0, walk.at(5, 4), 5)
        results = walk.measure()
        self.assertAlmostEqual(results["gap5_ns"], 5.0, delta=0.01)
        self.assertEqual(results["faults_gap"], 1)

    def test_break(self):
        # the old receive path falls at edge 3 and the new one rises at edge 4, in each direction
        for number, old, new in ((1, "grx", "gatt"), (6, "gatt", "grx")):
            with self.subTest(number=number):
                walk = Walk()
                walk.move(old, number, time=walk.at(number, 3, FALL))
                walk.move(new, number, time=walk.at(number, 4))
                walk.move("gsh", number, time=walk.at(number, 4 if number == 1 else 3))
                results = walk.measure()
                self.assertEqual(results["faults_break"], 1)
                self.assertAlmostEqual(results[f"overlap{number}_ns"], -5.1, delta=0.01)
                self.assertEqual(results["mode_faults"], 1)

    def test_break_by_runt(self):
        # gatt drops for 1 ns just before grx rises in attenuated to receive (6)
        walk = Walk()
        walk.pulse("gatt", walk.at(6, 3) - 2.0, walk.at(6, 3) - 1.0, 6, level=0)
        results = walk.measure()
        self.assertEqual(results["faults_break"], 1)
        self.assertEqual(results["faults_both_on"], 0)

    def test_shunt_level(self):
        # gsh left low in attenuated receive (1), then left high in receive (6)
        for number in (1, 6):
            with self.subTest(number=number):
                walk = Walk()
                walk.move("gsh", number, delete=True)
                results = walk.measure()
                self.assertEqual(results["faults_gsh"], 1)
                self.assertEqual(results["mode_faults"], 1)

    def test_pad_left_on_in_receive(self):
        walk = Walk()
        walk.move("gatt", 6, delete=True)
        results = walk.measure()
        self.assertEqual(results["faults_gate_level"], 1)
        self.assertEqual(results["faults_break"], 0)
        self.assertEqual(results["mode_faults"], 1)


class Bias(unittest.TestCase):

    def test_vcm_start(self):
        results = Walk(vcm_start=VCM + 0.08).measure()
        self.assertAlmostEqual(results["vcm_start_v"], VCM + 0.08, delta=1e-6)
        self.assertEqual(results["faults_vcm"], 1)
        self.assertEqual(results["mode_faults"], 1)

    def test_vcm_bump(self):
        results = Walk(vcm_bump=0.06).measure()
        self.assertAlmostEqual(results["vcm_excursion_v"], 0.06, delta=1e-3)
        self.assertEqual(results["faults_vcm"], 1)

    def test_vcm_within(self):
        self.assertEqual(Walk(vcm_start=VCM - 0.04, vcm_bump=0.04).measure()["faults_vcm"], 0)


class Inputs(unittest.TestCase):

    def test_no_change(self):
        table, info = Walk().table()
        for pin, level in (("tx", 0), ("rx", 1), ("att", 0)):
            table[pin] = VDD * level * np.ones_like(table["time"])
        with self.assertRaisesRegex(modes.PostError, "no mode change"):
            modes.measure(table, info)

    def test_interval_too_short(self):
        walk = Walk(walk=(RECEIVE, TRANSMIT, RECEIVE), first=100.3e-9, spacing=200e-9)
        walk.stop = 300.6e-9
        with self.assertRaisesRegex(modes.PostError, "too short"):
            walk.measure()

    def test_uneven_step(self):
        table, info = Walk().table()
        table = {name: np.delete(values, 5000) for name, values in table.items()}
        with self.assertRaisesRegex(modes.PostError, "not uniform"):
            modes.measure(table, info)

    def test_decode(self):
        cases = (((1, 0, 0, 0), TRANSMIT), ((1, 0, 0, 1), TRANSMIT), ((0, 1, 0, 0), RECEIVE),
                 ((0, 1, 0, 1), ATTENUATED), ((1, 1, 0, 1), OFF), ((0, 0, 0, 1), OFF), ((0, 1, 1, 1), OFF))
        for pins, mode in cases:
            self.assertEqual(modes.decode(*pins[:3], att=pins[3]), mode, pins)
        self.assertEqual(modes.decode(0, 1, 0), RECEIVE)


class Files(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments, environment=None):
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                              capture_output=True, text=True, env=environment, timeout=120)

    def assertFails(self, pattern):
        result = self.run_script(str(self.path))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertRegex(result.stderr, pattern)

    def test_whole_run(self):
        walk = Walk()
        write(self.path, *walk.table())
        environment = dict(os.environ, SIGNOFF_DIR=str(self.path))
        result = self.run_script(environment=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            self.assertNotIn(name, figures)
            figures[name] = float(value)
        worst = max(walk.expected_settle(number) for number in range(1, 7))
        self.assertAlmostEqual(figures["settle_ns"], worst, delta=TOLERANCE)
        self.assertEqual(figures["mode_faults"], 0)
        for name in FAULTS + ("vcm_start_v", "edge1_ns", "overlap1_ns", "settle1_ns", "gap2_ns", "settle6_ns"):
            self.assertIn(name, figures)

    def test_spice_vector_names(self):
        table, info = short_case()
        table["rst_n"][:] = VDD
        table["tx"] = logic(table["time"], 1, [5e-9])
        table["rx"] = logic(table["time"], 0, [5e-9])
        labels = {name: name if name == "time" else f"v({name})" for name in COLUMNS}
        write(self.path, {labels[name]: values for name, values in table.items()}, info,
              columns=[labels[name] for name in COLUMNS])
        result = self.run_script(str(self.path))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("changes = 1", result.stdout)

    def test_missing_data(self):
        write(self.path, *short_case())
        (self.path / "modes.dat").unlink()
        self.assertFails("modes.dat")

    def test_missing_info(self):
        write(self.path, *short_case())
        (self.path / "modes.info").unlink()
        self.assertFails("modes.info")

    def test_missing_folder(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = self.run_script(environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_missing_column(self):
        for name in ("vcm", "att", "gatt", "gsh", "pa_en"):
            with self.subTest(name=name):
                write(self.path, *short_case(), columns=[column for column in COLUMNS if column != name])
                self.assertFails(f"no column {name}")

    def test_missing_info_key(self):
        table, info = short_case()
        del info["vcm_op"]
        write(self.path, table, info)
        self.assertFails("lacks vcm_op")

    def test_garbled_number(self):
        write(self.path, *short_case())
        lines = (self.path / "modes.dat").read_text().splitlines()
        lines[100] = lines[100].replace("e-", "e-x", 1)
        (self.path / "modes.dat").write_text("\n".join(lines) + "\n")
        self.assertFails("garbled")

    def test_garbled_text(self):
        write(self.path, *short_case())
        with open(self.path / "modes.dat", "a") as handle:
            handle.write("Error: simulation interrupted\n")
        self.assertFails("has 3 columns, the header has 17")

    def test_short_row(self):
        write(self.path, *short_case())
        lines = (self.path / "modes.dat").read_text().splitlines()
        lines[50] = lines[50].rsplit(" ", 1)[0]
        (self.path / "modes.dat").write_text("\n".join(lines) + "\n")
        self.assertFails("line 51 has 16 columns, the header has 17")

    def test_garbled_info(self):
        write(self.path, *short_case())
        with open(self.path / "modes.info", "a") as handle:
            handle.write("carrier_hz 2.45e9\n")
        self.assertFails("modes.info")

    def test_nan(self):
        table, info = short_case()
        table["rxp"][700] = np.nan
        write(self.path, table, info)
        self.assertFails("not finite in column rxp")

    def test_nan_in_info(self):
        table, info = short_case()
        info["vcm_op"] = float("nan")
        write(self.path, table, info)
        self.assertFails("modes.info")

    def test_no_header(self):
        write(self.path, *short_case())
        lines = (self.path / "modes.dat").read_text().splitlines()
        (self.path / "modes.dat").write_text("\n".join(lines[1:]) + "\n")
        self.assertFails("header")

    def test_empty(self):
        write(self.path, *short_case())
        (self.path / "modes.dat").write_text("")
        self.assertFails("empty")


if __name__ == "__main__":
    unittest.main()
