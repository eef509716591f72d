"""Gate stress while the transmit leg opens under carrier power."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from leg import LegError, read_table  # noqa: E402

DEVICES = ("tp", "tn", "rp", "rn")


def gate_peak(wave, suffix=""):
    """Largest gate-source or gate-drain magnitude of the four switches, and which."""
    worst, where = -1.0, ""
    for device in DEVICES:
        for terminal in ("s", "d"):
            try:
                across = abs(wave[f"g_{device}{suffix}"] - wave[f"{terminal}_{device}{suffix}"]).max()
            except KeyError as error:
                raise LegError(f"cold.dat lacks the column {error.args[0]}") from None
            if across > worst:
                worst, where = across, f"{device}{terminal}"
    return float(worst), where


def figures(folder):
    names, rows = read_table(Path(folder) / "cold.dat")
    wave = dict(zip(names, rows.T))
    for pin in ("txon", "rxon"):
        if pin not in wave or wave[pin].max() - wave[pin].min() < 0.5 * abs(wave[pin]).max():
            raise LegError(f"the driver input {pin} never switched, so the leg never opened under power")
    cold, _ = gate_peak(wave)
    hot, _ = gate_peak(wave, "_hot")
    return {"vg_peak_v": cold, "vg_peak_17dbm_v": hot}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        values = figures(folder)
    except LegError as error:
        print(f"cold: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
