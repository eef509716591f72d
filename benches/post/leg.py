import math
import sys

import numpy as np

from rfdata import PostError, read_info, read_table, report, run_folder

Z0 = 50.0


def two_port(path):
    names, rows = read_table(path)
    wanted = ["frequency"] + [name for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2") for _ in range(2)]
    if names != wanted:
        raise PostError(f"{path}: columns are {' '.join(names)}, not {' '.join(wanted)}")
    parts = rows[:, 1::2] + 1j * rows[:, 2::2]
    return rows[:, 0], parts.reshape(-1, 2, 2)


def series_branch(scattering):
    # series branch of the pi equivalent
    unit = np.eye(2)
    admittance = np.array([np.linalg.solve((unit + s).T, (unit - s).T).T / Z0 for s in scattering])
    return -1 / admittance[:, 1, 0]


def sparam_figures(folder):
    frequency, on = two_port(folder / "leg_on.dat")
    frequency_off, off = two_port(folder / "leg_off.dat")
    if not np.array_equal(frequency, frequency_off):
        raise PostError("leg_on.dat and leg_off.dat have different frequencies")
    on_branch, off_branch = series_branch(on), series_branch(off)
    low, high = np.argmin(frequency), np.argmax(frequency)
    return {
        "ron_ohm": on_branch[low].real,
        "coff_ff": -1e15 / (2 * math.pi * frequency[high] * off_branch[high].imag),
        "il_leg_db": float(np.max(-20 * np.log10(np.abs(on[:, 1, 0])))),
        "iso_leg_db": float(np.min(-20 * np.log10(np.abs(off[:, 1, 0])))),
    }


def fundamental(time, wave, frequency, cycles):
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step.mean():
        raise PostError("the time step is not uniform (linearize the waveform first)")
    period = 1 / frequency
    count = int(round(cycles * period / step.mean()))
    if count > len(time) or abs(count * step.mean() - cycles * period) > 0.5 * step.mean():
        raise PostError(f"the run is shorter than {cycles} cycles, or the step does not divide the period")
    window, part = time[-count:], wave[-count:]
    # the mean is taken out first so that a dc level leaks nothing into the bin
    # when the window misses a whole number of periods by one step
    return 2 * np.mean((part - part.mean()) * np.exp(-2j * math.pi * frequency * window))


def threshold(body_volts, table):
    points = sorted((float(name.removeprefix("vth_")), value) for name, value in table.items() if name.startswith("vth_"))
    if len(points) < 2:
        raise PostError("leg_vth.info needs at least two threshold points")
    biases, values = zip(*points)
    if not biases[0] <= body_volts <= biases[-1]:
        raise PostError(f"a body bias of {body_volts:.3f} V lies outside the threshold points")
    return float(np.interp(body_volts, biases, values))


def power_figures(folder, frequency=2.45e9, cycles=10):
    table = read_info(folder / "leg_vth.info", ())
    runs = sorted(folder.glob("leg_power_*"))
    if not runs:
        raise PostError(f"no leg_power_* file in {folder}")
    found = {}
    for run in runs:
        ratio = run.name.removeprefix("leg_power_")
        label = f"r{round(float(ratio) * 100):02d}"
        names, rows = read_table(run)
        wanted = ["time", "s", "d", "g", "body", "s_ref", "d_ref"]
        if names != wanted:
            raise PostError(f"{run}: columns are {' '.join(names)}, not {' '.join(wanted)}")
        wave = dict(zip(names, rows.T))
        time = wave["time"]

        # peaks over the lower channel terminal
        count = int(round(cycles / frequency / np.mean(np.diff(time))))
        lower = np.minimum(wave["s"], wave["d"])[-count:]
        gate = float(np.max(wave["g"][-count:] - lower))
        body = float(np.max(wave["body"][-count:] - lower))

        found[f"vgs_peak_{label}_v"] = gate
        found[f"vbody_peak_{label}_v"] = body
        found[f"vth_{label}_v"] = threshold(max(body, 0.0), table)
        found[f"margin_{label}_v"] = found[f"vth_{label}_v"] - gate

        # leakage against the small-signal copy
        def transfer(out, into):
            return abs(fundamental(time, wave[out], frequency, cycles) / fundamental(time, wave[into], frequency, cycles))

        found[f"leak_{label}_db"] = 20 * math.log10(transfer("d", "s") / transfer("d_ref", "s_ref"))
    return found


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("sparam", "power"):
        sys.exit("usage: leg.py sparam|power [run folder]")
    try:
        folder = run_folder(argv[2] if len(argv) > 2 else None)
        report((sparam_figures if argv[1] == "sparam" else power_figures)(folder))
    except PostError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
