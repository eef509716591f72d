import numpy as np

from modes import crossings
from rfdata import PostError, read_run, run_figures

COLUMNS = ("time", "clk", "rst_n", "tx", "rx", "att", "sleep", "txon", "rxon", "atton", "shon", "paen")
PINS = ("tx", "rx", "att", "sleep")
OUTPUTS = ("txon", "rxon", "atton", "shon", "paen")

OFF, TRANSMIT, RECEIVE, ATTENUATED = "off", "transmit", "receive", "attenuated"
PATHS = {TRANSMIT: "txon", RECEIVE: "rxon", ATTENUATED: "atton"}
HIGH = {
    OFF: set(),
    TRANSMIT: {"txon", "shon", "paen"},
    RECEIVE: {"rxon"},
    ATTENUATED: {"atton", "shon"},
}
RECEIVE_PAIR = {RECEIVE, ATTENUATED}
WALK = [(old, new) for old in PATHS for new in PATHS if old != new]

GAP_CYCLES = 2
OVERLAP_CYCLES = 1
PA_CYCLES = 1


def decode(tx, rx, att, sleep):
    if sleep or tx == rx:
        return OFF
    if tx:
        return TRANSMIT
    return ATTENUATED if att else RECEIVE


def find_changes(time, table, level, release, window):
    """Pin edges after release, grouped within window, with the modes before and after them."""
    edges = sorted(
        edge for pin in PINS for direction in (1, -1)
        for edge in crossings(time, table[pin], level, direction) if edge > release)

    groups = []
    for edge in edges:
        if groups and edge - groups[-1][-1] <= window:
            groups[-1].append(edge)
        else:
            groups.append([edge])

    def mode_at(index):
        return decode(*(table[pin][index] > level for pin in PINS))

    changes = []
    for group in groups:
        before = np.searchsorted(time, group[0]) - 1
        after = np.searchsorted(time, group[-1], side="right")
        old, new = mode_at(max(before, 0)), mode_at(min(after, len(time) - 1))
        if old != new:
            changes.append((group[0], old, new))
    return changes


def first(times, start, stop):
    chosen = times[(times >= start) & (times <= stop)]
    return chosen[0] if len(chosen) else None


def measure(vdd, table):
    time = table["time"]
    level = vdd / 2

    # clock and reset
    clock_edges = crossings(time, table["clk"], level, 1)
    if len(clock_edges) < 2:
        raise PostError("fewer than two rising clock edges")
    period = float(np.median(np.diff(clock_edges)))
    if table["rst_n"][0] > level:
        raise PostError("reset is not asserted at the start of the run")
    released = crossings(time, table["rst_n"], level, 1)
    if not len(released):
        raise PostError("reset is never released")
    release = released[0]
    in_reset = time < release
    reset_faults = sum(int(np.any(table[name][in_reset] > level)) for name in OUTPUTS)

    def launch(moment):
        # the clock edge that an output edge follows, counted from the first edge
        return int(np.searchsorted(clock_edges, moment)) - 1

    # mode intervals
    changes = find_changes(time, table, level, release, period / 2)
    kinds = {(old, new) for _, old, new in changes}
    for old, new in WALK:
        if (old, new) not in kinds:
            raise PostError(f"the run holds no change from {old} to {new}")
    after_release = np.searchsorted(time, release, side="right")
    modes = [decode(*(table[pin][after_release] > level for pin in PINS))]
    modes += [new for _, _, new in changes]
    starts = [release] + [edge for edge, _, _ in changes]
    stops = starts[1:] + [time[-1]]

    rises = {name: crossings(time, table[name], level, 1) for name in OUTPUTS}
    falls = {name: crossings(time, table[name], level, -1) for name in OUTPUTS}

    result = {}
    mode_faults = gap_faults = overlap_faults = pa_faults = 0
    for number, (start, stop, mode) in enumerate(zip(starts, stops, modes)):
        old = modes[number - 1] if number else OFF
        inside = (time >= start) & (time <= stop)
        for name in OUTPUTS:
            wave = table[name][inside] > level
            edges = np.count_nonzero(wave[1:] != wave[:-1])
            # an output moves at most once in a mode and ends at the level that the mode table gives.
            # one high in both modes of a change to or from transmit passes the gap low, so twice
            allowed = 1 + int(name in HIGH[old] & HIGH[mode] and TRANSMIT in (old, mode))
            mode_faults += int(edges > allowed) + int(wave[-1] != (name in HIGH[mode]))
        if number == 0:
            continue

        fall = rise = None
        if old in PATHS:
            fall = first(falls[PATHS[old]], start, stop)
        if mode in PATHS:
            rise = first(rises[PATHS[mode]], start, stop)
            if rise is not None:
                result[f"delay{number}_ns"] = (rise - start) * 1e9

        if {old, mode} == RECEIVE_PAIR:
            # make before break: the new path rises exactly one cycle before the old one falls
            if fall is None or rise is None:
                overlap_faults += 1
            else:
                result[f"overlap{number}_ns"] = (fall - rise) * 1e9
                overlap_faults += int(launch(fall) - launch(rise) != OVERLAP_CYCLES)
        elif TRANSMIT in (old, mode):
            if (old in PATHS and fall is None) or (mode in PATHS and rise is None):
                gap_faults += 1
            elif fall is not None and rise is not None:
                result[f"gap{number}_ns"] = (rise - fall) * 1e9
                gap_faults += int(launch(rise) - launch(fall) < GAP_CYCLES)

        # pa_en after tx_on on entry, ahead of it on exit
        if mode == TRANSMIT:
            pa_rise = first(rises["paen"], start, stop)
            if rise is None or pa_rise is None:
                pa_faults += 1
            else:
                result[f"pa_delay{number}_ns"] = (pa_rise - rise) * 1e9
                pa_faults += int(launch(pa_rise) - launch(rise) != PA_CYCLES)
        if old == TRANSMIT:
            pa_fall = first(falls["paen"], start, stop)
            if fall is None or pa_fall is None:
                pa_faults += 1
            else:
                result[f"pa_lead{number}_ns"] = (fall - pa_fall) * 1e9
                pa_faults += int(launch(fall) - launch(pa_fall) < PA_CYCLES)

    # levels at every falling clock edge after reset
    samples = crossings(time, table["clk"], level, -1)
    samples = samples[samples > release]
    high = {name: np.interp(samples, time, table[name]) > level for name in OUTPUTS}
    shunt_faults = int(np.count_nonzero(high["shon"] != (high["txon"] | high["atton"])))
    pa_faults += int(np.count_nonzero(high["paen"] & ~high["txon"]))

    both = (table["txon"] > level) & ((table["rxon"] > level) | (table["atton"] > level))
    both_on = int(np.count_nonzero(both[1:] & ~both[:-1]) + both[0])

    figures = {
        "seq_faults": reset_faults + mode_faults + gap_faults + overlap_faults + pa_faults
                      + shunt_faults + both_on,
        "faults_reset": reset_faults,
        "faults_mode": mode_faults,
        "faults_gap": gap_faults,
        "faults_overlap": overlap_faults,
        "faults_pa": pa_faults,
        "faults_shunt": shunt_faults,
        "faults_both_on": both_on,
        "changes": len(changes),
        "clock_ns": period * 1e9,
    }
    figures.update(result)
    return figures


def figures(folder):
    return measure(*read_run(folder, "seq", COLUMNS))


if __name__ == "__main__":
    run_figures(figures)
