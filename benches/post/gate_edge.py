from pathlib import Path

import numpy as np

from rfdata import PostError, column, read_info, read_table, run_figures

GATES = ("gate_p", "gate_n")


def crossing(time, wave, level, direction, after=None):
    above = wave > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        index = index[time[index + 1] > after]
    if not len(index):
        return None
    first = index[0]
    fraction = (level - wave[first]) / (wave[first + 1] - wave[first])
    return time[first] + fraction * (time[first + 1] - time[first])


def figures(folder):
    folder = Path(folder)
    vdd = read_info(folder / "gate_drv.info", ("vdd",))["vdd"]
    if vdd <= 0:
        raise PostError(f"{folder / 'gate_drv.info'} gives vdd = {vdd:g}, expected a positive value")
    path = folder / "gate_drv.dat"
    names, rows = read_table(path)
    wave = {name: column(names, rows, name, path) for name in ("time", "cmd", "gate") + GATES}
    time = wave["time"]
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{path} time does not increase")

    def find(name, fraction, direction, after=None):
        found = crossing(time, wave[name], fraction * vdd, direction, after)
        if found is None:
            raise PostError(f"{name} never crosses {fraction:.0%} of VDD going {'up' if direction > 0 else 'down'}")
        return found

    closing = find("cmd", 0.5, 1)
    opening = find("cmd", 0.5, -1, closing)
    rise = find("gate", 0.9, 1, closing) - find("gate", 0.1, 1, closing)
    fall = find("gate", 0.1, -1, opening) - find("gate", 0.9, -1, opening)
    gate_on = max(find(name, 0.9, 1, closing) for name in GATES) - closing
    gate_off = max(find(name, 0.1, -1, opening) for name in GATES) - opening
    if gate_on > opening - closing:
        raise PostError("a switch gate reaches 90% of VDD only after the command to open")
    return {
        "out_rise_ns": rise * 1e9,
        "out_fall_ns": fall * 1e9,
        "out_edge_ns": max(rise, fall) * 1e9,
        "gate_on_ns": gate_on * 1e9,
        "gate_off_ns": gate_off * 1e9,
    }


if __name__ == "__main__":
    run_figures(figures)
