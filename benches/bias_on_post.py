#!/usr/bin/env python3
"""Settling of each bias line after EN rises, from the bias_on run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402

LINES = {
    "vtail": "v(xdut.xfront.vtail)",
    "vbb": "v(xdut.xfront.vbb)",
    "vamp": "v(xdut.xfront.vamp)",
    "vcas": "v(xdut.xfront.vcas)",
    "vdbl": "v(xdut.vdbl)",
    "iref": "v(iref)",
}
TOLERANCE = 0.02
FINAL_FROM = 3.5e-9


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "lines.txt"
    time, records = spectrum.read_waveform(path, ["v(en)"] + list(LINES.values()))
    enable, lines = records[0], records[1:]
    edge = spectrum.edge_time(time, enable, 0.5 * float(enable[-1]))
    worst = 0.0
    for name, value in zip(LINES, lines):
        final = float(value[time >= FINAL_FROM].mean())
        settle = spectrum.last_outside(time, value, final, TOLERANCE) - edge
        worst = max(worst, settle)
        print(f"{name}_v = {final:.4f}")
        print(f"{name}_settle_ns = {max(settle, 0.0) * 1e9:.3f}")
    print(f"t_settle_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, spectrum.WaveformError) as error:
        print(f"bias_on: {error}", file=sys.stderr)
        sys.exit(1)
