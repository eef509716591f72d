# writes the model bench's recorded runs into this folder: python3 tests/cases/model_bench/record.py
import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
VCM = 0.49

# element laws r0, r2, l, s of a made-up switch, as the model fits them: r0 + r2 f^2 + j(w l - s/w)
ON = (4.0, 2e-20, 50e-12, 0.0)
OFF = (0.5, 0.0, 0.0, 1 / 30e-15)
LAWS = {
    "tx": {(0, 1): ON, (0, 2): OFF, (1, 2): (20.0, 0.0, 0.0, 1 / 3e-15), 0: (300.0, 0.0, 0.0, 1 / 60e-15),
           1: (500.0, 0.0, 0.0, 1 / 40e-15), 2: (450.0, 0.0, 0.0, 1 / 35e-15)},
    "rx": {(0, 1): OFF, (0, 2): (5.0, 2e-20, 60e-12, 0.0), (1, 2): (20.0, 0.0, 0.0, 1 / 3e-15),
           0: (300.0, 0.0, 0.0, 1 / 60e-15), 1: (450.0, 0.0, 0.0, 1 / 35e-15), 2: (500.0, 0.0, 0.0, 1 / 40e-15)},
    # about a 12 dB pi pad
    "att": {(0, 1): OFF, (0, 2): (186.5, 1e-19, 0.0, 0.0), (1, 2): (20.0, 0.0, 0.0, 1 / 3e-15),
            0: (167.1, 0.0, 0.0, 1 / 5e-12), 1: (450.0, 0.0, 0.0, 1 / 35e-15), 2: (167.1, 0.0, 10e-12, 0.0)},
}
GRID_HZ = (2.4e9, 2.45e9, 2.9e9, 3.4e9, 3.9e9, 4.4e9, 4.9e9, 5.4e9, 5.8e9, 5.9e9)

# carrier runs: frequency, available power, txmode, attmode, loss, leak and gate peak, finished
RUNS = {
    "spot_tx": (5.8e9, -10, 1, 0, 0.80, 22.0, 0.90, True),
    "spot_rx": (5.8e9, -10, 0, 0, 0.95, 23.0, 0.90, True),
    "small_tx": (2.45e9, -10, 1, 0, 0.50, 26.0, 0.90, True),
    "small_rx": (2.45e9, -10, 0, 0, 0.60, 27.0, 0.90, True),
    "receive": (2.45e9, 10, 0, 0, 0.68, 26.5, 1.20, True),
    "small_att": (2.45e9, -10, 0, 1, 12.00, 30.0, 0.90, True),
    "power_14dbm": (2.45e9, 14, 1, 0, 0.55, 25.8, 1.50, True),
    "power_16dbm": (2.45e9, 16, 1, 0, 0.60, 25.6, 1.60, True),
    "power_18dbm": (2.45e9, 18, 1, 0, 0.70, 25.4, 1.70, True),
    "power_19dbm": (2.45e9, 19, 1, 0, 0.80, 25.2, 1.75, True),
    "power_20dbm": (2.45e9, 20, 1, 0, 2.50, 20.0, 2.50, False),
    "power_21dbm": (2.45e9, 21, 1, 0, 1.00, 24.8, 1.85, True),
    "power_22dbm": (2.45e9, 22, 1, 0, 1.20, 24.4, 1.90, True),
    "power_23dbm": (2.45e9, 23, 1, 0, 1.60, 24.0, 2.00, True),
    "power_24dbm": (2.45e9, 24, 1, 0, 2.00, 23.5, 2.10, True),
    "power_25dbm": (2.45e9, 25, 1, 0, 2.40, 23.0, 2.20, True),
    "power_26dbm": (2.45e9, 26, 1, 0, 2.80, 22.5, 2.30, True),
    "att_5dbm": (2.45e9, 5, 0, 1, 12.05, 30.0, 1.00, True),
    "att_10dbm": (2.45e9, 10, 0, 1, 12.20, 30.0, 1.10, True),
    "att_15dbm": (2.45e9, 15, 0, 1, 12.50, 30.0, 1.20, True),
}
GATES = ("txp", "txn", "rxp", "rxn", "seriesp", "seriesn", "innerp", "innern", "outerp", "outern")
CHANNELS = ("antp", "antn", "txp", "txn", "rxp", "rxn", "midp", "midn", "innerp", "innern", "outerp", "outern")

# switching run: each path's command edges in ns, then the lag and width of its envelope's ramp
# after closing and after opening
SWITCH = {"tx": ((5, 30), (1, 10), (0.5, 3)), "rx": ((40, 70), (2, 10), (0.5, 2))}
SWITCH_HZ = 1e9
SWITCH_STEP = 0.25e-9
SWITCH_STOP = 90e-9


def single_ended(laws, frequency):
    # a balanced six-port: each differential series element as two halves, each shunt across its pair
    omega = 2 * math.pi * frequency
    y = np.zeros((6, 6), dtype=complex)

    def branch(a, b, impedance):
        y[a, a] += 1 / impedance
        y[b, b] += 1 / impedance
        y[a, b] -= 1 / impedance
        y[b, a] -= 1 / impedance

    for where, (r0, r2, inductance, elastance) in laws.items():
        impedance = r0 + r2 * frequency ** 2 + 1j * (omega * inductance - elastance / omega)
        if isinstance(where, tuple):
            branch(2 * where[0], 2 * where[1], impedance / 2)
            branch(2 * where[0] + 1, 2 * where[1] + 1, impedance / 2)
        else:
            branch(2 * where, 2 * where + 1, impedance)
    identity = np.eye(6)
    return (identity - 50 * y) @ np.linalg.inv(identity + 50 * y)


def write_sparameters():
    folder = FOLDER / "sparam"
    folder.mkdir(exist_ok=True)
    names = [f"s_{row + 1}_{column + 1}" for row in range(6) for column in range(6)]
    for mode in LAWS:
        lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
        for frequency in GRID_HZ:
            s = single_ended(LAWS[mode], frequency).flatten()
            fields = [f"{frequency:.9g}"] + [f"{part:.12e}" for value in s for part in (value.real, value.imag)]
            lines.append(" ".join(fields))
        (folder / f"sp_{mode}.dat").write_text("\n".join(lines) + "\n")


def peak(available_dbm, loss_db):
    # differential peak into 100 ohm
    return math.sqrt(2 * 100 * 1e-3 * 10 ** ((available_dbm - loss_db) / 10))


def write_carrier(name, frequency, dbm, txmode, attmode, loss, leak, gate, done):
    # the last two of two cycles, eight points a cycle, the measured window the last one
    folder = FOLDER / name
    folder.mkdir(exist_ok=True)
    period = 1 / frequency
    time = period * (1 + np.arange(9) / 8)
    crest = np.cos(2 * math.pi * frequency * time)
    source, output, leaked = ("tx", "ant", "rx") if txmode else ("ant", "rx", "tx")
    pairs = {source: peak(dbm, 0) / 2 * crest, output: peak(dbm, loss) * crest,
             leaked: peak(dbm, leak) * np.cos(2 * math.pi * frequency * time + 1.0)}
    columns = {"time": time}
    for pair in ("ant", "tx", "rx"):
        columns[pair + "p"] = VCM + pairs[pair] / 2
        columns[pair + "n"] = VCM - pairs[pair] / 2
    for device in GATES:
        columns["gate_" + device] = VCM + (gate * crest if device == "txp" else 0 * crest)
    for node in CHANNELS:
        columns["channel_" + node] = VCM + 0 * crest
    lines = [" ".join(columns)]
    for row in range(len(time)):
        lines.append(" ".join([f"{time[row]:.9e}"] + [f"{columns[column][row]:.9g}" for column in list(columns)[1:]]))
    (folder / "carrier.dat").write_text("\n".join(lines) + "\n")
    (folder / "carrier.info").write_text(f"freq_hz = {frequency:.9g}\npin_dbm = {dbm}\ntxmode = {txmode}\n"
                                         f"attmode = {attmode}\nload_ohm = 100\ncycles = 2\nmeasured_cycles = 1\n")
    # a run that did not finish stopped half way through its measured cycle
    end = 2 * period if done else 1.5 * period
    (folder / "tran_end.txt").write_text(f"{end!r}\n")


def write_switch():
    folder = FOLDER / "switch"
    folder.mkdir(exist_ok=True)
    time = np.arange(int(round(SWITCH_STOP / SWITCH_STEP)) + 1) * SWITCH_STEP
    ns = 1e-9

    def ramp(start, width):
        return np.clip((time - start * ns) / (width * ns), 0.0, 1.0)

    columns = {"time": time}
    for path, amplitude in (("tx", 0.5), ("rx", 0.4)):
        (rise, fall), (close_lag, close_width), (open_lag, open_width) = SWITCH[path]
        columns[path + "_on"] = 1.8 * (ramp(rise - 0.25, 0.5) - ramp(fall - 0.25, 0.5))
        envelope = amplitude * (ramp(rise + close_lag, close_width) - ramp(fall + open_lag, open_width))
        carrier = envelope / 2 * np.sin(2 * math.pi * SWITCH_HZ * time)
        columns[path + "p"], columns[path + "n"] = carrier, -carrier
    names = ("time", "tx_on", "rx_on", "txp", "txn", "rxp", "rxn")
    lines = [" ".join(names)]
    for row in range(len(time)):
        lines.append(" ".join(f"{columns[name][row]:.9g}" for name in names))
    (folder / "switch.dat").write_text("\n".join(lines) + "\n")
    (folder / "switch.info").write_text(f"vdd = 1.8\ncarrier_hz = {SWITCH_HZ:g}\ncarrier_dbm = 0\nsource_ohm = 100\n")


if __name__ == "__main__":
    write_sparameters()
    for name, run in RUNS.items():
        write_carrier(name, *run)
    write_switch()
