import numpy as np

from power import DEVICES, check_info, check_time, dbm, fundamental
from rfdata import PostError, column, read_info, read_table, run_figures

INFO = ("freq_hz", "pin_dbm", "txmode", "load_ohm", "cycles", "measured_cycles")


def figures(folder):
    info_path = folder / "carrier.info"
    data_path = folder / "carrier.dat"
    info = read_info(info_path, INFO)
    check_info(info, info_path)
    if info["txmode"] not in (0, 1):
        raise PostError(f"{info_path} gives txmode = {info['txmode']:g}, expected 0 or 1")
    names, values = read_table(data_path)

    def get(name):
        return column(names, values, name, data_path)

    time = get("time")
    if len(time) < 3:
        raise PostError(f"{data_path} has fewer than 3 time points")
    check_time(time, info, data_path)
    frequency = info["freq_hz"]
    start = time[-1] - info["measured_cycles"] / frequency

    def delivered_dbm(pair):
        voltage = fundamental(time, get(pair + "p") - get(pair + "n"), frequency, start)
        return dbm(abs(voltage) ** 2 / (2 * info["load_ohm"]))

    # transmit mode carries TX to ANT and leaks into RX, receive mode carries ANT to RX
    output, leak = ("ant", "rx") if info["txmode"] == 1 else ("rx", "tx")
    measured = time >= start - 1e-3 * (time[1] - time[0])
    stress = max(float(np.max(np.abs(get(gate) - get(end))[measured]))
                 for gate, *ends in DEVICES for end in ends)
    return {
        "loss_db": info["pin_dbm"] - delivered_dbm(output),
        "leak_db": info["pin_dbm"] - delivered_dbm(leak),
        "vg_peak_v": stress,
    }


if __name__ == "__main__":
    run_figures(figures)
