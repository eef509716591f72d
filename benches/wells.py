import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))

from rfdata import PostError, report  # noqa: E402

POCKETS = (1, 2, 3, 4)
FREQUENCY = 1e6
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def capacitance(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)", text)
    if not match:
        raise PostError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def linear_caps(netlist):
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
    for pocket in POCKETS:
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
    text = Path(wells).read_text(errors="replace")
    values = {}
    for name in ("area_pw", "perim_pw", "area_dnw", "perim_dnw"):
        match = re.search(rf"\b{name}=([0-9.]+)", text)
        if not match:
            raise PostError(f"{wells} gives no {name}")
        values[name] = float(match.group(1))
    return values


def deck(header, wells, sizes):
    return f"""notrsw well diodes, remainder and full kit diode at the operating reverse bias
.include {header}
.include {wells}

vdd vdd 0 {{vdd}}

* remainder diodes: p-well driven with the deep n-well at the supply, then the deep n-well driven
xpw pw vdd 0 vdd 0 vdd 0 vdd 0 sw_wells
vpw pw 0 dc 0 ac 1
xdnw 0 dnw 0 vdd 0 vdd 0 vdd 0 sw_wells
vdnw dnw 0 dc {{vdd}} ac 1

* full kit diodes of the drawn wells
xfull_pw fpw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={sizes['area_pw']} perim={sizes['perim_pw']}
vfpw fpw 0 dc 0 ac 1
xfull_dnw 0 fdnw sky130_fd_pr__model__parasitic__diode_ps2dn area={sizes['area_dnw']} perim={sizes['perim_dnw']}
vfdnw fdnw 0 dc {{vdd}} ac 1

.control
set num_threads=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let omega = 2*pi*frequency
let pw_rest = -imag(i(vpw))/omega
let both_rest = -imag(i(vdnw))/omega
let pw_full = -imag(i(vfpw))/omega
let dnw_full = -imag(i(vfdnw))/omega
echo "pw_rest = $&pw_rest" > wells.out
echo "both_rest = $&both_rest" >> wells.out
echo "pw_full = $&pw_full" >> wells.out
echo "dnw_full = $&dnw_full" >> wells.out
.endc
.end
"""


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
    for name in ("pw_rest", "both_rest", "pw_full", "dnw_full"):
        if name not in values:
            raise PostError(f"{path} lacks {name}")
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
    pw_rest = results["pw_rest"]
    dnw_rest = results["both_rest"] - pw_rest
    full = {"pw": results["pw_full"], "dnw": results["dnw_full"]}
    rest = {"pw": pw_rest, "dnw": dnw_rest}
    if min(full.values()) <= 0 or min(rest.values()) < 0:
        raise PostError("a diode capacitance came out negative")
    errors = {}
    for (junction, pocket), magic in linear.items():
        errors[junction, pocket] = 100 * (rest[junction] + magic - full[junction]) / full[junction]
    result = {
        "pw_full_ff": full["pw"] * 1e15,
        "pw_rest_ff": rest["pw"] * 1e15,
        "dnw_full_ff": full["dnw"] * 1e15,
        "dnw_rest_ff": rest["dnw"] * 1e15,
    }
    for (junction, pocket), value in sorted(errors.items()):
        result[f"{junction}{pocket}_magic_ff"] = linear[junction, pocket] * 1e15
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
