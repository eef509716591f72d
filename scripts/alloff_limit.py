import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from rfdata import PostError, read_info  # noqa: E402

LIMIT_V = 1.98


def sleep_peak(folder):
    # the all-off peak of the first 10 ns of sleep that the cold_antenna post script printed for one run
    logs = list(Path(folder).glob("spec/cold_antenna/*/post.log"))
    if len(logs) != 1:
        raise PostError(f"{folder}: {len(logs)} cold_antenna runs, expected one")
    info = read_info(logs[0].parent / "cold_antenna.info", ("pant_dbm", "vdd"))
    found = re.findall(r"^vg_sleep_v = (\S+)$", logs[0].read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PostError(f"{logs[0]} gives vg_sleep_v {len(found)} times")
    try:
        return info["pant_dbm"], info["vdd"], float(found[0])
    except ValueError:
        raise PostError(f"{logs[0]}: garbled vg_sleep_v {found[0]!r}") from None


def crossing(points, limit=LIMIT_V):
    # power at which the peak first reaches the limit, linear between runs, None if it never does
    points = sorted(points)
    if points[0][1] >= limit:
        return None if len(points) < 2 else float("-inf")
    for (p1, v1), (p2, v2) in zip(points, points[1:]):
        if v1 < limit <= v2:
            return p1 + (p2 - p1) * (limit - v1) / (v2 - v1)
    return None


def main(argv):
    if len(argv) < 2:
        raise PostError("usage: alloff_limit.py RUN_FOLDER ...")
    corners = {}
    for folder in argv[1:]:
        corner = Path(folder).name.rsplit("_", 1)[0]
        power, vdd, peak = sleep_peak(folder)
        corners.setdefault(corner, []).append((power, peak))
        print(f"{corner} {power:g} dBm {vdd:g} V: {peak:.4f} V")
    worst = None
    for corner, points in sorted(corners.items()):
        limit = crossing(points)
        if limit is None:
            raise PostError(f"{corner}: the sleep peak never reaches {LIMIT_V} V in the runs given")
        if limit == float("-inf"):
            raise PostError(f"{corner}: the sleep peak is over {LIMIT_V} V at the lowest power run")
        print(f"{corner}: {LIMIT_V} V at {limit:.2f} dBm")
        worst = limit if worst is None else min(worst, limit)
    print(f"worst corner, first 10 ns of sleep: {LIMIT_V} V at {worst:.2f} dBm")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"alloff_limit: {error}", file=sys.stderr)
        sys.exit(1)
