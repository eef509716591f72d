from power import delivered_dbm, gate_stress, read_run
from rfdata import PostError, run_figures

INFO = ("freq_hz", "pin_dbm", "txmode", "attmode", "load_ohm", "cycles", "measured_cycles")


def figures(folder):
    info_path = folder / "carrier.info"
    info, get, time, start = read_run(info_path, folder / "carrier.dat", INFO)
    for name in ("txmode", "attmode"):
        if info[name] not in (0, 1):
            raise PostError(f"{info_path} gives {name} = {info[name]:g}, expected 0 or 1")
    if info["txmode"] == 1 and info["attmode"] == 1:
        raise PostError(f"{info_path} gives txmode = 1 and attmode = 1, expected at most one mode")

    # transmit mode carries TX to ANT and leaks into RX, both receive modes carry ANT to RX
    # and leak into TX
    output, leak = ("ant", "rx") if info["txmode"] == 1 else ("rx", "tx")

    def loss(pair):
        return info["pin_dbm"] - delivered_dbm(time, get(pair + "p"), get(pair + "n"), info, start)

    return {
        "loss_db": loss(output),
        "leak_db": loss(leak),
        "vg_peak_v": gate_stress(get, time, start)[0],
    }


if __name__ == "__main__":
    run_figures(figures)
