import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import rfdata  # noqa: E402
from rfdata import PostError  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_m40C_1v62", "ss_85C_1v62", "ff_85C_1v62", "fs_85C_1v62")
SHORT = ("tt", "ss_m40", "ss_85", "ff_85", "fs_85")

# row, label, limit, digits, the worse direction, source
ROWS = (
    ("il_ant_tx", "Insertion loss ANT to TX, 2.4 to 5.9 GHz", "at most 2.2 dB", 3, "max", "extracted core"),
    ("il_ant_rx", "Insertion loss ANT to RX, 2.4 to 5.9 GHz", "at most 2.2 dB", 3, "max", "extracted core"),
    ("isolation", "Isolation TX to RX, transmit mode", "at least 15 dB", 2, "min", "extracted core"),
    ("return_loss", "Return loss at ANT (stretch)", "at most -15 dB", 2, "max", "extracted core"),
    ("conversion", "Conversion on the on path, 5.8 GHz, 30 samples", "at most -25 dB", 1, "max", "extracted core, mismatch"),
    ("compression", "Compression at +17 dBm", "at most 1 dB", 3, "max", "extracted core"),
    ("gate_stress", "Gate stress at +17 dBm, 1.62 and 1.98 V", "at most 1.98 V", 3, "max", "extracted core"),
    ("switching_time", "Switching time", "at most 40 ns", 1, "max", "extracted core, routed cells"),
    ("function_tt", "Mode faults, typical run", "0", 0, "max", "extracted core, routed cells"),
    ("function", "Mode faults, every corner", "0", 0, "max", "extracted core, routed cells"),
    ("static_current", "Static current, worst mode", "at most 40 uA", 2, "max", "extracted core, routed cells"),
    ("model_agreement", "Model against transistors, loss at 5.8 GHz", "at most 0.3 dB", 3, "max", "model and extracted core"),
    ("model_p1db", "P1dB at 2.45 GHz, 1 dB crossing of the model's sweep", "at least 17 dBm", 2, "min", "model"),
    ("logic_bench", "Logic testbench, failed checks", "0", 0, "max", "model and RTL, Icarus"),
    ("logic_reset", "Unknown outputs after reset", "0", 0, "max", "RTL and routed netlist, Icarus"),
    ("flow_setup_slack", "Setup slack, slow and fast corners, 5% derate", "at least 0 ns", 3, "min", "routed sequencer"),
    ("flow_hold_slack", "Hold slack, slow and fast corners, 5% derate", "at least 0 ns", 3, "min", "routed sequencer"),
    ("flow_violations", "Routing and DRC violations", "0", 0, "max", "routed sequencer"),
    ("attenuation_low", "Attenuation ANT to RX, attenuated receive, least (own)", "at least 10.5 dB", 2, "min", "extracted core"),
    ("attenuation_high", "Attenuation ANT to RX, attenuated receive, most (own)", "at most 13.5 dB", 2, "max", "extracted core"),
    ("attenuated_return_loss_ant", "Return loss at ANT, attenuated receive (own)", "at most -10 dB", 2, "max", "extracted core"),
    ("attenuated_return_loss_rx", "Return loss at RX, attenuated receive (own)", "at most -10 dB", 2, "max", "extracted core"),
    ("isolation_with_pad", "Isolation TX to RX with the pad drawn (own)", "at least 17 dB", 2, "min", "extracted core"),
    ("attenuated_compression", "Compression at +15 dBm at ANT, attenuated receive (own)", "at most 1 dB", 3, "max", "extracted core"),
    ("attenuated_gate_stress", "Gate stress at +15 dBm at ANT, attenuated receive, 1.62 and 1.98 V (own)", "at most 1.98 V", 3, "max",
     "extracted core"),
    ("cold_antenna_stress",
     "Gate stress, +15 dBm at ANT through receive, attenuated receive and the first 10 ns of sleep, 1.98 V, 1 nF DC blocks (own)",
     "at most 1.98 V", 3, "max", "extracted core"),
    ("cold_switch_stress", "Gate stress, transmit leg opened at +10 dBm, 1.98 V (own)", "at most 1.98 V", 3, "max", "extracted core"),
    ("well_remainder", "Well diode remainder against the kit diode (own)", "at most 2.5%", 2, "max", "extracted core"),
    ("wiring_share", "Drawn leg's wiring share (own, trsw_core)", "at most 33%", 1, "max", "extracted core"),
    ("flow_netlist_placed", "Timed netlist equals the placed one (own)", "1", 0, "min", "routed sequencer"),
    ("output_edge", "Driver output edge into its path's gates (own, gate_drv)", "at most 1 ns", 2, "max", "extracted driver"),
    ("macro_gate_command", "TX pin edge to the transmit rail at 90% (own, notrsw_macro)", "at most 30 ns", 1, "max",
     "extracted macro"),
    ("macro_area", "Macro area (own, notrsw_macro)", "at most 50000 um2", 0, "max", "drawn macro"),
)

# rows judged once on the layout, not at a corner, and printed in the first column
LAYOUT_ROWS = {"macro_area": "the bounding box of notrsw"}


def read_values(paths):
    # every figure of the sign-off's values.csv files, by row and corner
    values = {}
    for path in paths:
        for row, where, _, value in rfdata.read_values(path):
            corner = where.split(" ")[0]
            if LAYOUT_ROWS.get(row) == where:
                corner = CORNERS[0]
            if corner not in CORNERS:
                raise PostError(f"{path}: unknown corner {where!r} of {row}")
            values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


def table_rows(values):
    # the worst figure at each corner, as printed, for every row of the table
    rows = []
    for name, label, limit, digits, worse, source in ROWS:
        if name not in values:
            raise PostError(f"no figure of row {name}")
        cells = []
        for corner in CORNERS:
            figures = values[name].get(corner)
            if not figures:
                cells.append("")
                continue
            worst = max(figures) if worse == "max" else min(figures)
            cells.append(f"{worst:.{digits}f}")
        rows.append((label, limit, cells, source))
    return rows


def markdown(rows):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for label, limit, cells, source in rows:
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines) + "\n"


def restructured(rows):
    widths = (max(len(row[0]) for row in rows), max(len(row[1]) for row in rows), 6, max(len(row[3]) for row in rows))
    rule = " ".join(["=" * widths[0], "=" * widths[1]] + ["=" * widths[2]] * len(CORNERS) + ["=" * widths[3]])

    def line(words):
        columns = [words[0].ljust(widths[0]), words[1].ljust(widths[1])]
        columns += [word.ljust(widths[2]) for word in words[2:-1]]
        return " ".join(columns + [words[-1]]).rstrip()

    lines = [rule, line(["Row", "Limit", *SHORT, "Source"]), rule]
    lines += [line([label, limit, *cells, source]) for label, limit, cells, source in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3 or argv[1] not in ("md", "rst"):
        raise PostError("usage: results_table.py md|rst VALUES_CSV ...")
    rows = table_rows(read_values(argv[2:]))
    sys.stdout.write(markdown(rows) if argv[1] == "md" else restructured(rows))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
