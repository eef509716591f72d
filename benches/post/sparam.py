import math

import numpy as np
import skrf

from rfdata import PostError, read_table, report, run, run_folder

PORTS = ("antp", "antn", "txp", "txn", "rxp", "rxn")
BAND_HZ = (2.4e9, 5.9e9)
CONVERSION_HZ = 5.8e9
STEP_HZ = 0.1e9
GRID_TOLERANCE_HZ = 1e3

# se2gmm pairs single-ended ports (0, 1), (2, 3), (4, 5) and puts the
# differential ports first, then the common ports, so the single-ended order
# ANTP ANTN TXP TXN RXP RXN needs no renumbering
ANT, TX, RX = 0, 1, 2
COMMON = 3
DIFFERENTIAL_OHM = 100.0
COMMON_OHM = 25.0

# an ideal symmetric network gives an exact zero, which would print as -inf,
# so magnitudes are floored at -300 dB
FLOOR = 1e-15


def read_sparameters(path):
    names, values = read_table(path)
    if names[0] != "frequency":
        raise PostError(f"{path} starts with column {names[0]}, expected frequency")
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise PostError(f"{path} frequencies do not increase")

    count = len(PORTS)
    s = np.empty((len(frequency), count, count), dtype=complex)
    for row in range(count):
        for column in range(count):
            name = f"s_{row + 1}_{column + 1}"
            indices = [index for index, other in enumerate(names) if other == name]
            if len(indices) != 2:
                raise PostError(f"{path} has {len(indices)} columns named {name}, expected 2 (real, imaginary)")
            s[:, row, column] = values[:, indices[0]] + 1j * values[:, indices[1]]
    return frequency, s


def check_grid(frequency, path):
    for target in (*BAND_HZ, CONVERSION_HZ):
        if np.min(np.abs(frequency - target)) > GRID_TOLERANCE_HZ:
            raise PostError(f"{path} has no point at {target / 1e9:g} GHz")
    band = in_band(frequency)
    if np.max(np.diff(frequency[band])) > STEP_HZ + GRID_TOLERANCE_HZ:
        raise PostError(f"{path} steps more than {STEP_HZ / 1e9:g} GHz inside the band")


def in_band(frequency):
    return (frequency >= BAND_HZ[0] - GRID_TOLERANCE_HZ) & (frequency <= BAND_HZ[1] + GRID_TOLERANCE_HZ)


def mixed_mode(frequency, s):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    pairs = len(PORTS) // 2
    network.se2gmm(p=pairs, z0_mm=np.array([DIFFERENTIAL_OHM] * pairs + [COMMON_OHM] * pairs))
    return network.s


def load(folder, name):
    path = folder / name
    frequency, s = read_sparameters(path)
    check_grid(frequency, path)
    return frequency, mixed_mode(frequency, s)


def db(magnitude):
    return 20 * math.log10(max(magnitude, FLOOR))


def figures(tx_frequency, tx_mode, rx_frequency, rx_mode):
    tx_band = tx_mode[in_band(tx_frequency)]
    rx_band = rx_mode[in_band(rx_frequency)]

    # worse direction of each pair
    def weaker(band, first, second):
        return np.minimum(np.abs(band[:, first, second]), np.abs(band[:, second, first]))

    def stronger(band, first, second):
        return np.maximum(np.abs(band[:, first, second]), np.abs(band[:, second, first]))

    # mode conversion at the spot frequency
    tx_spot = tx_mode[np.argmin(np.abs(tx_frequency - CONVERSION_HZ))]
    rx_spot = rx_mode[np.argmin(np.abs(rx_frequency - CONVERSION_HZ))]
    conversion = [
        abs(tx_spot[COMMON + TX, ANT]),
        abs(tx_spot[COMMON + ANT, TX]),
        abs(rx_spot[COMMON + RX, ANT]),
        abs(rx_spot[COMMON + ANT, RX]),
    ]

    return {
        "il_tx_db": -db(np.min(weaker(tx_band, TX, ANT))),
        "il_rx_db": -db(np.min(weaker(rx_band, RX, ANT))),
        "iso_db": -db(np.max(stronger(tx_band, RX, TX))),
        "rl_ant_db": db(max(np.max(np.abs(tx_band[:, ANT, ANT])), np.max(np.abs(rx_band[:, ANT, ANT])))),
        "scd_db": db(max(conversion)),
    }


def attenuated_figures(frequency, mode):
    band = mode[in_band(frequency)]

    # the stronger direction gives the least attenuation and the weaker the most, so each limit
    # of the row sees its own worse direction
    forward, reverse = np.abs(band[:, RX, ANT]), np.abs(band[:, ANT, RX])
    return {
        "att_min_db": -db(np.max(np.maximum(forward, reverse))),
        "att_max_db": -db(np.min(np.minimum(forward, reverse))),
        "rl_att_ant_db": db(np.max(np.abs(band[:, ANT, ANT]))),
        "rl_att_rx_db": db(np.max(np.abs(band[:, RX, RX]))),
    }


def main(folder=None):
    folder = run_folder(folder)
    result = figures(*load(folder, "sp_tx.dat"), *load(folder, "sp_rx.dat"))
    result.update(attenuated_figures(*load(folder, "sp_att.dat")))
    report(result)
    return result


if __name__ == "__main__":
    run(main)
