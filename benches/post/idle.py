from pathlib import Path

from rfdata import PostError, read_info, run_figures

MODES = ("transmit", "receive", "attenuated", "off", "sleep")
GATE_NAMES = ("gtx", "grx", "gatt", "gsh")
GATES = {
    "transmit": (1, 0, 0, 1),
    "receive": (0, 1, 0, 0),
    "attenuated": (0, 0, 1, 1),
    "off": (0, 0, 0, 0),
    "sleep": (0, 0, 0, 0),
}


def figures(folder):
    wanted = ["vdd"] + [f"idd_{mode}_a" for mode in MODES]
    wanted += [f"{gate}_{mode}_v" for mode in MODES for gate in GATE_NAMES]
    values = read_info(Path(folder) / "idle.info", wanted)
    vdd = values["vdd"]
    result = {}
    for mode in MODES:
        # gates confirm the mode
        for gate, high in zip(GATE_NAMES, GATES[mode]):
            level = values[f"{gate}_{mode}_v"]
            if abs(level - high * vdd) > 0.1 * vdd:
                raise PostError(f"{mode}: {gate} is {level:.3f} V, so the sequencer never reached the mode")
        # the sign is turned because a source that supplies the circuit reads a negative current
        result[f"idd_{mode}_ua"] = -values[f"idd_{mode}_a"] * 1e6
    result["idd_ua"] = max(result.values())
    return result


if __name__ == "__main__":
    run_figures(figures)
