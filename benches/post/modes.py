import numpy as np

from rfdata import PostError, column, read_info, read_table, report, run, run_folder

COLUMNS = ("time", "clk", "tx", "rx", "sleep", "rst_n", "gtx", "grx",
           "txp", "txn", "rxp", "rxn", "vcm")
INFO_KEYS = ("vdd", "vcm_op", "carrier_hz", "carrier_dbm", "source_ohm")

SETTLED = 0.9
TAIL = 0.3
MIN_GAIN = 0.5
ISOLATION_DB = 14.0
VCM_LIMIT = 0.05
GAP_CYCLES = 2.0
STEP_TOLERANCE = 0.01

OFF, TRANSMIT, RECEIVE = "off", "transmit", "receive"


def read_modes_info(path):
    info = read_info(path, INFO_KEYS)
    if info["vdd"] <= 0 or info["carrier_hz"] <= 0 or info["source_ohm"] <= 0:
        raise PostError(f"{path}: vdd, carrier_hz and source_ohm must be positive")
    return info


def read_modes_table(path):
    names, values = read_table(path)
    for name in COLUMNS:
        if name not in names:
            raise PostError(f"{path}: no column {name}")
    return {name: column(names, values, name, path) for name in COLUMNS}


def crossings(time, signal, level, direction):
    high = signal > level
    if direction > 0:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def first_after(times, start, stop):
    chosen = times[(times >= start) & (times <= stop)]
    return chosen[0] if len(chosen) else None


def envelope(time, signal, frequency, step):
    # a triangular window of two carrier periods is used because a one-period
    # window leaves carrier-phase ripple on a rising amplitude
    # every value belongs to the centre of its window, not to its end
    length = int(round(1.0 / (frequency * step)))
    kernel = np.convolve(np.ones(length), np.ones(length)) / length**2
    baseband = signal * np.exp(-2j * np.pi * frequency * (time - time[0]))
    result = np.full(len(time), np.nan)
    result[length - 1:len(time) - length + 1] = 2 * np.abs(np.convolve(baseband, kernel, "valid"))
    return result, length


def decode(tx, rx, sleep):
    if sleep:
        return OFF
    if tx and not rx:
        return TRANSMIT
    if rx and not tx:
        return RECEIVE
    return OFF


def find_changes(time, table, level, release, window):
    edges = []
    for pin in ("tx", "rx", "sleep"):
        for direction in (1, -1):
            found = crossings(time, table[pin], level, direction)
            edges.extend(found[found > release])
    edges.sort()

    groups = []
    for edge in edges:
        if groups and edge - groups[-1][-1] <= window:
            groups[-1].append(edge)
        else:
            groups.append([edge])

    def mode_at(index):
        return decode(*(table[pin][index] > level for pin in ("tx", "rx", "sleep")))

    changes = []
    for group in groups:
        before = np.searchsorted(time, group[0]) - 1
        after = np.searchsorted(time, group[-1], side="right")
        old, new = mode_at(max(before, 0)), mode_at(min(after, len(time) - 1))
        if old != new:
            changes.append((group[0], old, new))
    return changes


def tail_mean(time, values, start, stop, minimum):
    chosen = values[(time >= start) & (time <= stop) & np.isfinite(values)]
    if len(chosen) < minimum:
        return None
    return float(np.mean(chosen))


def settle_time(time, values, edge, stop, final):
    inside = (time >= edge) & (time <= stop) & np.isfinite(values)
    times, levels = time[inside], values[inside]
    threshold = SETTLED * final
    below = np.flatnonzero(levels < threshold)
    if not len(below):
        return 0.0
    last = below[-1]
    if last == len(levels) - 1:
        return None
    fraction = (threshold - levels[last]) / (levels[last + 1] - levels[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - edge


def measure(table, info):
    time = table["time"]
    vdd = info["vdd"]
    level = vdd / 2

    # time base
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise PostError("time does not increase")
    uneven = np.flatnonzero(np.abs(steps - step) > STEP_TOLERANCE * step)
    if len(uneven):
        raise PostError(f"time step not uniform near {time[uneven[0]] * 1e9:.3f} ns")
    if 1.0 / (info["carrier_hz"] * step) < 4:
        raise PostError("time step too coarse for the carrier")

    # clock and reset
    clock_edges = crossings(time, table["clk"], level, 1)
    if len(clock_edges) < 2:
        raise PostError("fewer than two rising clock edges")
    period = float(np.median(np.diff(clock_edges)))

    if table["rst_n"][0] > level:
        release = time[0]
    else:
        rising = crossings(time, table["rst_n"], level, 1)
        if not len(rising):
            raise PostError("reset never released")
        release = rising[0]

    changes = find_changes(time, table, level, release, period / 2)
    if not changes:
        raise PostError("no mode change after reset")

    # envelopes
    # source peak in a matched load
    source = np.sqrt(2 * info["source_ohm"] * 1e-3 * 10 ** (info["carrier_dbm"] / 10))
    pairs = {}
    for mode, plus, minus in ((TRANSMIT, "txp", "txn"), (RECEIVE, "rxp", "rxn")):
        pairs[mode], length = envelope(time, table[plus] - table[minus], info["carrier_hz"], step)
    gates = {TRANSMIT: table["gtx"], RECEIVE: table["grx"]}
    isolation = 10 ** (-ISOLATION_DB / 20)

    figures = {}
    wrong = gap_faults = 0
    worst_settle = None
    for number, (edge, old, new) in enumerate(changes, 1):
        stop = changes[number][0] if number < len(changes) else time[-1]
        span = stop - edge
        figures[f"edge{number}_ns"] = edge * 1e9

        finals = {}
        for mode, values in pairs.items():
            finals[mode] = tail_mean(time, values, stop - TAIL * span, stop, 2 * length)
            if finals[mode] is None:
                raise PostError(f"change {number} at {edge * 1e9:.3f} ns: interval too short for a final amplitude")

        # final path
        if new == OFF:
            loudest = max(finals.values())
            figures[f"amplitude{number}_v"] = loudest
            wrong += loudest > isolation * source
        else:
            other = RECEIVE if new == TRANSMIT else TRANSMIT
            selected = finals[new]
            figures[f"amplitude{number}_v"] = selected
            figures[f"isolation{number}_db"] = 20 * np.log10(selected / max(finals[other], 1e-15))

            # a path that is lost or never holds 90% has no settling time,
            # so it is charged the whole interval and counted as a wrong path
            settle = None
            if selected >= MIN_GAIN * source:
                settle = settle_time(time, pairs[new], edge, stop, selected)
            if settle is None or finals[other] > isolation * selected:
                wrong += 1
            if settle is None:
                settle = span
            figures[f"settle{number}_ns"] = settle * 1e9
            worst_settle = settle if worst_settle is None else max(worst_settle, settle)

        # both-off gap
        if {old, new} == {TRANSMIT, RECEIVE}:
            fall = first_after(crossings(time, gates[old], level, -1), edge, stop)
            rise = first_after(crossings(time, gates[new], level, 1), edge, stop)
            if fall is None or rise is None:
                gap_faults += 1
            else:
                figures[f"gap{number}_ns"] = (rise - fall) * 1e9
                gap_faults += rise - fall < GAP_CYCLES * period

    # both gates on
    both = (table["gtx"] > level) & (table["grx"] > level)
    both_on = int(np.count_nonzero(both[1:] & ~both[:-1]) + both[0])

    # common-mode bias
    vcm = table["vcm"]
    excursion = float(np.max(np.abs(vcm[time >= release] - info["vcm_op"])))
    vcm_faults = int(abs(vcm[0] - info["vcm_op"]) > VCM_LIMIT) + int(excursion > VCM_LIMIT)

    results = {}
    if worst_settle is not None:
        results["settle_ns"] = worst_settle * 1e9
    results["mode_faults"] = int(wrong + gap_faults + both_on + vcm_faults)
    results["faults_wrong_path"] = int(wrong)
    results["faults_gap"] = int(gap_faults)
    results["faults_both_on"] = both_on
    results["faults_vcm"] = vcm_faults
    results["changes"] = len(changes)
    results["clock_ns"] = period * 1e9
    results["release_ns"] = release * 1e9
    results["vcm_start_v"] = float(vcm[0])
    results["vcm_excursion_v"] = excursion
    results.update(figures)
    return results


def main(folder=None):
    folder = run_folder(folder)
    info = read_modes_info(folder / "modes.info")
    table = read_modes_table(folder / "modes.dat")
    results = measure(table, info)
    report(results)
    return results


if __name__ == "__main__":
    run(main)
