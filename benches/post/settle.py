from pathlib import Path

import numpy as np

from rfdata import PostError, column, read_info, read_table, run_figures

BAND = 0.01
SETTLED_SHARE = 0.2


def settle_time(time, wave, final, start):
    outside = np.flatnonzero(np.abs(wave - final) > BAND * abs(final))
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise PostError("the wave ends outside the band, so the run is too short")
    # the band edge on the side that the wave last left from
    edge = final + np.sign(wave[last] - final) * BAND * abs(final)
    fraction = (edge - wave[last]) / (wave[last + 1] - wave[last])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < SETTLED_SHARE * (time[-1] - start):
        raise PostError(f"the wave settles at {settled * 1e6:.4g} us, too near the end of the run to show that it stays")
    return max(settled - start, 0.0)


def figures(folder):
    folder = Path(folder)
    info = read_info(folder / "settle.info", ("vdd", "start_s"))
    names, rows = read_table(folder / "settle.dat")
    finals = {name.removeprefix("final_"): value for name, value in info.items() if name.startswith("final_")}
    if not finals:
        raise PostError(f"{folder / 'settle.info'} names no final_ value")
    if info["vdd"] <= 0:
        raise PostError(f"{folder / 'settle.info'} gives vdd = {info['vdd']:g}, expected a positive value")
    if names[0] != "time":
        raise PostError(f"{folder / 'settle.dat'} starts with column {names[0]}, expected time")

    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{folder / 'settle.dat'} time does not increase")
    if not time[0] <= info["start_s"] < time[-1]:
        raise PostError(f"the ramp start {info['start_s']:g} s lies outside the run")

    result = {}
    worst = 0.0
    for node, final in finals.items():
        if final == 0:
            raise PostError(f"the final value of {node} is zero, so it has no 1% band")
        wave = column(names, rows, node, folder / "settle.dat")
        try:
            settle = settle_time(time, wave, final, info["start_s"])
        except PostError as error:
            raise PostError(f"{node}: {error}") from None
        result[f"{node}_ratio"] = final / info["vdd"]
        result[f"{node}_settle_us"] = settle * 1e6
        worst = max(worst, settle)
    result["bias_ready_us"] = worst * 1e6
    return result


if __name__ == "__main__":
    run_figures(figures)
