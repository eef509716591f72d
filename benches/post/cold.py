from pathlib import Path

from power import DEVICES
from rfdata import PostError, read_table, run_figures


def gate_peak(wave, suffix=""):
    worst = -1.0
    for gate, *ends in DEVICES:
        for end in ends:
            try:
                across = abs(wave[gate + suffix] - wave[end + suffix]).max()
            except KeyError as error:
                raise PostError(f"cold.dat lacks the column {error.args[0]}") from None
            worst = max(worst, across)
    return float(worst)


def figures(folder):
    names, rows = read_table(Path(folder) / "cold.dat")
    wave = dict(zip(names, rows.T))
    for pin in ("txon", "rxon"):
        if pin not in wave or wave[pin].max() - wave[pin].min() < 0.5 * abs(wave[pin]).max():
            raise PostError(f"the driver input {pin} never switched, so the leg never opened under power")
    return {"vg_peak_v": gate_peak(wave), "vg_peak_17dbm_v": gate_peak(wave, "_hot")}


if __name__ == "__main__":
    run_figures(figures)
