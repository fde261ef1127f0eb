#!/usr/bin/env python3
"""Power, current and phase-noise budget of the autodbl chain at typical, block by block."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.chain_model import leeson  # noqa: E402

LOAD = 50.0

# oscillator
F_OSC = 30.5e9
BASE_SWING = 0.40           # V peak a side
TANK_REACTANCE = 35.0       # ohm a side
LOADED_Q = 7.0
COLLECTOR_SWING = 0.225     # V peak a side
NOISE_FACTOR_DB = 15.0

# buffer and amplifier
BUFFER_GAIN_DB = -1.0
AMP_SWING = 0.34            # V peak a side on the doubler bases, saturated
AMP_SMALL_SIGNAL_DB = 15.0

# doubler
CELLS_A_SIDE = 8
PEAK_CELL = 2.1e-3          # A, peak collector current of one cell at AMP_SWING
NODE_RESISTANCE = 50.0

# match
MATCH_LOSS_DB = 1.0

# DC currents, A
CURRENTS = {"bias": 5.8e-3, "osc": 12e-3, "buf": 8e-3, "amp": 12e-3, "dbl": None}
VCC = 2.5

OFFSET = 10e6
HOT = 358.15


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def db(ratio):
    return 20 * math.log10(ratio)


def doubler():
    """Push-push pair near class B: each side a half-sine pulse train of the peak current.

    The two trains sit half a period apart, so the fundamental cancels and
    I2 = 4 Ipk / (3 pi), IDC = 2 Ipk / pi, with Ipk the peak of one side.
    """
    peak_side = CELLS_A_SIDE * PEAK_CELL
    second = 4 * peak_side / (3 * math.pi)
    direct = 2 * peak_side / math.pi
    return second, direct


def budget():
    differential = 2 * BASE_SWING
    tank_power = differential ** 2 / (2 * LOADED_Q * 2 * TANK_REACTANCE)
    buffer_swing = COLLECTOR_SWING * 10 ** (BUFFER_GAIN_DB / 20)
    second, direct = doubler()
    node_swing = second * NODE_RESISTANCE
    node_power = second ** 2 * NODE_RESISTANCE / 2
    out_power = node_power * 10 ** (-MATCH_LOSS_DB / 10)
    currents = dict(CURRENTS, dbl=direct)
    dc_power = VCC * sum(currents.values())
    oscillator_noise = leeson(tank_power, 10 ** (NOISE_FACTOR_DB / 10), HOT, LOADED_Q, F_OSC, OFFSET)
    return {
        "tank_power_dbm": dbm(tank_power),
        "collector_swing_v": COLLECTOR_SWING,
        "buffer_swing_v": buffer_swing,
        "amp_swing_v": AMP_SWING,
        "amp_gain_db": db(AMP_SWING / buffer_swing),
        "i2_ma": second * 1e3,
        "dbl_dc_ma": direct * 1e3,
        "node_swing_v": node_swing,
        "node_power_dbm": dbm(node_power),
        "p_out_dbm": dbm(out_power),
        "currents_ma": {name: value * 1e3 for name, value in currents.items()},
        "p_dc_mw": dc_power * 1e3,
        "efficiency_pct": 100 * out_power / dc_power,
        "pn_osc_dbc": oscillator_noise,
        "pn_10m_dbc": oscillator_noise + db(2),
    }


def main():
    figures = budget()
    rows = [
        ("osc", f"{BASE_SWING:.2f} V base, {COLLECTOR_SWING:.3f} V collector peak a side",
         f"tank {figures['tank_power_dbm']:+.1f} dBm, Q {LOADED_Q:.0f}"),
        ("buf", f"{figures['buffer_swing_v']:.3f} V peak a side", f"{BUFFER_GAIN_DB:+.1f} dB"),
        ("amp", f"{AMP_SWING:.2f} V peak a side on the doubler bases",
         f"{figures['amp_gain_db']:+.1f} dB saturated, >= {AMP_SMALL_SIGNAL_DB:.0f} dB small-signal"),
        ("dbl", f"I2 {figures['i2_ma']:.2f} mA, {figures['node_swing_v']:.3f} V at the node",
         f"{figures['node_power_dbm']:+.1f} dBm at {NODE_RESISTANCE:.0f} ohm, DC {figures['dbl_dc_ma']:.1f} mA"),
        ("match", f"{figures['p_out_dbm']:+.1f} dBm into {LOAD:.0f} ohm", f"-{MATCH_LOSS_DB:.1f} dB"),
    ]
    print("| Block | Target at typical | Gain, loss or level |")
    print("|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()
    currents = ", ".join(f"{name} {value:.1f}" for name, value in figures["currents_ma"].items())
    print(f"DC current (mA): {currents}; {figures['p_dc_mw']:.0f} mW at {VCC} V")
    print(f"Efficiency: {figures['efficiency_pct']:.2f} %")
    print(f"Phase noise at {OFFSET / 1e6:.0f} MHz, 60 GHz output, {HOT - 273.15:.0f} C, F {NOISE_FACTOR_DB:.0f} dB: "
          f"{figures['pn_10m_dbc']:.1f} dBc/Hz")


if __name__ == "__main__":
    main()
