import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))

from rfdata import PostError, report  # noqa: E402

# pockets of each drawn size, as sw_wells numbers them
KINDS = {"leg": (1, 2, 3, 4), "series": (5, 6), "inner": (7, 8), "outer": (9, 10)}
POCKETS = tuple(pocket for pockets in KINDS.values() for pocket in pockets)
SIZES = ("area_pw", "perim_pw", "area_dnw", "perim_dnw")
FREQUENCY = 1e6
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def capacitance(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)", text)
    if not match:
        raise PostError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def linear_caps(netlist, pockets=POCKETS):
    # magic's linear well capacitances of each pocket, summed over every element between the two nets
    path = Path(netlist)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    pairs = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        key = frozenset(word.upper() for word in words[1:3])
        pairs[key] = pairs.get(key, 0.0) + capacitance(words[3])
    found = {}
    for pocket in pockets:
        for junction, nets in (("pw", (f"PW{pocket}", f"DNW{pocket}")), ("dnw", (f"DNW{pocket}", "VSS"))):
            key = frozenset(nets)
            if key not in pairs:
                raise PostError(f"{path} has no capacitance between {nets[0]} and {nets[1]}")
            found[junction, pocket] = pairs[key]
    return found


def own_series_resistance(netlist):
    # the path resistors leave each finger's diffusion contacts and diffusion to the kit's default nrd
    # and nrs, which a device given its own would replace
    path = Path(netlist)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    core = transistors = 0
    carriers = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "trsw_core":
            core += 1
        if words[0][0].lower() not in "xm":
            continue
        if re.search(r"[np]fet", line, re.IGNORECASE):
            transistors += 1
        if re.search(r"\bnr[ds]\s*=", line, re.IGNORECASE):
            carriers.append(words[0])
    if core != 1 or transistors == 0:
        raise PostError(f"{path} holds no extracted trsw_core with transistors")
    if carriers:
        raise PostError(f"devices {', '.join(carriers[:4])} in {path} carry nrd or nrs of their own, but the path "
                        "resistance counts on the kit's default for the diffusion contacts and diffusion")


def drawn_wells(wells):
    # areas and perimeters that sw_wells gives each pocket
    path = Path(wells)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 5 or words[4].lower() != "sw_pocket":
            continue
        match = re.fullmatch(r"PW(\d+)", words[1], re.IGNORECASE)
        if not match:
            raise PostError(f"{path}: pocket instance {words[0]} does not start on a PW port")
        pocket = int(match.group(1))
        if pocket in found:
            raise PostError(f"{path} gives pocket {pocket} twice")
        values = {}
        for name in SIZES:
            value = re.search(rf"\b{name}=([0-9.]+)(?!\w)", line)
            if not value:
                raise PostError(f"{path} gives pocket {pocket} no {name}")
            values[name] = float(value.group(1))
        found[pocket] = values
    missing = [pocket for pocket in POCKETS if pocket not in found]
    if missing:
        raise PostError(f"{path} has no pocket {', '.join(map(str, missing))}")
    for pockets in KINDS.values():
        if any(found[pocket] != found[pockets[0]] for pocket in pockets):
            raise PostError(f"{path} gives pockets {pockets} of one drawn size different sizes")
    return found


def ports(driven, pw, dnw):
    # every pocket's p-well at ground and deep n-well at the supply, but the driven one
    words = []
    for pocket in POCKETS:
        words += [pw, dnw] if pocket == driven else ["0", "vdd"]
    return " ".join(words)


def deck(header, wells, sizes):
    lines = ["notrsw well diodes, remainder and full kit diode at the operating reverse bias",
             f".include {header}", f".include {wells}", "", "vdd vdd 0 {vdd}"]
    for kind, pockets in KINDS.items():
        first = pockets[0]
        size = sizes[first]
        lines += ["", f"* {kind} pocket: remainder diodes, p-well driven with the deep n-well at the supply, then the",
                  "* deep n-well driven, and the full kit diodes of the drawn wells",
                  f"xpw_{kind} {ports(first, f'pw_{kind}', 'vdd')} 0 sw_wells",
                  f"vpw_{kind} pw_{kind} 0 dc 0 ac 1",
                  f"xdnw_{kind} {ports(first, '0', f'dnw_{kind}')} 0 sw_wells",
                  f"vdnw_{kind} dnw_{kind} 0 dc {{vdd}} ac 1",
                  f"xfull_pw_{kind} fpw_{kind} vdd sky130_fd_pr__model__parasitic__diode_pw2dn "
                  f"area={size['area_pw']} perim={size['perim_pw']}",
                  f"vfpw_{kind} fpw_{kind} 0 dc 0 ac 1",
                  f"xfull_dnw_{kind} 0 fdnw_{kind} sky130_fd_pr__model__parasitic__diode_ps2dn "
                  f"area={size['area_dnw']} perim={size['perim_dnw']}",
                  f"vfdnw_{kind} fdnw_{kind} 0 dc {{vdd}} ac 1"]
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let omega = 2*pi*frequency"]
    first = True
    for kind in KINDS:
        for name, source in (("pw_rest", "vpw"), ("both_rest", "vdnw"), ("pw_full", "vfpw"), ("dnw_full", "vfdnw")):
            lines.append(f"let {name}_{kind} = -imag(i({source}_{kind}))/omega")
            lines.append(f'echo "{name}_{kind} = ${name}_{kind}" {">" if first else ">>"} wells.out'.replace("$", "$&"))
            first = False
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_results(path):
    if not Path(path).is_file():
        raise PostError(f"{path} is missing")
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise PostError(f"{path}: unreadable line {line!r}") from None
    for kind in KINDS:
        for name in ("pw_rest", "both_rest", "pw_full", "dnw_full"):
            if f"{name}_{kind}" not in values:
                raise PostError(f"{path} lacks {name}_{kind}")
    return values


def simulate(folder, header, wells, sizes):
    folder = Path(folder)
    (folder / "wells.out").unlink(missing_ok=True)
    (folder / "wells.sp").write_text(deck(header, wells, sizes))
    try:
        run = subprocess.run(["ngspice", "-b", "wells.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PostError(f"ngspice did not run: {error}") from None
    (folder / "wells.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PostError(f"ngspice failed, see {folder / 'wells.log'}")
    return read_results(folder / "wells.out")


def figures(linear, results):
    result = {}
    errors = {}
    for kind, pockets in KINDS.items():
        pw_rest = results[f"pw_rest_{kind}"]
        rest = {"pw": pw_rest, "dnw": results[f"both_rest_{kind}"] - pw_rest}
        full = {"pw": results[f"pw_full_{kind}"], "dnw": results[f"dnw_full_{kind}"]}
        if min(full.values()) <= 0 or min(rest.values()) < 0:
            raise PostError(f"a diode capacitance of the {kind} pocket came out negative")
        for junction in ("pw", "dnw"):
            result[f"{kind}_{junction}_full_ff"] = full[junction] * 1e15
            result[f"{kind}_{junction}_rest_ff"] = rest[junction] * 1e15
            for pocket in pockets:
                magic = linear[junction, pocket]
                errors[junction, pocket] = 100 * (rest[junction] + magic - full[junction]) / full[junction]
                result[f"{junction}{pocket}_magic_ff"] = magic * 1e15
    for (junction, pocket), value in sorted(errors.items()):
        result[f"{junction}{pocket}_error_pct"] = value
    result["well_sum_error_pct"] = max(abs(value) for value in errors.values())
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"error: {error.args[0]} is not set")
    root = Path(__file__).resolve().parents[1]
    wells = root / "spice" / "sw_wells.spice"
    try:
        own_series_resistance(netlist)
        linear = linear_caps(netlist)
        report(figures(linear, simulate(folder, header, wells, drawn_wells(wells))))
    except PostError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
