import numpy as np

from modes import SETTLED, crossings, envelope, settle_time, tail_mean
from rfdata import PostError, read_info, read_run, run_figures

COLUMNS = ("time", "tx_on", "rx_on", "txp", "txn", "rxp", "rxn")
INFO_KEYS = ("vdd", "carrier_hz", "carrier_dbm", "source_ohm")
OPENED = 0.5
STEP_TOLERANCE = 0.01


def half_crossing(time, values, edge, stop, start_level):
    # first time after the edge at which the envelope is below half its level before the edge
    inside = (time >= edge) & (time <= stop) & np.isfinite(values)
    times, levels = time[inside], values[inside]
    threshold = OPENED * start_level
    below = np.flatnonzero(levels < threshold)
    if not len(below) or below[0] == 0:
        return None
    first = below[0]
    fraction = (levels[first - 1] - threshold) / (levels[first - 1] - levels[first])
    return times[first - 1] + fraction * (times[first] - times[first - 1]) - edge


def figures(folder):
    vdd, table = read_run(folder, "switch", COLUMNS)
    info = read_info(folder / "switch.info", INFO_KEYS)
    time = table["time"]
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise PostError("switch.dat time step is not uniform (linearize the run first)")
    frequency = info["carrier_hz"]
    if 1.0 / (frequency * step) < 4:
        raise PostError("switch.dat time step is too coarse for the carrier")

    level = vdd / 2
    paths = {}
    for name, plus, minus, command in (("tx", "txp", "txn", "tx_on"), ("rx", "rxp", "rxn", "rx_on")):
        amplitude, length = envelope(time, table[plus] - table[minus], frequency, step)
        rises = crossings(time, table[command], level, 1)
        falls = crossings(time, table[command], level, -1)
        paths[name] = (amplitude, length, rises, falls)

    # every command edge, closing then opening, each judged up to the next edge of either path
    edges = sorted(
        [(t, name, "close") for name in paths for t in paths[name][2]]
        + [(t, name, "open") for name in paths for t in paths[name][3]])
    if sorted((name, kind) for _, name, kind in edges) != [("rx", "close"), ("rx", "open"), ("tx", "close"), ("tx", "open")]:
        raise PostError("switch.dat holds not exactly one closing and one opening edge of each path")

    result = {}
    for number, (edge, name, kind) in enumerate(edges):
        amplitude, length, _, _ = paths[name]
        stop = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        if kind == "close":
            final = tail_mean(time, amplitude, stop - 0.3 * (stop - edge), stop, 2 * length)
            delay = None if final is None else settle_time(time, amplitude, edge, stop, final)
            if delay is None:
                raise PostError(f"the {name} path does not settle to {SETTLED:.0%} after its command at {edge * 1e9:.2f} ns")
        else:
            before = edges[number - 1][0] if number else time[0]
            start = tail_mean(time, amplitude, edge - 0.3 * (edge - before), edge, 2 * length)
            delay = None if start is None else half_crossing(time, amplitude, edge, stop, start)
            if delay is None:
                raise PostError(f"the {name} path does not fall to {OPENED:.0%} after its command at {edge * 1e9:.2f} ns")
        result[f"{name}_{kind}_ns"] = delay * 1e9

    result["close_ns"] = max(result["tx_close_ns"], result["rx_close_ns"])
    result["open_ns"] = max(result["tx_open_ns"], result["rx_open_ns"])
    return result


if __name__ == "__main__":
    run_figures(figures)
