import numpy as np

from modes import RECEIVE, TRANSMIT, crossings, decode, find_changes
from rfdata import PostError, read_run, run_figures

COLUMNS = ("time", "clk", "rst_n", "tx", "rx", "sleep", "txon", "rxon")
OUTPUTS = {"txon": TRANSMIT, "rxon": RECEIVE}
GAP_CYCLES = 2.0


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

    # mode intervals
    changes = find_changes(time, table, level, release, period / 2)
    kinds = {(old, new) for _, old, new in changes}
    if not {(TRANSMIT, RECEIVE), (RECEIVE, TRANSMIT)} <= kinds:
        raise PostError("the run holds no change from transmit to receive and back")
    pins_after = np.searchsorted(time, release, side="right")
    first = decode(*(table[pin][pins_after] > level for pin in ("tx", "rx", "sleep")))
    starts = [release] + [edge for edge, _, _ in changes]
    stops = starts[1:] + [time[-1]]
    modes = [first] + [new for _, _, new in changes]

    result = {}
    mode_faults = gap_faults = 0
    for number, (start, stop, mode) in enumerate(zip(starts, stops, modes)):
        inside = (time >= start) & (time <= stop)
        for name, path in OUTPUTS.items():
            wave = table[name][inside]
            edges = np.count_nonzero((wave[1:] > level) != (wave[:-1] > level))
            # an output moves at most once in a mode and ends at the level that the mode table gives
            mode_faults += int(edges > 1) + int((wave[-1] > level) != (mode == path))
        if number == 0:
            continue

        old = modes[number - 1]
        if {old, mode} == {TRANSMIT, RECEIVE}:
            falling = "txon" if old == TRANSMIT else "rxon"
            rising = "rxon" if old == TRANSMIT else "txon"
            fall = crossings(time, table[falling], level, -1)
            rise = crossings(time, table[rising], level, 1)
            fall = fall[(fall >= start) & (fall <= stop)]
            rise = rise[(rise >= start) & (rise <= stop)]
            if not len(fall) or not len(rise):
                gap_faults += 1
                continue
            gap = rise[0] - fall[0]
            result[f"gap{number}_ns"] = gap * 1e9
            result[f"delay{number}_ns"] = (rise[0] - start) * 1e9
            gap_faults += int(gap < GAP_CYCLES * period)

    both = (table["txon"] > level) & (table["rxon"] > level)
    both_on = int(np.count_nonzero(both[1:] & ~both[:-1]) + both[0])

    figures = {
        "seq_faults": reset_faults + mode_faults + gap_faults + both_on,
        "faults_reset": reset_faults,
        "faults_mode": mode_faults,
        "faults_gap": gap_faults,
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
