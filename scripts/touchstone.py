import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import rfdata  # noqa: E402
import sparam  # noqa: E402
from rfdata import PostError  # noqa: E402

PORT_NAMES = tuple(name.upper() for name in sparam.PORTS)
Z0 = 50.0

# mode, the sparam bench's file and the gate commands it sets
MODES = (
    ("transmit", "sp_tx.dat", "GTX and GSH at VDD, GRX and GATT at 0"),
    ("receive", "sp_rx.dat", "GRX at VDD, GTX, GATT and GSH at 0"),
    ("attenuated", "sp_att.dat", "GATT and GSH at VDD, GTX and GRX at 0"),
)

# rows of the sign-off's values.csv that the nominal files hold, with the sparam post
# script's figure of each
ROWS = (
    ("il_ant_tx", "sparam.il_tx_db"),
    ("il_ant_rx", "sparam.il_rx_db"),
    ("isolation", "sparam.iso_db"),
    ("return_loss", "sparam.rl_ant_db"),
    ("attenuation_low", "sparam.att_min_db"),
    ("attenuation_high", "sparam.att_max_db"),
    ("attenuated_return_loss_ant", "sparam.rl_att_ant_db"),
    ("attenuated_return_loss_rx", "sparam.rl_att_rx_db"),
    ("isolation_with_pad", "sparam.iso_db"),
)

# the conversion row is the worst of the mismatch samples, which no nominal file holds
SKIPPED = {"conversion": "sparam.scd_db"}

# the post script prints six significant digits, and values.csv keeps them
DIGITS = 6


def file_name(corner, mode):
    return f"notrsw_{corner}_{mode}.s6p"


def comments(corner, mode, source, gates):
    pairs = ", ".join(f"{number + 1} {name}" for number, name in enumerate(PORT_NAMES))
    return "\n".join((
        f" notrsw at {corner}, {mode} mode ({gates})",
        " six single-ended 50 ohm ports, the pairs 1-2, 3-4 and 5-6 being 100 ohm differential",
        f" port order {pairs}",
        " referred to the macro's pins: the extracted core and gate drivers, the drawn path resistance",
        " from each pin to the fingers, the well diodes from their schematic, every RF node at 3/11 VDD,",
        " and a 1 nF DC block in series at each port",
        f" from the S-parameter bench's {source}",
    ))


def read_run(folder):
    # every mode of one run before any file is written, so a bad run leaves no files
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"run folder {folder} does not exist")
    data = {}
    for mode, source, _ in MODES:
        path = folder / source
        frequency, s = sparam.read_sparameters(path)
        sparam.check_grid(frequency, path)
        data[mode] = (frequency, s)
    return data


def write_run(folder, out, corner=None):
    folder = Path(folder)
    corner = corner or folder.name
    data = read_run(folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for mode, source, gates in MODES:
        frequency, s = data[mode]
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0,
                               comments=comments(corner, mode, source, gates))
        network.port_names = list(PORT_NAMES)
        path = out / file_name(corner, mode)
        network.write_touchstone(str(path))
        paths.append(path)
    return paths


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise PostError(f"{path} is not a readable Touchstone file: {error}") from None
    if network.nports != len(PORT_NAMES):
        raise PostError(f"{path} has {network.nports} ports, expected {len(PORT_NAMES)}")
    names = tuple(name.strip() for name in (network.port_names or ()))
    if names != PORT_NAMES:
        raise PostError(f"{path} names its ports {' '.join(names) or 'nowhere'}, expected {' '.join(PORT_NAMES)}")
    if not np.all(network.z0 == Z0):
        raise PostError(f"{path} is not referred to {Z0:g} ohm at every port")
    if not np.all(np.isfinite(network.s)):
        raise PostError(f"{path} holds a value that is not finite")
    frequency = network.f
    sparam.check_grid(frequency, path)
    return frequency, network.s


def read_back(out, corner):
    # the sparam bench's figures from the written files
    mixed = {}
    for mode, _, _ in MODES:
        path = Path(out) / file_name(corner, mode)
        frequency, s = read_touchstone(path)
        mixed[mode] = (frequency, sparam.mixed_mode(frequency, s))
    result = sparam.figures(*mixed["transmit"], *mixed["receive"])
    result.update(sparam.attenuated_figures(*mixed["attenuated"]))
    return {f"sparam.{name}": value for name, value in result.items()}


def read_values(path):
    # the printed text and value of every compared row at each place of values.csv
    values = {}
    for row, where, text, value in rfdata.read_values(path):
        if row not in dict(ROWS):
            continue
        if (row, where) in values:
            raise PostError(f"{path} holds {row} at {where} twice")
        values[row, where] = (text, value)
    return values


def printed(value):
    return float(f"{value:.{DIGITS}g}")


def check(out, values_path, runs):
    values = read_values(values_path)
    lines = []
    misses = []
    for folder in runs:
        corner = Path(folder).name
        write_run(folder, out, corner)
        found = read_back(out, corner)
        for row, figure in ROWS:
            if (row, corner) not in values:
                raise PostError(f"{values_path} has no {row} row at {corner}")
            text, value = values[row, corner]
            back = found[figure]
            lines.append((row, corner, text, f"{back:.{DIGITS}g}"))
            if printed(back) != value:
                misses.append(f"{row} at {corner}: {text} in the table, {back:.{DIGITS}g} read back")

    width = max(len(row) for row, _, _, _ in lines)
    print(f"{'row':<{width}}  {'corner':<12}  {'table':>9}  {'read back':>9}")
    for row, corner, text, back in lines:
        print(f"{row:<{width}}  {corner:<12}  {text:>9}  {back:>9}")
    for row in SKIPPED:
        print(f"{row}: not compared, its row is the worst of the mismatch samples, which no nominal file holds")
    if misses:
        raise PostError("the files do not reproduce the table:\n" + "\n".join(misses))
    print(f"{len(lines)} rows reproduced to {DIGITS} digits from {len(runs)} corners")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone files of the extracted switch from sparam bench runs")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write notrsw_CORNER_MODE.s6p from each run folder, named by its corner")
    write.add_argument("out")
    write.add_argument("runs", nargs="+")
    compare = commands.add_parser("check", help="write the files, read them back and compare with values.csv")
    compare.add_argument("out")
    compare.add_argument("values")
    compare.add_argument("runs", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            for folder in arguments.runs:
                for path in write_run(folder, arguments.out):
                    print(path)
        else:
            check(arguments.out, arguments.values, arguments.runs)
    except PostError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
