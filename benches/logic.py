import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))

from icarus import compile_bench, run_bench  # noqa: E402
from rfdata import PostError, report  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "cases" / "logic" / "table.txt"
MODEL = ROOT / "model" / "notrsw_model.sv"
RTL = ROOT / "rtl" / "trsw_seq.sv"
LOGIC_BENCH = ROOT / "tests" / "logic" / "notrsw_logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "notrsw_reset_tb.sv"
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "trsw_seq" / "base" / "6_final.v"

# functional cell models with a unit delay in every flop, because with none a flop can load
# the value that the flop ahead of it takes on the same clock edge
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


def kit_cells():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in cells:
        if not path.is_file():
            raise PostError(f"kit cell model {path} is missing")
    return cells


def count(text, name):
    # the value of the one line "NAME = N" in a simulation log
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise PostError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise PostError(f"{len(lines)} lines of {name}, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise PostError(f"garbled line {lines[0]!r}")
    return int(match.group(1))


def logic_failures(text):
    # failures as the testbench counted them, which must match its FAIL lines and follow some checks
    failures = count(text, "failures")
    if count(text, "checks") == 0:
        raise PostError("the testbench made no checks")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise PostError(f"failures = {failures}, but {listed} FAIL lines")
    return failures


def reset_unknowns(text):
    if count(text, "samples") == 0:
        raise PostError("the reset test took no samples")
    return count(text, "reset_unknowns")


def run_parsed(folder, name, binary, parse):
    text = run_bench(folder, name, binary, [f"+model_table={TABLE}"])
    try:
        return parse(text)
    except PostError as error:
        raise PostError(f"{name}: {error}, see {folder / (name + '.log')}") from None


def figures(folder, netlist=NETLIST):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise PostError(f"gate-level netlist {netlist} is missing: run make build/flow/figures.txt")

    # every compile ahead of the first run
    logic = compile_bench(folder, "logic", (LOGIC_BENCH, MODEL, RTL), ROOT)
    reset_rtl = compile_bench(folder, "reset_rtl", (RESET_BENCH, MODEL, RTL), ROOT)
    reset_gates = compile_bench(folder, "reset_gates", (RESET_BENCH, MODEL, netlist, *kit_cells()), ROOT,
                                CELL_DEFINES)

    return {
        "failures": run_parsed(folder, "logic", logic, logic_failures),
        "reset_unknowns": run_parsed(folder, "reset_rtl", reset_rtl, reset_unknowns)
        + run_parsed(folder, "reset_gates", reset_gates, reset_unknowns),
    }


def main():
    parser = argparse.ArgumentParser(description="sequencer logic testbench and reset test under Icarus")
    parser.add_argument("--netlist", default=NETLIST,
                        help="gate-level netlist of trsw_seq (default: the flow's final netlist)")
    arguments = parser.parse_args()
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("error: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        if not folder.is_dir():
            raise PostError(f"run folder {folder} does not exist")
        report(figures(folder, arguments.netlist))
    except PostError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
