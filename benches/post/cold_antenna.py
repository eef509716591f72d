import numpy as np

from modes import crossings
from power import DEVICES, stress_wave
from rfdata import PostError, read_info, read_run, run_figures

INFO = ("vdd", "attenuated_ns", "break_ns", "sleep_ns")
COLUMNS = ("time", "rxon", "atton", "shon") + tuple(sorted({name for device in DEVICES for name in device}))
SETTLE_NS = 5.0
EDGE_TOLERANCE_NS = 0.5


def check_times(info, time, path):
    steps = [info[name] for name in ("attenuated_ns", "break_ns", "sleep_ns")]
    if not steps[0] < steps[1] < steps[2]:
        raise PostError(f"{path} gives attenuated_ns, break_ns and sleep_ns out of order")
    if steps[0] <= time[0] * 1e9 or steps[2] + SETTLE_NS >= time[-1] * 1e9:
        raise PostError(f"{path} places a step outside the run ({time[0] * 1e9:.3g} to {time[-1] * 1e9:.3g} ns)")


def check_input(time, wave, level, name, rises, falls):
    # every driver input must switch exactly at the steps that the info file gives
    found = {"rise": crossings(time, wave, level, 1) * 1e9, "fall": crossings(time, wave, level, -1) * 1e9}
    if not len(found["rise"]) and not len(found["fall"]):
        raise PostError(f"the driver input {name} never switched")
    for kind, wanted in (("rise", rises), ("fall", falls)):
        edges = found[kind]
        if len(edges) != len(wanted) or np.any(np.abs(edges - np.array(wanted)) > EDGE_TOLERANCE_NS):
            listed = ", ".join(f"{edge:.3f}" for edge in edges) or "none"
            expected = ", ".join(f"{edge:g}" for edge in wanted) or "none"
            raise PostError(f"the driver input {name} has its {kind} at {listed} ns, expected {expected} ns")


def figures(folder):
    vdd, table = read_run(folder, "cold_antenna", COLUMNS)
    info_path = folder / "cold_antenna.info"
    info = read_info(info_path, INFO)
    time = table["time"]
    check_times(info, time, info_path)

    # driver inputs
    level = vdd / 2
    attenuated, receive_off, sleep = (info[name] for name in ("attenuated_ns", "break_ns", "sleep_ns"))
    check_input(time, table["rxon"], level, "rxon", [], [receive_off])
    for name in ("atton", "shon"):
        check_input(time, table[name], level, name, [attenuated], [sleep])

    # peak of each phase
    stress = stress_wave(lambda name: table[name])
    nanoseconds = time * 1e9
    phases = {
        "vg_receive_v": nanoseconds < attenuated,
        "vg_overlap_v": (nanoseconds >= attenuated) & (nanoseconds < sleep),
        "vg_sleep_v": nanoseconds >= sleep + SETTLE_NS,
    }
    result = {"vg_peak_v": float(np.max(stress))}
    for name, inside in phases.items():
        if not np.any(inside):
            raise PostError(f"cold_antenna.dat has no time point for {name}")
        result[name] = float(np.max(stress[inside]))
    return result


if __name__ == "__main__":
    run_figures(figures)
