from modes import crossings
from rfdata import PostError, read_run, run_figures

PATHS = ("gtx", "grx", "gatt", "gsh")


def figures(folder):
    inputs = tuple(f"in_{path[1:]}" for path in PATHS)
    vdd, wave = read_run(folder, "drv_edge", ("time",) + inputs + PATHS)
    time = wave["time"]

    def find(name, fraction, direction, after, before=None):
        found = crossings(time, wave[name], fraction * vdd, direction)
        found = found[found > after]
        if before is not None:
            found = found[found < before]
        if not len(found):
            going = "up" if direction > 0 else "down"
            raise PostError(f"{name} never crosses {fraction:.0%} of VDD going {going} after {after * 1e9:.3f} ns")
        return found[0]

    result = {}
    for command, path in zip(inputs, PATHS):
        closing = find(command, 0.5, 1, time[0])
        opening = find(command, 0.5, -1, closing)
        rise = find(path, 0.9, 1, closing, opening) - find(path, 0.1, 1, closing)
        fall = find(path, 0.1, -1, opening) - find(path, 0.9, -1, opening)
        result[f"{path}_rise_ns"] = rise * 1e9
        result[f"{path}_fall_ns"] = fall * 1e9
        result[f"{path}_edge_ns"] = max(rise, fall) * 1e9
    result["out_edge_ns"] = max(result[f"{path}_edge_ns"] for path in PATHS)
    return result


if __name__ == "__main__":
    run_figures(figures)
