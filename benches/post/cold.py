from pathlib import Path

from rfdata import PostError, read_table, run_figures

DEVICES = ("tp", "tn", "rp", "rn")


def gate_peak(wave, suffix=""):
    worst = -1.0
    for device in DEVICES:
        for terminal in ("s", "d"):
            try:
                across = abs(wave[f"g_{device}{suffix}"] - wave[f"{terminal}_{device}{suffix}"]).max()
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
