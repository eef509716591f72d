import numpy as np

from rfdata import PostError, column, read_info, read_table, report, run, run_folder

COLUMNS = ("time", "clk", "tx", "rx", "att", "sleep", "rst_n", "gtx", "grx", "gatt", "gsh", "pa_en",
           "txp", "txn", "rxp", "rxn", "vcm")
INFO_KEYS = ("vdd", "vcm_op", "carrier_hz", "carrier_dbm", "source_ohm")

SETTLED = 0.9
TAIL = 0.3
MIN_GAIN = 0.5
ISOLATION_DB = 14.0
VCM_LIMIT = 0.05
GAP_CYCLES = 2.0
LEAD_CYCLES = 0.5
STEP_TOLERANCE = 0.01

# the pad's own row holds its 12 dB, so the window only proves that the pad carries the signal.
# the open transmit leg leaks 27 to 28 dB under the matched amplitude at 2.45 GHz and the pad
# passes 12 to 13 dB under it, so TX sits about 15 dB under RX, while a transmit leg left on
# would put TX about 10 dB above RX. the 6 dB margin lies between the two.
ATTENUATED_DB = (9.0, 15.0)
ATTENUATED_ISOLATION_DB = 6.0

OFF, TRANSMIT, RECEIVE, ATTENUATED = "off", "transmit", "receive", "attenuated"
PINS = ("tx", "rx", "sleep", "att")
PAIRS = {TRANSMIT: ("tx", "rx"), RECEIVE: ("rx", "tx"), ATTENUATED: ("rx", "tx")}
PATH_GATES = {TRANSMIT: "gtx", RECEIVE: "grx", ATTENUATED: "gatt"}

# gate commands and pa_en once a mode has settled
LEVELS = {
    TRANSMIT: {"gtx": 1, "grx": 0, "gatt": 0, "gsh": 1, "pa_en": 1},
    RECEIVE: {"gtx": 0, "grx": 1, "gatt": 0, "gsh": 0, "pa_en": 0},
    ATTENUATED: {"gtx": 0, "grx": 0, "gatt": 1, "gsh": 1, "pa_en": 0},
    OFF: {"gtx": 0, "grx": 0, "gatt": 0, "gsh": 0, "pa_en": 0},
}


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


def decode(tx, rx, sleep, att=False):
    if sleep:
        return OFF
    if tx and not rx:
        return TRANSMIT
    if rx and not tx:
        return ATTENUATED if att else RECEIVE
    return OFF


def find_changes(time, table, level, release, window):
    # a table without an att column is decoded with att low
    pins = [pin for pin in PINS if pin in table]
    edges = []
    for pin in pins:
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
        return decode(*(table[pin][index] > level for pin in pins))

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


def settle_time(time, values, edge, stop, final, high=None):
    # last time below SETTLED of the final value, or above HIGH where one is given
    inside = (time >= edge) & (time <= stop) & np.isfinite(values)
    times, levels = time[inside], values[inside]
    low = SETTLED * final
    outside = levels < low
    if high is not None:
        outside |= levels > high
    index = np.flatnonzero(outside)
    if not len(index):
        return 0.0
    last = index[-1]
    if last == len(levels) - 1:
        return None
    threshold = low if levels[last] < low else high
    fraction = (threshold - levels[last]) / (levels[last + 1] - levels[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - edge


def events(mask):
    # separate stretches where MASK holds, one at the start included
    return int(np.count_nonzero(mask[1:] & ~mask[:-1]) + mask[0])


def gap_span(time, table, level, old, new, edge, stop):
    # from the last path gate falling before the new path's gate rises; a gate that
    # falls after the rise gives a negative gap
    rise = first_after(crossings(time, table[PATH_GATES[new]], level, 1), edge, stop)
    if rise is None:
        return None
    falls = []
    for gate in PATH_GATES.values():
        found = crossings(time, table[gate], level, -1)
        falls.extend(found[(found >= edge) & (found <= stop)])
    before = [fall for fall in falls if fall <= rise]
    if before:
        return max(before), rise
    old_fall = first_after(crossings(time, table[PATH_GATES[old]], level, -1), edge, stop)
    return None if old_fall is None else (old_fall, rise)


def pa_en_order(time, table, level, period):
    gtx = table["gtx"] > level
    pa_en = table["pa_en"] > level
    lead = LEAD_CYCLES * period
    gtx_rises = crossings(time, table["gtx"], level, 1)
    gtx_falls = crossings(time, table["gtx"], level, -1)
    pa_rises = crossings(time, table["pa_en"], level, 1)
    pa_falls = crossings(time, table["pa_en"], level, -1)
    if gtx[0]:
        gtx_rises = np.concatenate(([time[0]], gtx_rises))

    # pa_en high with gtx low
    faults = events(pa_en & ~gtx)

    # pa_en rising too soon after gtx, counted only where gtx is still high
    for rise in pa_rises:
        before = gtx_rises[gtx_rises <= rise]
        if len(before) and not np.any((gtx_falls > before[-1]) & (gtx_falls <= rise)):
            faults += int(rise - before[-1] < lead)

    # gtx falling too soon after pa_en, counted only where pa_en was high and has fallen
    for fall in gtx_falls:
        before = gtx_rises[gtx_rises < fall]
        start = before[-1] if len(before) else time[0]
        stretch = (time >= start) & (time <= fall)
        if not np.any(pa_en[stretch]) or np.interp(fall, time, table["pa_en"]) > level:
            continue
        lead_falls = pa_falls[(pa_falls >= start) & (pa_falls <= fall)]
        faults += int(not len(lead_falls) or fall - lead_falls[-1] < lead)
    return faults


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
    for pair in ("tx", "rx"):
        pairs[pair], length = envelope(time, table[pair + "p"] - table[pair + "n"], info["carrier_hz"], step)
    isolation = 10 ** (-ISOLATION_DB / 20)
    attenuated_isolation = 10 ** (-ATTENUATED_ISOLATION_DB / 20)
    window = [10 ** (-loss / 20) * source for loss in reversed(ATTENUATED_DB)]

    figures = {}
    wrong = gap_faults = break_faults = 0
    worst_settle = None
    for number, (edge, old, new) in enumerate(changes, 1):
        stop = changes[number][0] if number < len(changes) else time[-1]
        span = stop - edge
        figures[f"edge{number}_ns"] = edge * 1e9

        finals = {}
        for pair, values in pairs.items():
            finals[pair] = tail_mean(time, values, stop - TAIL * span, stop, 2 * length)
            if finals[pair] is None:
                raise PostError(f"change {number} at {edge * 1e9:.3f} ns: interval too short for a final amplitude")

        # final path
        if new == OFF:
            loudest = max(finals.values())
            figures[f"amplitude{number}_v"] = loudest
            wrong += loudest > isolation * source
        else:
            chosen, other = PAIRS[new]
            selected = finals[chosen]
            figures[f"amplitude{number}_v"] = selected
            figures[f"isolation{number}_db"] = 20 * np.log10(selected / max(finals[other], 1e-15))
            if new == ATTENUATED:
                reached = window[0] <= selected <= window[1]
                margin = attenuated_isolation
            else:
                reached = selected >= MIN_GAIN * source
                margin = isolation

            # a path that is lost or never holds its band has no settling time,
            # so it is charged the whole interval and counted as a wrong path
            settle = None
            if reached:
                settle = settle_time(time, pairs[chosen], edge, stop, selected, selected / SETTLED)
            if settle is None or finals[other] > margin * selected:
                wrong += 1
            if settle is None:
                settle = span
            figures[f"settle{number}_ns"] = settle * 1e9
            worst_settle = settle if worst_settle is None else max(worst_settle, settle)

        # both paths off for two cycles at a change to or from transmit
        if TRANSMIT in (old, new) and {old, new} & {RECEIVE, ATTENUATED}:
            # the gap is counted in rising clock edges between the fall and the rise, as the
            # sequencer makes it, since the drivers' rise and fall delays differ by some 10 ps
            ends = gap_span(time, table, level, old, new, edge, stop)
            if ends is None:
                gap_faults += 1
            else:
                fall, rise = ends
                figures[f"gap{number}_ns"] = (rise - fall) * 1e9
                figures[f"gap{number}_cycles"] = int(np.count_nonzero((clock_edges > fall) & (clock_edges < rise)))
                gap_faults += figures[f"gap{number}_cycles"] < GAP_CYCLES

        # make before break between the receive paths
        if {old, new} == {RECEIVE, ATTENUATED}:
            inside = (time >= edge) & (time <= stop)
            broken = (table["grx"] <= level) & (table["gatt"] <= level)
            break_faults += int(np.any(broken[inside]))
            rise = first_after(crossings(time, table[PATH_GATES[new]], level, 1), edge, stop)
            fall = first_after(crossings(time, table[PATH_GATES[old]], level, -1), edge, stop)
            if rise is not None and fall is not None:
                figures[f"overlap{number}_ns"] = (fall - rise) * 1e9

    # settled levels at the end of every mode
    level_faults = {"gsh": 0, "pa_en": 0, "gates": 0}
    starts = [release] + [edge for edge, _, _ in changes]
    stops = starts[1:] + [time[-1]]
    for start, stop, mode in zip(starts, stops, [changes[0][1]] + [new for _, _, new in changes]):
        end = max(np.searchsorted(time, stop, side="right") - 1, 0)
        for name, high in LEVELS[mode].items():
            if (table[name][end] > level) != bool(high):
                level_faults[name if name in level_faults else "gates"] += 1

    # transmit path on with a receive path
    transmit = table["gtx"] > level
    both_on = events(transmit & ((table["grx"] > level) | (table["gatt"] > level)))
    pa_en_faults = pa_en_order(time, table, level, period) + level_faults["pa_en"]

    # common-mode bias
    vcm = table["vcm"]
    excursion = float(np.max(np.abs(vcm[time >= release] - info["vcm_op"])))
    vcm_faults = int(abs(vcm[0] - info["vcm_op"]) > VCM_LIMIT) + int(excursion > VCM_LIMIT)

    counts = {
        "faults_wrong_path": int(wrong),
        "faults_gap": int(gap_faults),
        "faults_both_on": both_on,
        "faults_pa_en": pa_en_faults,
        "faults_break": break_faults,
        "faults_gsh": level_faults["gsh"],
        "faults_gate_level": level_faults["gates"],
        "faults_vcm": vcm_faults,
    }
    results = {}
    if worst_settle is not None:
        results["settle_ns"] = worst_settle * 1e9
    results["mode_faults"] = sum(counts.values())
    results.update(counts)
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
