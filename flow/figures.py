#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
CORNER = re.compile(r"corner (\S+) liberty (\S+)")
UNLOADED = re.compile(r"drivers without loads: (\d+)")
UNANNOTATED = re.compile(r"Found (\d+) unannotated drivers\.")
PARTIAL = re.compile(r"Found (\d+) partially unannotated drivers\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"\s*violation type:")


class FigureError(Exception):
    pass


def read_lines(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FigureError(f"{what} {path} is not text") from None


def only(lines, pattern, path, what):
    """The groups of the one line that matches pattern in full."""
    found = [m.groups() for m in map(pattern.fullmatch, lines) if m]
    if len(found) != 1:
        raise FigureError(f"{path} has {len(found)} {what} lines, not one")
    return found[0]


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what} in {path} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FigureError(f"{what} in {path} is {text}: no path was timed")
    return value


def read_sta(path, corner):
    """Setup and hold slack (ns) and antenna net violations from one corner's timing log."""
    lines = [line.rstrip() for line in read_lines(path, "timing log")]

    errors = [line for line in lines if line.startswith("[ERROR")]
    if errors:
        raise FigureError(f"{path} has an error: {errors[0]}")

    name, _ = only(lines, CORNER, path, "corner")
    if name != corner:
        raise FigureError(f"{path} is the timing of corner {name}, not {corner}")

    unloaded = int(only(lines, UNLOADED, path, "drivers without loads")[0])
    unannotated = int(only(lines, UNANNOTATED, path, "unannotated drivers")[0])
    partial = int(only(lines, PARTIAL, path, "partially unannotated drivers")[0])
    if partial or unannotated > unloaded:
        raise FigureError(
            f"{path}: parasitics missing on {unannotated} drivers ({unloaded} have no load) "
            f"and partly on {partial}")

    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end", begin)
    except ValueError:
        raise FigureError(f"{path} has no check_setup section") from None
    findings = [line for line in lines[begin + 1:end] if line.strip()]
    if findings:
        raise FigureError(f"{path}: check_setup found: {findings[0]}")

    slack = {}
    for kind in ("max", "min"):
        found = [m.group(2) for m in map(WORST_SLACK.fullmatch, lines) if m and m.group(1) == kind]
        if len(found) != 1:
            raise FigureError(f"{path} has {len(found)} worst {kind} slack lines, not one")
        slack[kind] = number(found[0], path, f"worst {kind} slack")

    antennas = int(only(lines, ANTENNA_NETS, path, "antenna net violation")[0])
    return {"setup": slack["max"], "hold": slack["min"], "antennas": antennas}


def count_drc(report, route_log):
    """Violations left by detailed routing: its report's entries, matched by its log's last count."""
    entries = sum(1 for line in read_lines(report, "DRC report") if DRC_ENTRY.match(line))
    counts = [m.group(1) for m in map(ROUTE_VIOLATIONS.search, read_lines(route_log, "route log")) if m]
    if not counts:
        raise FigureError(f"route log {route_log} has no violation count")
    if int(counts[-1]) != entries:
        raise FigureError(
            f"DRC report {report} lists {entries} violations, route log {route_log} ends at {counts[-1]}")
    return entries


def figures(sta_logs, drc_report, route_log):
    """Worst slacks over the corners and the routing violations.

    sta_logs holds (corner, path) pairs.
    """
    if not sta_logs:
        raise FigureError("no corner timed")
    corners = {corner: read_sta(path, corner) for corner, path in sta_logs}
    if len(corners) != len(sta_logs):
        raise FigureError("a corner is timed twice")

    antennas = {result["antennas"] for result in corners.values()}
    if len(antennas) != 1:
        raise FigureError(f"antenna counts differ between corners: {sorted(antennas)}")

    return {
        "setup_slack_ns": min(result["setup"] for result in corners.values()),
        "hold_slack_ns": min(result["hold"] for result in corners.values()),
        "route_violations": count_drc(drc_report, route_log) + antennas.pop(),
    }, corners


def same_netlist(final, placed):
    # 1 when the timed netlist is, byte for byte, the one the macro places
    texts = []
    for path, what in ((final, "final netlist"), (placed, "placed netlist")):
        try:
            texts.append(Path(path).read_bytes())
        except OSError as error:
            raise FigureError(f"cannot read {what} {path}: {error.strerror}") from None
        if not texts[-1].strip():
            raise FigureError(f"{what} {path} is empty")
    return int(texts[0] == texts[1])


def corner_log(text):
    corner, sep, path = text.partition("=")
    if not sep or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Worst slack over the corners and routing violations of the flow's reports.")
    parser.add_argument("--sta", type=corner_log, action="append", required=True,
                        metavar="CORNER=LOG", help="timing log of flow/sta.tcl at one corner")
    parser.add_argument("--drc-report", required=True, help="detailed routing DRC report")
    parser.add_argument("--route-log", required=True, help="detailed routing log")
    parser.add_argument("--placed", nargs=2, metavar=("FINAL", "PLACED"),
                        help="this run's final netlist and the one the macro places")
    args = parser.parse_args(argv)

    try:
        result, corners = figures(args.sta, args.drc_report, args.route_log)
        if args.placed:
            result["netlist_placed"] = same_netlist(*args.placed)
    except FigureError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1
    for corner, values in corners.items():
        print(f"figures: {corner}: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    if "netlist_placed" in result:
        print(f"netlist_placed = {result['netlist_placed']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
