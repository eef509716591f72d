from gate_edge import driver_edges
from rfdata import read_run, run_figures

PATHS = ("gtx", "grx", "gatt", "gsh")


def figures(folder):
    inputs = tuple(f"in_{path[1:]}" for path in PATHS)
    vdd, wave = read_run(folder, "drv_edge", ("time",) + inputs + PATHS)
    result = {}
    for command, path in zip(inputs, PATHS):
        _, _, rise, fall = driver_edges(wave["time"], wave, command, path, vdd)
        result[f"{path}_rise_ns"] = rise * 1e9
        result[f"{path}_fall_ns"] = fall * 1e9
        result[f"{path}_edge_ns"] = max(rise, fall) * 1e9
    result["out_edge_ns"] = max(result[f"{path}_edge_ns"] for path in PATHS)
    return result


if __name__ == "__main__":
    run_figures(figures)
