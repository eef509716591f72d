import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class PostError(Exception):
    pass


def run_folder(folder=None):
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("no run folder: give it as an argument or set SIGNOFF_DIR")
    path = Path(folder)
    if not path.is_dir():
        raise PostError(f"run folder {path} does not exist")
    return path


def vector_name(name):
    # wrdata names a node voltage v(node) when the deck asks for it that way
    match = re.fullmatch(r"v\((\w+)\)", name, re.IGNORECASE)
    if match:
        return match.group(1).lower()
    return name.lower()


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path} is empty")

    # vector names
    names = [vector_name(name) for name in lines[0].split()]
    if is_number(names[0]):
        raise PostError(f"{path} has no header line of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise PostError(f"{path} has a header but no data")

    # numeric rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PostError(f"{path} line {number} has {len(fields)} columns, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not is_number(field))
            raise PostError(f"{path} line {number} has a garbled number {bad!r}") from None
        if not all(math.isfinite(value) for value in row):
            column = names[next(index for index, value in enumerate(row) if not math.isfinite(value))]
            raise PostError(f"{path} line {number} has a value that is not finite in column {column}")
        rows.append(row)
    return names, np.array(rows)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(names, values, name, path):
    count = names.count(name)
    if count != 1:
        raise PostError(f"{path} has {count} columns named {name}, expected 1")
    return values[:, names.index(name)]


def read_info(path, required):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    info = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise PostError(f"{path} line {number} is not of the form name = value")
        try:
            value = float(text)
        except ValueError:
            raise PostError(f"{path} line {number} has a garbled value {text.strip()!r} for {name}") from None
        if not math.isfinite(value):
            raise PostError(f"{path} line {number} has a value for {name} that is not finite")
        # a run folder written twice would otherwise read whichever line came last
        if name in info:
            raise PostError(f"{path} line {number} gives {name} again")
        info[name] = value
    missing = [name for name in required if name not in info]
    if missing:
        raise PostError(f"{path} lacks {', '.join(missing)}")
    return info


def read_values(path):
    # the rows of a sign-off values.csv: row, where, the value as printed and as a number
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    rows = []
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PostError(f"{path} has no row, where and value columns")
        for number, line in enumerate(reader, start=2):
            row, where, text = line["row"], line["where"], line["value"]
            if not row or where is None or text is None:
                raise PostError(f"{path} line {number} is cut short")
            try:
                value = float(text)
            except ValueError:
                raise PostError(f"{path} line {number} has a garbled value {text!r} for {row}") from None
            if not math.isfinite(value):
                raise PostError(f"{path} line {number} has a value for {row} that is not finite")
            rows.append((row, where, text.strip(), value))
    return rows


def read_run(folder, stem, names):
    # the supply from STEM.info and the named columns of STEM.dat, whose time must increase
    folder = Path(folder)
    vdd = read_info(folder / f"{stem}.info", ("vdd",))["vdd"]
    if vdd <= 0:
        raise PostError(f"{folder / (stem + '.info')} gives vdd = {vdd:g}, expected a positive value")
    path = folder / f"{stem}.dat"
    header, rows = read_table(path)
    table = {name: column(header, rows, name, path) for name in names}
    if len(table["time"]) < 2:
        raise PostError(f"{path} holds a single time point")
    if np.any(np.diff(table["time"]) <= 0):
        raise PostError(f"{path} time does not increase")
    return vdd, table


def report(figures):
    # every figure is checked before any is printed, so a bad one leaves no partial table
    if not figures:
        raise PostError("no figures to report")
    numbers = {}
    for name, value in figures.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            number = None
        if number is None or isinstance(value, (str, bytes)):
            raise PostError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise PostError(f"figure {name} is not finite")
        numbers[name] = number
    for name, number in numbers.items():
        print(f"{name} = {number:.6g}")


def run_figures(figures):
    # entry point of a post script whose figures come from its run folder alone
    def main(folder=None):
        result = figures(run_folder(folder))
        report(result)
        return result
    run(main)


def run(main):
    arguments = sys.argv[1:]
    if len(arguments) > 1:
        sys.exit(f"usage: {Path(sys.argv[0]).name} [run folder]")
    try:
        main(arguments[0] if arguments else None)
    except PostError as error:
        sys.exit(f"error: {error}")
