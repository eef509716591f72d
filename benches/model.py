import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))

import power  # noqa: E402
import sparam  # noqa: E402
import switch  # noqa: E402
from icarus import compile_bench, run_bench  # noqa: E402
from rfdata import PostError, read_info, report  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ("model/notrsw_sweep.sv", "model/notrsw_model.sv", "rtl/trsw_seq.sv")

FIT_HZ = (2.4e9, 5.9e9)
SPOT_HZ = 5.8e9
POWERS_DBM = tuple(range(14, 23))
ELEMENTS = ("at", "ar", "tr", "a", "t", "r")
SERIES = {"at": (0, 1), "ar": (0, 2), "tr": (1, 2)}
SHUNT = {"a": 0, "t": 1, "r": 2}
# trapezoidal integration stalled at +21 dBm at tt and gear alone at +22 dBm at ff;
# gear with a 1 tohm shunt at every node gives the power bench's +17 dBm compression within 1%
POWER_OPTIONS = ("method=gear", "rshunt=1e12")
# the switching run once stopped at 60 ns at tt with its time step too small; the same
# shunt carries it at every corner (gear did not)
SWITCH_OPTIONS = ("rshunt=1e12",)
# two power runs at a time, each on one thread. A run gets at most 1.8 times the time
# points of a plain one (about 6700), and the table ends below the first run that does
# not finish within them, because from +19 dBm ngspice can crawl for tens of minutes
POWER_WORKERS = 2
POWER_STEPS = 12000
MODE_FILES = (("tx", "sp_tx.dat"), ("rx", "sp_rx.dat"))
GRID_TOLERANCE_HZ = 1e3
MODEL_FIGURES = ("il_tx_db", "il_rx_db", "iso_db", "settle_tx_ns", "settle_rx_ns",
                 "small_loss_db", "p1db_dbm", "p1db_above_table")


def subcircuits(path):
    names = set()
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def prepare(deck, header, netlist, params=None, extra=(), options=(), step_budget=None):
    """A bench deck as signoff would run it: the corner's header and the listed
    cells first, the deck's own copies of those cells dropped, its relative
    includes made absolute and some parameters set."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines:
        raise PostError(f"{deck} is empty")
    listed = subcircuits(netlist)
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (deck.parent / words[1].strip("'\"")).resolve()
            if not target.is_file():
                raise PostError(f"{deck} includes {words[1]}, which is missing")
            if subcircuits(target) & listed:
                continue
            line = f".include {target}"
        body.append(line)

    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}=[^\s{{}}]+")
        count = 0
        for index, line in enumerate(body):
            if line.lower().startswith((".param", ".csparam")):
                body[index], found = pattern.subn(f"{name}={value}", line)
                count += found
        if count == 0:
            raise PostError(f"{deck} sets no parameter {name}")

    if step_budget is not None:
        starts = [index for index, line in enumerate(body) if line.split()[:1] == ["tran"]]
        if len(starts) != 1:
            raise PostError(f"{deck} has {len(starts)} tran lines, expected one")
        # the run's own last time point, because linearize fills the grid up to the stop time
        body[starts[0] + 1:starts[0] + 1] = ["let tran_end = time[length(time) - 1]",
                                             "echo \"$&tran_end\" > tran_end.txt"]
        body.insert(starts[0], f"stop after {step_budget}")

    head = [lines[0], f".include {header}", f".include {netlist}", *(f".include {path}" for path in extra)]
    head += [f".option {option}" for option in options]
    return "\n".join(head + body) + "\n"


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PostError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    if re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise PostError(f"ngspice reported an error on {folder / name}.sp, see {name}.log")


def finished(folder):
    # whether a power run reached its last cycle inside its step budget
    info = read_info(folder / "power.info", power.INFO)
    path = folder / "tran_end.txt"
    if not path.is_file():
        raise PostError(f"{path} is missing")
    try:
        end = float(path.read_text())
    except ValueError:
        raise PostError(f"{path} holds no time: {path.read_text().strip()!r}") from None
    return end >= info["cycles"] / info["freq_hz"] * (1 - 1e-6)


def admittance(dd):
    # differential three-port, 100 ohm reference
    identity = np.eye(3)
    return np.linalg.solve(identity + dd, identity - dd) / sparam.DIFFERENTIAL_OHM


def elements(y):
    found = {name: -y[i, j] for name, (i, j) in SERIES.items()}
    found.update({name: y[node].sum() for name, node in SHUNT.items()})
    return found


def fit(frequency, mixed):
    """r0, r2, l and s of every element, so that r0 + r2 f^2 + j(w l - s/w) is
    the element's impedance at both band edges."""
    points = []
    for target in FIT_HZ:
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] - target) > GRID_TOLERANCE_HZ:
            raise PostError(f"the s-parameters have no point at {target / 1e9:g} GHz")
        points.append((frequency[index], elements(admittance(mixed[index, :3, :3]))))

    (f1, low), (f2, high) = points
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    result = {}
    for name in ELEMENTS:
        z1, z2 = 1 / low[name], 1 / high[name]
        r2 = (z2.real - z1.real) / (f2**2 - f1**2)
        r0 = z1.real - r2 * f1**2
        inductance, elastance = np.linalg.solve([[w1, -1 / w1], [w2, -1 / w2]], [z1.imag, z2.imag])
        result[name] = (r0, r2, float(inductance), float(elastance))
    return result


def transistor_loss(frequency, mixed, port):
    index = int(np.argmin(np.abs(frequency - SPOT_HZ)))
    if abs(frequency[index] - SPOT_HZ) > GRID_TOLERANCE_HZ:
        raise PostError(f"the s-parameters have no point at {SPOT_HZ / 1e9:g} GHz")
    return -sparam.db(abs(mixed[index, port, sparam.ANT]))


def write_table(path, corner, fits, table, close_ns, open_ns):
    lines = [f"# generated by benches/model.py from the block simulations at {corner}, do not edit",
             f"fit_low_hz {FIT_HZ[0]:.9g}", f"fit_high_hz {FIT_HZ[1]:.9g}"]
    for mode, _ in MODE_FILES:
        for name in ELEMENTS:
            r0, r2, inductance, elastance = fits[mode][name]
            lines += [f"{mode}.{name}.r0 {r0:.12g}", f"{mode}.{name}.r2 {r2:.12g}",
                      f"{mode}.{name}.l {inductance:.12g}", f"{mode}.{name}.s {elastance:.12g}"]
    lines.append(f"power.points {len(table)}")
    for index, (dbm, compression) in enumerate(table):
        lines += [f"power.dbm.{index} {dbm:.6g}", f"power.compression_db.{index} {compression:.9g}"]
    lines += [f"switch.close_ns {close_ns:.6g}", f"switch.open_ns {open_ns:.6g}"]
    path.write_text("\n".join(lines) + "\n")


def read_model_output(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in MODEL_FIGURES:
            continue
        if match.group(1) in values:
            raise PostError(f"the model prints {match.group(1)} twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PostError(f"the model prints a garbled {match.group(1)}: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise PostError(f"the model prints {match.group(1)} = {match.group(2)}")
        values[match.group(1)] = value
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise PostError(f"the model does not print {', '.join(missing)}")
    return values


def run_model(folder, table, sweep_hz):
    try:
        binary = compile_bench(folder, "model", [ROOT / source for source in MODEL_SOURCES], ROOT)
        text = run_bench(folder, "model", binary, [f"+model_table={table}", f"+spot_hz={SPOT_HZ:.9g}",
                                                    f"+sweep_hz={sweep_hz:.9g}"])
    except PostError as error:
        raise PostError(f"the model run failed: {error}") from None
    return read_model_output(text)


def interpolate_crossing(points, limit):
    # input power at which a rising figure first reaches the limit, inside the table only
    for (p1, v1), (p2, v2) in zip(points, points[1:]):
        if v1 < limit <= v2:
            return p1 + (p2 - p1) * (limit - v1) / (v2 - v1)
    return None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    except KeyError as error:
        sys.exit(f"error: {error.args[0]} is not set")
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS

    try:
        # small signal of the core, both modes
        simulate(folder / "sparam", "sparam", prepare(ROOT / "benches/sparam.sp", header, netlist))
        fits, loss = {}, {}
        for mode, name in MODE_FILES:
            frequency, s = sparam.read_sparameters(folder / "sparam" / name)
            mixed = sparam.mixed_mode(frequency, s)
            fits[mode] = fit(frequency, mixed)
            loss[mode] = transistor_loss(frequency, mixed, sparam.TX if mode == "tx" else sparam.RX)

        # transistor power table of the transmit path
        def power_run(dbm):
            simulate(folder / f"power_{dbm}dbm", "power",
                     prepare(ROOT / "benches/power.sp", header, netlist, {"plarge": dbm},
                             options=POWER_OPTIONS, step_budget=POWER_STEPS))
            return finished(folder / f"power_{dbm}dbm")

        done = []
        with ThreadPoolExecutor(max_workers=POWER_WORKERS) as pool:
            for start in range(0, len(POWERS_DBM), POWER_WORKERS):
                batch = POWERS_DBM[start:start + POWER_WORKERS]
                done += zip(batch, pool.map(power_run, batch))
                if not all(ok for _, ok in done):
                    break
        unfinished = [dbm for dbm, ok in done if not ok]
        reached = [dbm for dbm in POWERS_DBM if dbm < min(unfinished, default=math.inf)]
        if not reached:
            raise PostError(f"the power run at {POWERS_DBM[0]} dBm did not finish within {POWER_STEPS} time points")

        table, stress, sweep_hz = [], [], None
        for dbm in reached:
            run_folder = folder / f"power_{dbm}dbm"
            info = read_info(run_folder / "power.info", power.INFO)
            if info["large_dbm"] != dbm:
                raise PostError(f"{run_folder} ran at {info['large_dbm']:g} dBm, not {dbm} dBm")
            result = power.figures(run_folder)
            if not table:
                sweep_hz = info["freq_hz"]
                table.append((info["small_dbm"], 0.0))
            table.append((dbm, result["compression_db"]))
            stress.append((dbm, result["vg_peak_v"]))

        # gate command to rf path
        simulate(folder / "switch", "switch",
                 prepare(ROOT / "benches/switch.sp", header, netlist, extra=[kit_cells], options=SWITCH_OPTIONS))
        delays = switch.figures(folder / "switch")

        # the model
        table_path = folder / "notrsw_model.table"
        write_table(table_path, corner, fits, table, delays["close_ns"], delays["open_ns"])
        model = run_model(folder, table_path, sweep_hz)
    except PostError as error:
        sys.exit(f"error: {error}")

    errors = (model["il_tx_db"] - loss["tx"], model["il_rx_db"] - loss["rx"])
    figures = {
        "il_error_db": max(abs(value) for value in errors),
        "il_tx_error_db": errors[0],
        "il_rx_error_db": errors[1],
        "model_il_tx_db": model["il_tx_db"],
        "model_il_rx_db": model["il_rx_db"],
        "transistor_il_tx_db": loss["tx"],
        "transistor_il_rx_db": loss["rx"],
        "model_iso_db": model["iso_db"],
        "p1db_dbm": model["p1db_dbm"],
        "p1db_above_table": model["p1db_above_table"],
        "table_top_dbm": table[-1][0],
        "power_runs_unfinished": len(unfinished),
        "compression_top_db": table[-1][1],
        "close_ns": delays["close_ns"],
        "open_ns": delays["open_ns"],
        "model_settle_ns": max(model["settle_tx_ns"], model["settle_rx_ns"]),
    }
    for dbm, value in table[1:]:
        figures[f"compression_{dbm}dbm_db"] = value
    for dbm, value in stress:
        figures[f"vg_peak_{dbm}dbm_v"] = value

    # input power at which gate stress reaches its limit, inside the table only
    limit_dbm = interpolate_crossing(stress, 1.98)
    figures["stress_limit_in_table"] = 0 if limit_dbm is None else 1
    if limit_dbm is not None:
        figures["stress_limit_dbm"] = limit_dbm
    try:
        report(figures)
    except PostError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
