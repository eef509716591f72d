"""Static supply current of the idle bench: the worst mode, in uA."""

import math
import os
import sys
from pathlib import Path

MODES = ("transmit", "receive", "off", "sleep")
GATES = {"transmit": (1, 0), "receive": (0, 1), "off": (0, 0), "sleep": (0, 0)}


class IdleError(Exception):
    pass


def read_info(path):
    if not path.is_file():
        raise IdleError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise IdleError(f"{path}:{number}: not a line 'name = number': {line.strip()!r}")
        values[name.strip()] = value
    return values


def figures(folder):
    values = read_info(Path(folder) / "idle.info")
    wanted = ["vdd"] + [f"{kind}_{mode}_{unit}" for mode in MODES for kind, unit in (("idd", "a"), ("gtx", "v"), ("grx", "v"))]
    if missing := [name for name in wanted if name not in values]:
        raise IdleError(f"idle.info lacks {', '.join(missing)}")
    vdd = values["vdd"]
    result = {}
    for mode in MODES:
        # the figure is only this mode's if the gates show that the sequencer reached it
        for gate, high in zip(("gtx", "grx"), GATES[mode]):
            level = values[f"{gate}_{mode}_v"]
            if abs(level - high * vdd) > 0.1 * vdd:
                raise IdleError(f"{mode}: {gate} is {level:.3f} V, so the sequencer never reached the mode")
        # the source's current is negative while it supplies the circuit
        result[f"idd_{mode}_ua"] = -values[f"idd_{mode}_a"] * 1e6
    result["idd_ua"] = max(result.values())
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("idle: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except IdleError as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
