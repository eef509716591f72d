import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

PORTS = ("ANTP", "ANTN", "TXP", "TXN", "RXP", "RXN")
CUT_LAYERS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
CONTACT_TYPES = {"licon": "ndc", "mcon": "mcon", "via1": "m2c", "via2": "m3c", "via3": "via3"}


class PathError(Exception):
    pass


def read_tech(path):
    # sheet and contact resistances of the nominal ngspice extraction style, in ohms
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    start = next((number for number, line in enumerate(lines) if re.match(r"\s*style\s+ngspice\b", line)), None)
    if start is None:
        raise PathError(f"{path} has no ngspice extraction style")
    sheets, contacts = {}, {}
    inside = False
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            if sheets and "()" not in words[1].split(","):
                break
            inside = "()" in words[1].split(",")
            continue
        if words[0] == "style":
            break
        if not inside:
            continue
        if words[0] in ("resist", "contact"):
            try:
                value = float(words[2]) / 1000
            except (IndexError, ValueError):
                raise PathError(f"{path}: unreadable line {line.strip()!r}") from None
        if words[0] == "resist":
            match = re.fullmatch(r"\(?([^)/]*)\)?/(\w+)", words[1])
            if not match:
                raise PathError(f"{path}: unreadable resist line {line.strip()!r}")
            types, plane = match.groups()
            key = "ndiff" if "*ndiff" in types.split(",") else plane
            sheets.setdefault(key, value)
        elif words[0] == "contact":
            for name in words[1].split(","):
                contacts.setdefault(name, value)
    for needed in ("locali", "metal1", "metal2", "metal3", "ndiff"):
        if needed not in sheets:
            raise PathError(f"{path}: no sheet resistance for {needed}")
    for needed in CONTACT_TYPES.values():
        if needed not in contacts:
            raise PathError(f"{path}: no contact resistance for {needed}")
    return sheets, contacts


def sheet(sheets, layers):
    conductance = 0.0
    for layer in layers.split("+"):
        if layer not in sheets:
            raise PathError(f"no sheet resistance for layer {layer}")
        conductance += 1 / sheets[layer]
    return 1 / conductance


def count_cuts(layout, cell, name, box):
    if name not in CUT_LAYERS:
        raise PathError(f"unknown cut layer {name}")
    layer = layout.find_layer(*CUT_LAYERS[name])
    if layer is None:
        return 0
    region = db.DBox(*box).to_itype(layout.dbu)
    shapes = cell.begin_shapes_rec_touching(layer, region)
    count = 0
    while not shapes.at_end():
        if region.contains(shapes.shape().bbox().transformed(shapes.trans()).center()):
            count += 1
        shapes.next()
    return count


def numbers(words):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise PathError(f"garbled number in {' '.join(words)!r}") from None


def positive(values, words):
    if any(value <= 0 for value in values):
        raise PathError(f"a size or count in {' '.join(words)!r} is not positive")
    return values


def element_resistance(words, sheets, contacts, layout, cell):
    kind = words[0]
    if kind in ("line", "centre") and len(words) == 5:
        length, width, parallel = positive(numbers(words[2:]), words)
        share = 1 if kind == "line" else 1 / 12
        return sheet(sheets, words[1]) * length / width * share / parallel
    if kind == "strip" and len(words) == 8:
        # first metal covers part of each contacted strip, local interconnect alone carries the rest;
        # current enters uniformly along the strip, so each part counts with its current's square
        strip, cover, metal_width, local_width, parallel = positive(numbers(words[3:]), words)
        if cover > strip:
            raise PathError(f"the metal cover of {' '.join(words)!r} is longer than the strip")
        bare = strip - cover
        fraction = bare / strip
        local = sheet(sheets, words[2]) / local_width * bare * fraction ** 2 / 3
        metal = sheet(sheets, words[1]) / metal_width * cover * (fraction ** 2 + fraction * (1 - fraction) + (1 - fraction) ** 2 / 3)
        return (local + metal) / parallel
    if kind == "cuts" and len(words) == 7:
        box = numbers(words[2:6])
        (parallel,) = positive(numbers(words[6:]), words)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise PathError(f"empty box in {' '.join(words)!r}")
        count = count_cuts(layout, cell, words[1], box)
        if count == 0:
            raise PathError(f"no {words[1]} cut inside {' '.join(words[2:6])}")
        return contacts[CONTACT_TYPES[words[1]]] / count / parallel
    raise PathError(f"unknown or malformed element {' '.join(words)!r}")


def port_resistances(paths, gds, tech):
    sheets, contacts = read_tech(tech)
    if not Path(gds).is_file():
        raise PathError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PathError(f"{gds} is not a readable layout: {error}") from None
    cell = layout.top_cell()
    path = Path(paths)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    totals = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2 or words[0] not in PORTS:
            raise PathError(f"{path} line {number} names no port: {line.strip()!r}")
        try:
            value = element_resistance(words[1:], sheets, contacts, layout, cell)
        except PathError as error:
            raise PathError(f"{path} line {number}: {error}") from None
        totals[words[0]] = totals.get(words[0], 0.0) + value
    missing = [port for port in PORTS if port not in totals]
    if missing:
        raise PathError(f"{path} has no element for {', '.join(missing)}")
    return totals


def write_spice(totals, output, sources):
    lines = [f"* generated by scripts/path_res.py from {' and '.join(sources)}, do not edit",
             "* series resistance of each drawn rf path, from the port to the channel edge",
             "",
             ".subckt trsw_paths " + " ".join(PORTS) + " " + " ".join(port.lower() + "c" for port in PORTS)]
    for port in PORTS:
        lines.append(f"rpath{port.lower()} {port} {port.lower()}c {totals[port]:.4f}")
    lines += [".ends trsw_paths", ""]
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--paths", required=True)
    parser.add_argument("--tech", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        totals = port_resistances(arguments.paths, arguments.gds, arguments.tech)
        write_spice(totals, arguments.out, [Path(arguments.gds).name, Path(arguments.paths).name])
    except PathError as error:
        sys.exit(f"path_res: {error}")
    for port in PORTS:
        print(f"{port} = {totals[port]:.4f} ohm")
    return totals


if __name__ == "__main__":
    main()
