from modes import crossings
from rfdata import PostError, read_run, run_figures

GATES = ("gate_p", "gate_n")


def figures(folder):
    vdd, wave = read_run(folder, "gate_drv", ("time", "cmd", "gate") + GATES)
    time = wave["time"]

    def find(name, fraction, direction, after=None):
        found = crossings(time, wave[name], fraction * vdd, direction)
        if after is not None:
            found = found[found > after]
        if not len(found):
            raise PostError(f"{name} never crosses {fraction:.0%} of VDD going {'up' if direction > 0 else 'down'}")
        return found[0]

    closing = find("cmd", 0.5, 1)
    opening = find("cmd", 0.5, -1, closing)
    rise = find("gate", 0.9, 1, closing) - find("gate", 0.1, 1, closing)
    fall = find("gate", 0.1, -1, opening) - find("gate", 0.9, -1, opening)
    gate_on = max(find(name, 0.9, 1, closing) for name in GATES) - closing
    gate_off = max(find(name, 0.1, -1, opening) for name in GATES) - opening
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
