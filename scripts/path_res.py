import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

PORTS = ("ANTP", "ANTN", "TXP", "TXN", "RXP", "RXN")
CUT_LAYERS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
SHEET_LAYERS = ("locali", "metal1", "metal2", "metal3", "metal4")

# kit parameter of each layer's sheet or cut resistance, and the name its temperature coefficients end in
KIT = {
    "locali": ("sw_rl1", "rl1"),
    "metal1": ("sw_sky130_fd_pr__res_generic_m1_rs", "sky130_fd_pr__res_generic_m1"),
    "metal2": ("sw_sky130_fd_pr__res_generic_m2_rs", "sky130_fd_pr__res_generic_m2"),
    "metal3": ("sw_sky130_fd_pr__res_generic_m3_rs", "sky130_fd_pr__res_generic_m3"),
    "metal4": ("sw_sky130_fd_pr__res_generic_m4_rs", "sky130_fd_pr__res_generic_m4"),
    "mcon": ("sw_rcl1", "rcl1"),
    "via1": ("sw_rcvia", "rvia"),
    "via2": ("sw_rcvia2", "rvia2"),
    "via3": ("sw_rcvia3", "rvia3"),
}
SHORT = {"locali": "li", "metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "mcon": "mcon", "via1": "via1", "via2": "via2", "via3": "via3"}

# the diffusion contacts and the diffusion are in the source and drain resistance that the kit's
# default nrd and nrs give every extracted finger, so a path must not count them again
IN_DEVICE = ("licon", "ndiff")

# the kit's interconnect models give tref = 30 (models_resistors.spice), which ngspice does not read
TNOM = 30.0


class PathError(Exception):
    pass


def read_kit(parameters, models):
    # nominal sheet and cut resistances, and the temperature coefficients, of every layer in KIT
    texts = []
    for path in (Path(parameters), Path(models)):
        if not path.is_file():
            raise PathError(f"{path} is missing")
        texts.append(path.read_text(errors="replace"))
    nominal = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\b", texts[0], re.MULTILINE))
    coefficients = dict(re.findall(r"^\s*\.param\s+(tc[12]\w+)\s*=\s*(\S+)\s*$", texts[1], re.MULTILINE))
    kit = {}
    for layer, (parameter, suffix) in KIT.items():
        values = []
        for name, source, path in ((parameter, nominal, parameters), (f"tc1{suffix}", coefficients, models), (f"tc2{suffix}", coefficients, models)):
            if name not in source:
                raise PathError(f"{path} gives no {name}")
            try:
                values.append(float(source[name]))
            except ValueError:
                raise PathError(f"{path}: unreadable value {source[name]!r} of {name}") from None
        if values[0] <= 0:
            raise PathError(f"{parameters}: {parameter} is not positive")
        kit[layer] = tuple(values)
    return kit


def layer_group(text):
    layers = tuple(text.split("+"))
    for layer in layers:
        if layer in IN_DEVICE:
            raise PathError(f"{layer} is counted by the device model's nrd and nrs")
        if layer not in SHEET_LAYERS:
            raise PathError(f"no sheet resistance for layer {layer}")
    return layers


def count_cuts(layout, cell, name, box):
    if name in IN_DEVICE:
        raise PathError(f"{name} is counted by the device model's nrd and nrs")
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


def element_terms(words, layout, cell):
    # squares of each layer group, or the reciprocal of the cut count, for one element
    kind = words[0]
    if kind in ("line", "centre") and len(words) == 5:
        layers = layer_group(words[1])
        length, width, parallel = positive(numbers(words[2:]), words)
        share = 1 if kind == "line" else 1 / 12
        return [(layers, length / width * share / parallel)]
    if kind == "strip" and len(words) == 8:
        # first metal covers part of each contacted strip, local interconnect alone carries the rest;
        # current enters uniformly along the strip, so each part counts with its current's square
        metal, local = layer_group(words[1]), layer_group(words[2])
        strip, cover, metal_width, local_width, parallel = positive(numbers(words[3:]), words)
        if cover > strip:
            raise PathError(f"the metal cover of {' '.join(words)!r} is longer than the strip")
        bare = strip - cover
        fraction = bare / strip
        local_squares = bare * fraction ** 2 / 3 / local_width
        metal_squares = cover * (fraction ** 2 + fraction * (1 - fraction) + (1 - fraction) ** 2 / 3) / metal_width
        return [(local, local_squares / parallel), (metal, metal_squares / parallel)]
    if kind == "cuts" and len(words) == 7:
        box = numbers(words[2:6])
        (parallel,) = positive(numbers(words[6:]), words)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise PathError(f"empty box in {' '.join(words)!r}")
        count = count_cuts(layout, cell, words[1], box)
        if count == 0:
            raise PathError(f"no {words[1]} cut inside {' '.join(words[2:6])}")
        return [((words[1],), 1 / count / parallel)]
    raise PathError(f"unknown or malformed element {' '.join(words)!r}")


def port_terms(paths, gds):
    # each port's layer groups in order from the port, with their summed squares or reciprocal cuts;
    # a group of layers in parallel sums too, because each of its layers carries the same squares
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
    terms = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2 or words[0] not in PORTS:
            raise PathError(f"{path} line {number} names no port: {line.strip()!r}")
        try:
            found = element_terms(words[1:], layout, cell)
        except PathError as error:
            raise PathError(f"{path} line {number}: {error}") from None
        groups = terms.setdefault(words[0], {})
        for layers, value in found:
            groups[layers] = groups.get(layers, 0.0) + value
    missing = [port for port in PORTS if port not in terms]
    if missing:
        raise PathError(f"{path} has no element for {', '.join(missing)}")
    for port, groups in terms.items():
        terms[port] = {layers: value for layers, value in groups.items() if value > 0}
        if not terms[port]:
            raise PathError(f"{path} gives {port} no resistance")
    return terms


def join_terms(outer, inner):
    # the macro's straps in series with the core's paths, port by port
    joined = {}
    for port in PORTS:
        groups = dict(outer[port])
        for layers, value in inner[port].items():
            groups[layers] = groups.get(layers, 0.0) + value
        joined[port] = groups
    return joined


def resistances(terms, kit, temperature=TNOM):
    # each port's total in ohms at the nominal corner
    difference = temperature - TNOM
    totals = {}
    for port, groups in terms.items():
        total = 0.0
        for layers, value in groups.items():
            conductance = 0.0
            for layer in layers:
                sheet, tc1, tc2 = kit[layer]
                conductance += 1 / (value * sheet * (1 + tc1 * difference + tc2 * difference ** 2))
            total += 1 / conductance
        totals[port] = total
    return totals


def write_spice(terms, output, sources):
    lines = [f"* generated by scripts/path_res.py from {' and '.join(sources)}, do not edit",
             "* series resistance of each drawn rf path from the port to the finger contacts, on the kit's",
             "* sheet and cut resistances of the corner and at its temperature",
             "",
             ".subckt trsw_paths " + " ".join(PORTS) + " " + " ".join(port.lower() + "_core" for port in PORTS)]
    used = sorted({layer for groups in terms.values() for layers in groups for layer in layers}, key=list(KIT).index)
    lines.append("* tnom is the kit's tref of its interconnect models, which ngspice ignores")
    for layer in used:
        suffix = KIT[layer][1]
        lines.append(f".model path_{SHORT[layer]} r tc1={{tc1{suffix}}} tc2={{tc2{suffix}}} tnom={TNOM:g}")
    for port in PORTS:
        name = port.lower()
        groups = list(terms[port].items())
        lines.append("")
        for index, (layers, value) in enumerate(groups, start=1):
            start = port if index == 1 else f"{name}_{index - 1}"
            end = f"{name}_core" if index == len(groups) else f"{name}_{index}"
            tag = "".join(SHORT[layer] for layer in layers)
            for layer in layers:
                instance = f"r{name}_{tag}" + (f"_{SHORT[layer]}" if len(layers) > 1 else "")
                lines.append(f"{instance} {start} {end} path_{SHORT[layer]} r={{{value:.6g}*{KIT[layer][0]}}}")
    lines += [".ends trsw_paths", ""]
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--paths", required=True)
    parser.add_argument("--parameters", required=True, help="the kit's parameters_res_nom.spice")
    parser.add_argument("--models", required=True, help="the kit's models_resistors.spice")
    parser.add_argument("--macro", nargs=2, metavar=("GDS", "PATHS"), help="the macro's layout and its straps from pin to core port")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        kit = read_kit(arguments.parameters, arguments.models)
        terms = port_terms(arguments.paths, arguments.gds)
        sources = [Path(arguments.gds).name, Path(arguments.paths).name]
        if arguments.macro:
            terms = join_terms(port_terms(arguments.macro[1], arguments.macro[0]), terms)
            sources += [Path(name).name for name in arguments.macro]
        write_spice(terms, arguments.out, sources)
    except PathError as error:
        sys.exit(f"path_res: {error}")
    totals = resistances(terms, kit)
    for port in PORTS:
        print(f"{port} = {totals[port]:.4f} ohm, nominal at {TNOM:g} C")
    return totals


if __name__ == "__main__":
    main()
