import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))

import carrier  # noqa: E402
import sparam  # noqa: E402
import switch  # noqa: E402
from icarus import compile_bench, run_bench  # noqa: E402
from rfdata import PostError, read_info, report  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ("model/notrsw_sweep.sv", "model/notrsw_model.sv", "rtl/trsw_seq.sv")

SPOT_HZ = 5.8e9
SWEEP_HZ = 2.45e9
SMALL_DBM = -10
POWERS_DBM = (14, 16, *range(18, 27))
RECEIVE_DBM = 10
ATTENUATED_DBM = (5, 10, 15)
ELEMENTS = ("series_ant_tx", "series_ant_rx", "series_tx_rx", "shunt_ant", "shunt_tx", "shunt_rx")
SERIES = {"series_ant_tx": (0, 1), "series_ant_rx": (0, 2), "series_tx_rx": (1, 2)}
SHUNT = {"shunt_ant": 0, "shunt_tx": 1, "shunt_rx": 2}
MODE_FILES = (("tx", "sp_tx.dat"), ("rx", "sp_rx.dat"), ("att", "sp_att.dat"))
GRID_TOLERANCE_HZ = 1e3

# reltol 1e-4 because 1e-3 left the +19 dBm loss 0.07 dB apart between runs that differed only in
# their step history. abstol 1 uA because the kit well diodes' picoohm series resistance on the
# floating p-well turns rounding noise into current noise that fails a 1 pA test at the crests.
CARRIER_OPTIONS = ("method=gear", "rshunt=1e12", "reltol=1e-4", "abstol=1e-6")
SWITCH_OPTIONS = ("rshunt=1e12", "reltol=1e-4", "abstol=1e-6")

# Time-point budget of a carrier run. The +26 dBm run at ss_85C_1v62 needs about 21000, since it
# stopped at 11.75 of its 12.24 ns with 20000 in run S11.
CARRIER_STEPS = 25000
# Three runs at a time, the slowest (highest power) first, so that a corner's last runs are short.
WORKERS = 3

STOPPED = re.compile(r"^doAnalyses: TRAN:\s+Timestep too small", re.MULTILINE)
STOPPED_FOLLOW_ON = re.compile(r"^Error: incomplete or empty netlist\n\s+or no \".plot\", \".print\", or \".fourier\" lines in batch mode;\n",
                               re.MULTILINE)

REFERENCE_RUNS = (("spot_tx", SPOT_HZ, SMALL_DBM, 1, 0), ("spot_rx", SPOT_HZ, SMALL_DBM, 0, 0),
                  ("small_tx", SWEEP_HZ, SMALL_DBM, 1, 0), ("small_rx", SWEEP_HZ, SMALL_DBM, 0, 0),
                  ("receive", SWEEP_HZ, RECEIVE_DBM, 0, 0), ("small_att", SWEEP_HZ, SMALL_DBM, 0, 1))
CARRIER_RUNS = (REFERENCE_RUNS + tuple((f"power_{dbm}dbm", SWEEP_HZ, dbm, 1, 0) for dbm in POWERS_DBM)
                + tuple((f"att_{dbm}dbm", SWEEP_HZ, dbm, 0, 1) for dbm in ATTENUATED_DBM))

MODEL_FIGURES = ("il_tx_db", "il_rx_db", "iso_db", "iso_sweep_db", "iso_top_db", "settle_tx_ns", "settle_rx_ns",
                 "settle_att_ns", "small_loss_db", "p1db_dbm", "p1db_above_table", "il_att_db", "att_top_dbm",
                 "att_compression_top_db")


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


def simulate(folder, name, text, may_stop=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    check_log(run.stdout + run.stderr, run.returncode, may_stop, folder / f"{name}.log")


def check_log(log, code, may_stop, path):
    """An ngspice run's exit code and log. A transient that ngspice stopped with its time step
    too small is left for finished() to judge where may_stop is given, and fails elsewhere."""
    stopped = may_stop and STOPPED.search(log)
    if stopped:
        # the exit code and the follow-on complaints of the aborted analysis carry no other fault
        log = STOPPED_FOLLOW_ON.sub("", log)
    elif code != 0:
        raise PostError(f"ngspice exited with {code}, see {path}")
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise PostError(f"ngspice reported an error, see {path}")


def finished(folder):
    # last cycle reached within the budget
    info = read_info(folder / "carrier.info", carrier.INFO)
    path = folder / "tran_end.txt"
    if not path.is_file():
        raise PostError(f"{path} is missing")
    try:
        end = float(path.read_text())
    except ValueError:
        raise PostError(f"{path} holds no time: {path.read_text().strip()!r}") from None
    return end >= info["cycles"] / info["freq_hz"] * (1 - 1e-6)


def check_run(folder, frequency, dbm, txmode, attmode):
    # the run's own record of what it ran
    info = read_info(folder / "carrier.info", carrier.INFO)
    wanted = (float(f"{frequency:.9g}"), dbm, txmode, attmode)
    found = (info["freq_hz"], info["pin_dbm"], info["txmode"], info["attmode"])
    if found != wanted:
        raise PostError(f"{folder} ran at {found[0]:g} Hz, {found[1]:g} dBm, txmode {found[2]:g}, attmode {found[3]:g}, "
                        f"expected {wanted[0]:g} Hz, {wanted[1]:g} dBm, txmode {wanted[2]:g}, attmode {wanted[3]:g}")


def run_order(runs):
    # highest power first, transmit ahead of the receive modes at equal power
    return sorted(runs, key=lambda run: (run[2], run[3]), reverse=True)


def admittance(scattering):
    # differential three-port, 100 ohm
    identity = np.eye(3)
    return np.linalg.solve(identity + scattering, identity - scattering) / sparam.DIFFERENTIAL_OHM


def elements(y):
    found = {name: -y[i, j] for name, (i, j) in SERIES.items()}
    found.update({name: y[node].sum() for name, node in SHUNT.items()})
    return found


def fit_points(frequency):
    # band grid less the compared spot
    inside = sparam.in_band(frequency) & (np.abs(frequency - SPOT_HZ) > GRID_TOLERANCE_HZ)
    for edge in sparam.BAND_HZ:
        if np.min(np.abs(frequency[inside] - edge), initial=math.inf) > GRID_TOLERANCE_HZ:
            raise PostError(f"the s-parameters have no point at {edge / 1e9:g} GHz")
    return np.flatnonzero(inside)


def fit(frequency, mixed):
    """r0, r2, l and s of every element, so that r0 + r2 f^2 + j(w l - s/w) fits the
    element's impedance in the least-squares sense over the fit points."""
    indices = fit_points(frequency)
    if len(indices) < 2:
        raise PostError("fewer than two fit points in the band")
    points = frequency[indices]
    omega = 2 * math.pi * points
    impedance = {name: [] for name in ELEMENTS}
    for index in indices:
        for name, value in elements(admittance(mixed[index, :3, :3])).items():
            impedance[name].append(1 / value)
    real_basis = np.column_stack([np.ones_like(points), points**2])
    imaginary_basis = np.column_stack([omega, -1 / omega])
    result = {}
    for name in ELEMENTS:
        z = np.array(impedance[name])
        # relative error, so that the high-impedance off branches and shunts count as much as
        # the on branch
        weight = 1 / np.abs(z)
        r0, r2 = solve(real_basis * weight[:, None], z.real * weight)
        inductance, elastance = solve(imaginary_basis * weight[:, None], z.imag * weight)
        result[name] = (r0, r2, inductance, elastance)
    return result, (float(points[0]), float(points[-1]))


def solve(basis, values):
    # columns scaled to unit length, since f^2 and 1/w differ by some 30 decades
    scale = np.linalg.norm(basis, axis=0)
    coefficients, *_ = np.linalg.lstsq(basis / scale, values, rcond=None)
    return tuple(float(value) for value in coefficients / scale)


def table_rows(small, points):
    """The power table from the small-signal run and the carrier runs in rising power. A run
    that did not finish is left out, and the table goes on above it."""
    rows = [(SMALL_DBM, 0.0, 0.0)]
    for dbm, done, result in points:
        if done:
            rows.append((dbm, result["loss_db"] - small["loss_db"], small["leak_db"] - result["leak_db"]))
    return rows


def attenuated_rows(small, points):
    # the attenuated path's own table, built as the transmit table is
    rows = [(SMALL_DBM, 0.0)]
    for dbm, done, result in points:
        if done:
            rows.append((dbm, result["loss_db"] - small["loss_db"]))
    return rows


def write_table(path, corner, fits, band, table, attenuated_table, receive_max_dbm, close_ns, open_ns):
    lines = [f"# generated by benches/model.py from the block simulations at {corner}, do not edit",
             f"fit_low_hz {band[0]:.9g}", f"fit_high_hz {band[1]:.9g}"]
    for mode, _ in MODE_FILES:
        for name in ELEMENTS:
            r0, r2, inductance, elastance = fits[mode][name]
            lines += [f"{mode}.{name}.r0 {r0:.12g}", f"{mode}.{name}.r2 {r2:.12g}",
                      f"{mode}.{name}.l {inductance:.12g}", f"{mode}.{name}.s {elastance:.12g}"]
    lines.append(f"power.points {len(table)}")
    for index, (dbm, compression, leak_change) in enumerate(table):
        lines += [f"power.dbm.{index} {dbm:.6g}", f"power.compression_db.{index} {compression:.9g}",
                  f"power.leak_change_db.{index} {leak_change:.9g}"]
    lines.append(f"att_power.points {len(attenuated_table)}")
    for index, (dbm, compression) in enumerate(attenuated_table):
        lines += [f"att_power.dbm.{index} {dbm:.6g}", f"att_power.compression_db.{index} {compression:.9g}"]
    lines += [f"receive.max_dbm {receive_max_dbm:.6g}",
              f"switch.close_ns {close_ns:.6g}", f"switch.open_ns {open_ns:.6g}"]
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
    # first crossing inside the table
    for (p1, v1), (p2, v2) in zip(points, points[1:]):
        if v1 < limit <= v2:
            return p1 + (p2 - p1) * (limit - v1) / (v2 - v1)
    return None


def agreement(model, spot_tx, spot_rx):
    # 5.8 GHz loss against the transients
    errors = {"tx": model["il_tx_db"] - spot_tx["loss_db"], "rx": model["il_rx_db"] - spot_rx["loss_db"]}
    return {
        "il_error_db": max(abs(value) for value in errors.values()),
        "il_tx_error_db": errors["tx"],
        "il_rx_error_db": errors["rx"],
        "model_il_tx_db": model["il_tx_db"],
        "model_il_rx_db": model["il_rx_db"],
        "transistor_il_tx_db": spot_tx["loss_db"],
        "transistor_il_rx_db": spot_rx["loss_db"],
    }


def power_figures(model, table, points, small, receive, small_receive):
    figures = {
        "table_top_dbm": table[-1][0],
        "power_runs_unfinished": sum(1 for _, done, _ in points if not done),
        "compression_top_db": table[-1][1],
        "p1db_in_table": 1 - model["p1db_above_table"],
        "receive_compression_db": receive["loss_db"] - small_receive["loss_db"],
        "small_loss_db": small["loss_db"],
        "small_isolation_db": small["leak_db"],
        "model_iso_db": model["iso_db"],
        "model_iso_sweep_db": model["iso_sweep_db"],
        "model_iso_top_db": model["iso_top_db"],
    }
    # p1db only from a crossing
    if model["p1db_above_table"]:
        figures["p1db_lower_bound_dbm"] = model["p1db_dbm"]
    else:
        figures["p1db_dbm"] = model["p1db_dbm"]
    stress = []
    for dbm, done, result in points:
        figures[f"power_{dbm}dbm_finished"] = int(done)
        if done:
            figures[f"compression_{dbm}dbm_db"] = result["loss_db"] - small["loss_db"]
            figures[f"isolation_{dbm}dbm_db"] = result["leak_db"]
            figures[f"vg_peak_{dbm}dbm_v"] = result["vg_peak_v"]
            stress.append((dbm, result["vg_peak_v"]))

    # gate stress limit crossing
    limit_dbm = interpolate_crossing(stress, 1.98)
    figures["stress_limit_in_table"] = 0 if limit_dbm is None else 1
    if limit_dbm is not None:
        figures["stress_limit_dbm"] = limit_dbm
    return figures


def attenuated_figures(model, table, points, small):
    """The attenuated path at 2.45 GHz: small-signal loss from the model and from the
    transistors, compression of every finished run and the top of the model's table."""
    figures = {
        "model_il_att_db": model["il_att_db"],
        "transistor_il_att_db": small["loss_db"],
        "il_att_error_db": model["il_att_db"] - small["loss_db"],
        "att_table_top_dbm": table[-1][0],
        "att_runs_unfinished": sum(1 for _, done, _ in points if not done),
        "model_att_top_dbm": model["att_top_dbm"],
        "model_att_compression_top_db": model["att_compression_top_db"],
    }
    for dbm, done, result in points:
        figures[f"att_power_{dbm}dbm_finished"] = int(done)
        if done:
            figures[f"att_compression_{dbm}dbm_db"] = result["loss_db"] - small["loss_db"]
    return figures


def switch_figures(delays, model):
    return {
        "tx_close_ns": delays["tx_close_ns"],
        "rx_close_ns": delays["rx_close_ns"],
        "tx_open_ns": delays["tx_open_ns"],
        "rx_open_ns": delays["rx_open_ns"],
        "close_ns": delays["close_ns"],
        "open_ns": delays["open_ns"],
        "model_settle_ns": max(model["settle_tx_ns"], model["settle_rx_ns"], model["settle_att_ns"]),
    }


def carrier_result(folder, frequency, dbm, txmode, attmode):
    # whether the run reached its last cycle, and its figures if it did
    check_run(folder, frequency, dbm, txmode, attmode)
    done = finished(folder)
    return done, carrier.figures(folder) if done else None


def fit_modes(folder):
    fits = {}
    bands = set()
    for mode, name in MODE_FILES:
        frequency, s = sparam.read_sparameters(folder / name)
        fits[mode], band = fit(frequency, sparam.mixed_mode(frequency, s))
        bands.add(band)
    if len(bands) != 1:
        raise PostError(f"the modes' s-parameters span different bands: {sorted(bands)}")
    return fits, band


def bench_figures(folder, corner):
    """Every figure of the bench from the runs recorded in FOLDER (sparam, switch and one
    folder for each carrier run). The model's table and its run are written there too."""
    fits, band = fit_modes(folder / "sparam")

    # carrier runs
    results = {name: carrier_result(folder / name, *run) for name, *run in CARRIER_RUNS}
    for name, _, dbm, *_ in REFERENCE_RUNS:
        if not results[name][0]:
            raise PostError(f"the {name} run at {dbm} dBm did not finish within {CARRIER_STEPS} time points")
    references = {name: results[name][1] for name, *_ in REFERENCE_RUNS}
    points = [(dbm, *results[f"power_{dbm}dbm"]) for dbm in POWERS_DBM]
    table = table_rows(references["small_tx"], points)
    if len(table) < 2:
        raise PostError("no power run of the table finished")
    attenuated_points = [(dbm, *results[f"att_{dbm}dbm"]) for dbm in ATTENUATED_DBM]
    attenuated_table = attenuated_rows(references["small_att"], attenuated_points)
    if len(attenuated_table) < 2:
        raise PostError("no power run of the attenuated table finished")

    delays = switch.figures(folder / "switch")

    # the model
    table_path = folder / "notrsw_model.table"
    write_table(table_path, corner, fits, band, table, attenuated_table, RECEIVE_DBM, delays["close_ns"],
                delays["open_ns"])
    model = run_model(folder, table_path, SWEEP_HZ)

    figures = agreement(model, references["spot_tx"], references["spot_rx"])
    figures.update(power_figures(model, table, points, references["small_tx"], references["receive"],
                                 references["small_rx"]))
    figures.update(attenuated_figures(model, attenuated_table, attenuated_points, references["small_att"]))
    figures.update(switch_figures(delays, model))
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    except KeyError as error:
        sys.exit(f"error: {error.args[0]} is not set")
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS

    def carrier_run(name, frequency, dbm, txmode, attmode):
        simulate(folder / name, "carrier",
                 prepare(ROOT / "benches/carrier.sp", header, netlist,
                         {"freq": f"{frequency:.9g}", "pin": dbm, "txmode": txmode, "attmode": attmode},
                         options=CARRIER_OPTIONS, step_budget=CARRIER_STEPS), may_stop=True)

    try:
        # small signal, every mode, fitted at once so that a bad grid fails before the carrier runs
        simulate(folder / "sparam", "sparam", prepare(ROOT / "benches/sparam.sp", header, netlist))
        fit_modes(folder / "sparam")

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(lambda run: carrier_run(*run), run_order(CARRIER_RUNS)))

        # switching delays
        simulate(folder / "switch", "switch",
                 prepare(ROOT / "benches/switch.sp", header, netlist, extra=[kit_cells], options=SWITCH_OPTIONS))

        report(bench_figures(folder, corner))
    except PostError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
