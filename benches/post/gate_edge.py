from modes import crossings
from rfdata import PostError, read_run, run_figures

GATES = ("gate_p", "gate_n")


def first_crossing(time, wave, name, vdd, fraction, direction, after=None, before=None):
    found = crossings(time, wave[name], fraction * vdd, direction)
    if after is not None:
        found = found[found > after]
    if before is not None:
        found = found[found < before]
    if not len(found):
        raise PostError(f"{name} never crosses {fraction:.0%} of VDD going {'up' if direction > 0 else 'down'}")
    return found[0]


def driver_edges(time, wave, command, output, vdd):
    # the command's rising and falling edges at half VDD, and the output's 10 to 90% rise after the
    # first and fall after the second
    def find(name, fraction, direction, after=None, before=None):
        return first_crossing(time, wave, name, vdd, fraction, direction, after, before)

    closing = find(command, 0.5, 1)
    opening = find(command, 0.5, -1, closing)
    rise = find(output, 0.9, 1, closing, opening) - find(output, 0.1, 1, closing)
    fall = find(output, 0.1, -1, opening) - find(output, 0.9, -1, opening)
    return closing, opening, rise, fall


def figures(folder):
    vdd, wave = read_run(folder, "gate_drv", ("time", "cmd", "gate") + GATES)
    time = wave["time"]
    closing, opening, rise, fall = driver_edges(time, wave, "cmd", "gate", vdd)
    gate_on = max(first_crossing(time, wave, name, vdd, 0.9, 1, closing) for name in GATES) - closing
    gate_off = max(first_crossing(time, wave, name, vdd, 0.1, -1, opening) for name in GATES) - opening
    if gate_on > opening - closing:
        raise PostError("a switch gate reaches 90% of VDD only after the command to turn off")
    return {
        "out_rise_ns": rise * 1e9,
        "out_fall_ns": fall * 1e9,
        "out_edge_ns": max(rise, fall) * 1e9,
        "gate_on_ns": gate_on * 1e9,
        "gate_off_ns": gate_off * 1e9,
    }


if __name__ == "__main__":
    run_figures(figures)
