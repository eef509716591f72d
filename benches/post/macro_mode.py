from modes import crossings
from rfdata import PostError, read_run, run_figures


def one_crossing(time, signal, level, direction, name):
    found = crossings(time, signal, level, direction)
    if len(found) != 1:
        raise PostError(f"{name} crosses {level:.3g} V {len(found)} times going {'up' if direction > 0 else 'down'}, expected once")
    return found[0]


def figures(folder):
    # from the pin edges at 50% to the rails at the core: receive at 10% of VDD, transmit at 90%
    vdd, wave = read_run(folder, "macro_mode", ("time", "tx", "rx", "gtx", "grx"))
    time = wave["time"]
    asked = one_crossing(time, wave["tx"], 0.5 * vdd, 1, "the TX pin")
    dropped = one_crossing(time, wave["rx"], 0.5 * vdd, -1, "the RX pin")
    opened = one_crossing(time, wave["grx"], 0.5 * vdd, -1, "the receive gate rail")
    closed = one_crossing(time, wave["gtx"], 0.5 * vdd, 1, "the transmit gate rail")
    if opened <= dropped:
        raise PostError("the receive gate rail falls before the RX pin")
    if closed <= opened:
        raise PostError("the transmit gate rail rises before the receive gate rail falls")
    released = crossings(time, wave["grx"], 0.1 * vdd, -1)
    commanded = crossings(time, wave["gtx"], 0.9 * vdd, 1)
    released = released[released >= opened]
    commanded = commanded[commanded >= closed]
    if not len(released):
        raise PostError("the receive gate rail never falls to 10% of VDD")
    if not len(commanded):
        raise PostError("the transmit gate rail never reaches 90% of VDD")
    return {
        "release_ns": (released[0] - dropped) * 1e9,
        "command_ns": (commanded[0] - asked) * 1e9,
        "gap_ns": (closed - opened) * 1e9,
    }


if __name__ == "__main__":
    run_figures(figures)
