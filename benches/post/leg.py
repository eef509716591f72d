"""Figures of one switch leg for the design review.

sparam: on-resistance and off capacitance from the series branch of the two-port.
power: the off leg at +17 dBm for each common-mode ratio of the sweep.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

Z0 = 50.0


class LegError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not path.is_file():
        raise LegError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LegError(f"{path} has no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise LegError(f"{path}: {error}") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise LegError(f"{path}: rows do not match the header, or hold a value that is not finite")
    return names, rows


def two_port(path):
    names, rows = read_table(path)
    wanted = ["frequency"] + [name for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2") for _ in range(2)]
    if names != wanted:
        raise LegError(f"{path}: columns are {' '.join(names)}, not {' '.join(wanted)}")
    parts = rows[:, 1::2] + 1j * rows[:, 2::2]
    return rows[:, 0], parts.reshape(-1, 2, 2)


def series_branch(scattering):
    """The series impedance of the pi equivalent, -1/Y21, with Y from S at 50 ohm."""
    unit = np.eye(2)
    admittance = np.array([np.linalg.solve((unit + s).T, (unit - s).T).T / Z0 for s in scattering])
    return -1 / admittance[:, 1, 0]


def sparam_figures(folder):
    frequency, on = two_port(folder / "leg_on.dat")
    frequency_off, off = two_port(folder / "leg_off.dat")
    if not np.array_equal(frequency, frequency_off):
        raise LegError("leg_on.dat and leg_off.dat have different frequencies")
    on_branch, off_branch = series_branch(on), series_branch(off)
    low, high = np.argmin(frequency), np.argmax(frequency)
    return {
        "ron_ohm": on_branch[low].real,
        "coff_ff": -1e15 / (2 * math.pi * frequency[high] * off_branch[high].imag),
        "il_leg_db": float(np.max(-20 * np.log10(np.abs(on[:, 1, 0])))),
        "iso_leg_db": float(np.min(-20 * np.log10(np.abs(off[:, 1, 0])))),
    }


def fundamental(time, wave, frequency, cycles):
    """Complex amplitude at the frequency over the last whole cycles of a uniformly sampled wave."""
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step.mean():
        raise LegError("the time step is not uniform; linearize the waveform")
    period = 1 / frequency
    count = int(round(cycles * period / step.mean()))
    if count > len(time) or abs(count * step.mean() - cycles * period) > 0.5 * step.mean():
        raise LegError(f"the run is shorter than {cycles} cycles, or the step does not divide the period")
    window, part = time[-count:], wave[-count:]
    # the mean goes first, so a dc level leaks nothing into the bin when the window misses a whole period by a step
    return 2 * np.mean((part - part.mean()) * np.exp(-2j * math.pi * frequency * window))


def read_info(path):
    if not path.is_file():
        raise LegError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w[\w.]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise LegError(f"{path}: not a line 'name = number': {line!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise LegError(f"{path}: {match[1]} is not a number") from None
    return values


def threshold(body_volts, table):
    """Threshold at a forward body bias, interpolated in the measured points."""
    points = sorted((float(name.removeprefix("vth_")), value) for name, value in table.items() if name.startswith("vth_"))
    if len(points) < 2:
        raise LegError("leg_vth.info needs at least two threshold points")
    biases, values = zip(*points)
    if not biases[0] <= body_volts <= biases[-1]:
        raise LegError(f"a body bias of {body_volts:.3f} V lies outside the threshold points")
    return float(np.interp(body_volts, biases, values))


def power_figures(folder, frequency=2.45e9, cycles=10):
    table = read_info(folder / "leg_vth.info")
    runs = sorted(folder.glob("leg_power_*"))
    if not runs:
        raise LegError(f"no leg_power_* file in {folder}")
    found = {}
    for run in runs:
        ratio = run.name.removeprefix("leg_power_")
        label = f"r{round(float(ratio) * 100):02d}"
        names, rows = read_table(run)
        wanted = ["time", "s", "d", "g", "body", "s_ref", "d_ref"]
        if names != wanted:
            raise LegError(f"{run}: columns are {' '.join(names)}, not {' '.join(wanted)}")
        wave = dict(zip(names, rows.T))
        time = wave["time"]
        count = int(round(cycles / frequency / np.mean(np.diff(time))))
        lower = np.minimum(wave["s"], wave["d"])[-count:]
        gate = float(np.max(wave["g"][-count:] - lower))
        body = float(np.max(wave["body"][-count:] - lower))

        def transfer(out, into):
            return abs(fundamental(time, wave[out], frequency, cycles) / fundamental(time, wave[into], frequency, cycles))

        found[f"vgs_peak_{label}_v"] = gate
        found[f"vbody_peak_{label}_v"] = body
        found[f"vth_{label}_v"] = threshold(max(body, 0.0), table)
        found[f"margin_{label}_v"] = found[f"vth_{label}_v"] - gate
        found[f"leak_{label}_db"] = 20 * math.log10(transfer("d", "s") / transfer("d_ref", "s_ref"))
    return found


def main(argv):
    if len(argv) < 2 or argv[1] not in ("sparam", "power"):
        print("leg: give sparam or power, then the run folder (default: $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        values = (sparam_figures if argv[1] == "sparam" else power_figures)(folder)
    except LegError as error:
        print(f"leg: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
