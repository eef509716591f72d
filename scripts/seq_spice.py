#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SpiceError(Exception):
    pass


def default_cells():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpiceError(f"{what} {path} is not text") from None


def parse_cells(path):
    """Map each subcircuit name in a SPICE file to its pin list and its count of devices."""
    lines = []
    for line in read_text(path, "cell SPICE").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    devices = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            current = words[1]
            cells[current] = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            devices[current] += 1
    if not cells:
        raise SpiceError(f"cell SPICE {path} has no .subckt lines")
    return cells, devices


def read_cells(path):
    """Map each subcircuit name in a SPICE file to its pin list."""
    return parse_cells(path)[0]


def read_netlist(path, top):
    text = read_text(path, "netlist")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise SpiceError(
            f"netlist {path} is not valid JSON (line {error.lineno}, "
            f"column {error.colno}: {error.msg})") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise SpiceError(f"netlist {path} has no modules")
    module = modules.get(top)
    if not isinstance(module, dict):
        raise SpiceError(f"netlist {path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise SpiceError(f"module {top} in {path} has no {key}")
    return module, modules


def clean(name):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", name)


def bit_names(width, offset, upto):
    if width == 1:
        return [""]
    indices = range(offset, offset + width)
    if upto:
        indices = reversed(indices)
    return [f"[{i}]" for i in indices]


def name_nets(module, top, order=None):
    """Name every bit: ports first, then other public nets, then n<bit>."""
    names = {}
    used = set(SUPPLIES.values())
    ports = []

    for port, entry in module["ports"].items():
        bits = entry["bits"]
        suffixes = bit_names(len(bits), entry.get("offset", 0), entry.get("upto", 0))
        for bit, suffix in zip(bits, suffixes):
            name = clean(port) + suffix
            if name in used:
                raise SpiceError(f"port {port} of {top} clashes with a supply or another port")
            if bit in CONSTANTS or not isinstance(bit, int):
                raise SpiceError(f"port {port} of {top} is tied to constant {bit}")
            if bit in names:
                raise SpiceError(f"port {port} of {top} is joined to port {names[bit]}")
            names[bit] = name
            used.add(name)
            ports.append(name)

    # the subcircuit's pins in the order its instances use, where the netlist has its own
    if order is not None:
        if sorted(order) != sorted(ports):
            raise SpiceError(
                f"ports {' '.join(order)} are not those of {top}: {' '.join(ports)}")
        ports = list(order)

    public = sorted(
        (name, entry) for name, entry in module["netnames"].items()
        if not entry.get("hide_name", 0))
    for net, entry in public:
        bits = entry["bits"]
        suffixes = bit_names(len(bits), entry.get("offset", 0), entry.get("upto", 0))
        for bit, suffix in zip(bits, suffixes):
            name = clean(net) + suffix
            if isinstance(bit, int) and bit not in names and name not in used:
                names[bit] = name
                used.add(name)

    return names, used, ports


def output_pins(modules, kind, entry):
    """Output pins of a cell, from its instance and from the netlist's model of its type."""
    outputs = {pin for pin, way in entry.get("port_directions", {}).items() if way == "output"}
    model = modules.get(kind)
    if isinstance(model, dict) and isinstance(model.get("ports"), dict):
        outputs |= {pin for pin, port in model["ports"].items() if port.get("direction") == "output"}
    return outputs


def instance_lines(module, modules, cells, devices, cells_path, names, used):
    """One X line per cell, named after its public name or its output net.

    Cells whose kit subcircuit has supply pins only and no device (taps, fill) are left
    out and counted: they carry no current and join no nets.
    """
    lines = []
    left_out = {}
    taken = set()
    unnamed = 0
    unused = 0

    def net(bit, cell, pin):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise SpiceError(f"pin {pin} of cell {cell} is undriven ({bit})")
        if bit not in names:
            name, index = f"n{bit}", 0
            while name in used:
                index += 1
                name = f"n{bit}_{index}"
            names[bit] = name
            used.add(name)
        return names[bit]

    def unique(name):
        base, index = name, 0
        while name in taken:
            index += 1
            name = f"{base}_{index}"
        taken.add(name)
        return name

    for cell, entry in module["cells"].items():
        kind = entry.get("type", "")
        if kind not in cells:
            raise SpiceError(f"cell type {kind} (instance {cell}) is not a subcircuit of {cells_path}")
        if not devices.get(kind) and all(pin in SUPPLIES for pin in cells[kind]):
            left_out[kind] = left_out.get(kind, 0) + 1
            continue
        connections = entry.get("connections", {})
        outputs = output_pins(modules, kind, entry)

        extra = sorted(set(connections) - set(cells[kind]))
        if extra:
            raise SpiceError(f"cell {cell} ({kind}) has pins {', '.join(extra)} missing from {cells_path}")

        # Pins follow the kit SPICE, whose supply pins come in another place
        # than in the Liberty order that Yosys's own write_spice uses.
        pins = []
        for pin in cells[kind]:
            bits = connections.get(pin, [])
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif len(bits) == 1:
                pins.append(net(bits[0], cell, pin))
            elif bits:
                raise SpiceError(f"pin {pin} of cell {cell} ({kind}) is {len(bits)} bits wide")
            elif pin in outputs:
                # an output that drives nothing, such as a clock tree's dummy load or a tie
                # cell's other level, gets a node of its own
                name = f"nc{unused}"
                while name in used:
                    unused += 1
                    name = f"nc{unused}"
                used.add(name)
                pins.append(name)
            else:
                raise SpiceError(f"pin {pin} of cell {cell} ({kind}) is not connected")

        if entry.get("hide_name", 0):
            outputs = [
                pin for pin, way in entry.get("port_directions", {}).items()
                if way == "output" and pin in connections]
            label = names[connections[outputs[0]][0]] if len(outputs) == 1 else None
            if label is None or re.fullmatch(r"n\d+(_\d+)?", label):
                label = str(unnamed)
                unnamed += 1
        else:
            label = clean(cell)
        label = re.sub(r"\[(\d+)\]", r"_\1", label)

        lines.append(f"X{unique(label)} {' '.join(pins)} {kind}")
    return lines, left_out


def write_spice(netlist, spice, cells_path, top="trsw_seq", ports=None):
    cells, devices = parse_cells(cells_path)
    module, modules = read_netlist(netlist, top)
    try:
        names, used, ports = name_nets(module, top, ports)
        lines, left_out = instance_lines(module, modules, cells, devices, cells_path, names, used)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"module {top} in {netlist} is malformed ({type(error).__name__}: {error})") from None

    text = [f"* generated by scripts/seq_spice.py from {netlist}, do not edit", ""]
    if left_out:
        counts = ", ".join(f"{count} {kind}" for kind, count in sorted(left_out.items()))
        text += [f"* left out, no devices in the kit: {counts}", ""]
    text += [
        f".subckt {top} {' '.join(ports + ['VDD', 'VSS'])}",
        *lines,
        f".ends {top}",
    ]
    folder = os.path.dirname(spice)
    try:
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(spice, "w", encoding="utf-8") as handle:
            handle.write("\n".join(text) + "\n")
    except OSError as error:
        raise SpiceError(f"cannot write {spice}: {error.strerror}") from None
    return len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells(), help="kit cell SPICE")
    parser.add_argument("--top", default="trsw_seq", help="module to write")
    parser.add_argument("--ports", help="the subcircuit's pins in order, apart from the supplies")
    args = parser.parse_args(argv)

    ports = args.ports.replace(",", " ").split() if args.ports is not None else None
    try:
        count = write_spice(args.netlist, args.spice, args.cells, args.top, ports)
    except SpiceError as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"seq_spice: {count} instances written to {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
