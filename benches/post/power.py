import math

import numpy as np

from rfdata import PostError, column, read_info, read_table, report, run, run_folder

INFO = ("freq_hz", "large_dbm", "small_dbm", "load_ohm", "cycles", "measured_cycles")
# gate, then the channel ends of every switch device
DEVICES = (
    ("gate_txp", "channel_txp", "channel_antp"),
    ("gate_txn", "channel_txn", "channel_antn"),
    ("gate_rxp", "channel_rxp", "channel_antp"),
    ("gate_rxn", "channel_rxn", "channel_antn"),
    ("gate_seriesp", "channel_antp", "channel_midp"),
    ("gate_seriesn", "channel_antn", "channel_midn"),
    ("gate_innerp", "channel_midp", "channel_innerp"),
    ("gate_innern", "channel_midn", "channel_innern"),
    ("gate_outerp", "channel_rxp", "channel_outerp"),
    ("gate_outern", "channel_rxn", "channel_outern"),
)
STEP_TOLERANCE = 1e-3


def check_info(info, path):
    for name in ("freq_hz", "load_ohm", "cycles", "measured_cycles"):
        if info[name] <= 0:
            raise PostError(f"{path} gives {name} = {info[name]:g}, expected a positive value")
    for name in ("cycles", "measured_cycles"):
        if info[name] != round(info[name]):
            raise PostError(f"{path} gives {name} = {info[name]:g}, expected a whole number")
    if info["measured_cycles"] > info["cycles"]:
        raise PostError(f"{path} measures {info['measured_cycles']:g} of only {info['cycles']:g} cycles")


def check_time(time, info, path):
    step = np.diff(time)
    if np.any(step <= 0):
        raise PostError(f"{path} time does not increase")
    mean = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(step - mean)) > STEP_TOLERANCE * mean:
        raise PostError(f"{path} time step is not uniform (linearize the run first)")

    period = 1 / info["freq_hz"]
    if time[-1] < info["cycles"] * period - mean:
        raise PostError(f"{path} ends at {time[-1]:.6g} s, before {info['cycles']:g} cycles ({info['cycles'] * period:.6g} s)")
    if time[-1] - time[0] < info["measured_cycles"] * period * (1 - 1e-9):
        raise PostError(f"{path} spans {(time[-1] - time[0]) / period:.3g} cycles, fewer than {info['measured_cycles']:g}")


def window(time, signal, start):
    # first point interpolated between samples
    inside = time > start
    return (
        np.concatenate(([start], time[inside])),
        np.concatenate(([np.interp(start, time, signal)], signal[inside])),
    )


def fundamental(time, signal, frequency, start):
    times, values = window(time, signal, start)
    kernel = values * np.exp(-2j * np.pi * frequency * times)
    area = np.sum((kernel[1:] + kernel[:-1]) / 2 * np.diff(times))
    return 2 * area / (times[-1] - times[0])


def dbm(watts):
    if watts <= 0:
        raise PostError("no power reaches the load")
    return 10 * math.log10(watts / 1e-3)


def read_run(info_path, data_path, info_names):
    info = read_info(info_path, info_names)
    check_info(info, info_path)
    names, values = read_table(data_path)

    def get(name):
        return column(names, values, name, data_path)

    time = get("time")
    if len(time) < 3:
        raise PostError(f"{data_path} has fewer than 3 time points")
    check_time(time, info, data_path)
    start = time[-1] - info["measured_cycles"] / info["freq_hz"]
    return info, get, time, start


def delivered_dbm(time, positive, negative, info, start):
    voltage = fundamental(time, positive - negative, info["freq_hz"], start)
    return dbm(abs(voltage) ** 2 / (2 * info["load_ohm"]))


# gate-source or gate-drain voltage of the worst device at each time point
def stress_wave(get):
    return np.max([np.abs(get(gate) - get(end)) for gate, *ends in DEVICES for end in ends], axis=0)


# peak stress over the measured cycles and over the whole run
def gate_stress(get, time, start):
    stress = stress_wave(get)
    measured = time >= start - STEP_TOLERANCE * (time[1] - time[0])
    return float(np.max(stress[measured])), float(np.max(stress))


def large_and_small(folder, stem, output):
    # loss of the large and small copies into the OUTPUT pair, and the large copy's gate stress
    info, get, time, start = read_run(folder / f"{stem}.info", folder / f"{stem}.dat", INFO)

    loss = {}
    for copy, suffix in (("large", ""), ("small", "_ref")):
        delivered = delivered_dbm(time, get(output + "p" + suffix), get(output + "n" + suffix), info, start)
        loss[copy] = info[f"{copy}_dbm"] - delivered

    measured_peak, whole_peak = gate_stress(get, time, start)
    return {
        "loss_large_db": loss["large"],
        "loss_small_db": loss["small"],
        "compression_db": loss["large"] - loss["small"],
        "vg_peak_v": measured_peak,
        "vg_peak_all_v": whole_peak,
    }


def figures(folder):
    return large_and_small(folder, "power", "ant")


def main(folder=None):
    result = figures(run_folder(folder))
    report(result)
    return result


if __name__ == "__main__":
    run(main)
