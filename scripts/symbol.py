import re
import sys
from pathlib import Path

# side and direction of every pin; a pin of the subcircuit not listed here is refused
PINS = {
    "ANTP": ("left", "inout"), "ANTN": ("left", "inout"),
    "TX": ("left", "in"), "RX": ("left", "in"), "ATT": ("left", "in"), "SLEEP": ("left", "in"),
    "CLK": ("left", "in"), "RST_N": ("left", "in"),
    "TXP": ("right", "inout"), "TXN": ("right", "inout"), "RXP": ("right", "inout"), "RXN": ("right", "inout"),
    "PA_EN": ("right", "out"),
    "VDD": ("top", "inout"), "VSS": ("bottom", "inout"),
}

PITCH = 20
STUB = 20
HALF_WIDTH = 100
BOX = 2.5


class SymbolError(Exception):
    pass


def ports(path, name):
    # port list of one subcircuit, continuation lines joined
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line.split()[2:] for line in lines
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(found) != 1:
        raise SymbolError(f"{path} defines subcircuit {name} {len(found)} times, expected once")
    names = [word for word in found[0] if "=" not in word]
    if not names:
        raise SymbolError(f"subcircuit {name} in {path} has no ports")
    if len(set(names)) != len(names):
        raise SymbolError(f"subcircuit {name} in {path} repeats a port")
    for word in names:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word):
            raise SymbolError(f"subcircuit {name} in {path} has a garbled port {word!r}")
    unplaced = [word for word in names if word not in PINS]
    if unplaced:
        raise SymbolError(f"no place for pin {', '.join(unplaced)} of {name}")
    unused = [word for word in PINS if word not in names]
    if unused:
        raise SymbolError(f"{name} has no pin {', '.join(unused)}")
    return names


def symbol(names):
    sides = {side: [pin for pin in names if PINS[pin][0] == side] for side in ("left", "right", "top", "bottom")}

    # rows down each side, with a row left free where the RF pins meet the logic pins
    rows = {}
    for side in ("left", "right"):
        row = 0
        for index, pin in enumerate(sides[side]):
            if index > 0 and PINS[pin][1] != PINS[sides[side][index - 1]][1]:
                row += 1
            rows[pin] = row
            row += 1
    height = max(max((rows[pin] for pin in sides[side]), default=0) for side in ("left", "right"))
    half_height = PITCH * (height // 2 + 2)

    # a primitive, because a subcircuit symbol with no schematic behind it is netlisted with an
    # empty .subckt that would shadow the macro's own netlist
    lines = [
        "v {xschem version=3.4.5 file_version=1.2\n}",
        "G {}",
        "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    lines += [
        f"L 4 {-HALF_WIDTH} {-half_height} {HALF_WIDTH} {-half_height} {{}}",
        f"L 4 {-HALF_WIDTH} {half_height} {HALF_WIDTH} {half_height} {{}}",
        f"L 4 {-HALF_WIDTH} {-half_height} {-HALF_WIDTH} {half_height} {{}}",
        f"L 4 {HALF_WIDTH} {-half_height} {HALF_WIDTH} {half_height} {{}}",
    ]

    # pin ends, stubs and labels
    places = {}
    for side in ("left", "right"):
        pins = sides[side]
        top = -PITCH * (height // 2)
        sign = -1 if side == "left" else 1
        for pin in pins:
            y = top + PITCH * rows[pin]
            places[pin] = (sign * (HALF_WIDTH + STUB), y, (sign * HALF_WIDTH, y))
    for side, sign in (("top", -1), ("bottom", 1)):
        pins = sides[side]
        left = -PITCH * 2 * (len(pins) - 1) // 2
        for index, pin in enumerate(pins):
            x = left + 2 * PITCH * index
            places[pin] = (x, sign * (half_height + STUB), (x, sign * half_height))

    # pins in the subcircuit's order, which is the netlist's
    for number, pin in enumerate(names, start=1):
        x, y, _ = places[pin]
        lines.append(f"B 5 {x - BOX} {y - BOX} {x + BOX} {y + BOX} "
                     f"{{name={pin} dir={PINS[pin][1]} pinnumber={number} sim_pinnumber={number}}}")
    for pin in names:
        x, y, (inner_x, inner_y) = places[pin]
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")
        side = PINS[pin][0]
        if side == "left":
            lines.append(f"T {{{pin}}} {inner_x + 5} {inner_y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"T {{{pin}}} {inner_x - 5} {inner_y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"T {{{pin}}} {inner_x - 10} {inner_y + 5} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{pin}}} {inner_x - 10} {inner_y - 17} 0 0 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} -30 {-half_height + 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {HALF_WIDTH - 30} {-half_height - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit(f"usage: {Path(argv[0]).name} NETLIST SUBCIRCUIT SYMBOL")
    netlist, name, out = argv[1:]
    try:
        text = symbol(ports(netlist, name))
    except SymbolError as error:
        sys.exit(f"error: {error}")
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
