#!/usr/bin/env python3
"""Doubler figures at each drive level, and at 0.35 V by interpolation."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402

FREQUENCY = 30.5e9
PERIODS = 10
LEVELS = 4
DRIVE = 0.35
COLUMNS = ["v(xdbl.bp)", "v(xdbl.bn)", "v(xload.out)", "v(col)", "v(xdbl.vdbl)", "v(xdbl.vse)", "i(vfeedsense)",
           "i(vprobep)", "i(vproben)"]


def figures(path):
    time, (bp, bn, rfout, col, vdbl, vse, feed, probe_p, probe_n) = spectrum.read_waveform(path, COLUMNS)
    start = time[-1] - PERIODS / FREQUENCY
    window = time >= start
    drive = abs(spectrum.harmonic(time, (bp - bn) / 2, FREQUENCY, start, PERIODS))
    carrier = abs(spectrum.harmonic(time, rfout, 2 * FREQUENCY, start, 2 * PERIODS))
    spur = abs(spectrum.harmonic(time, rfout, FREQUENCY, start, PERIODS))
    grid, current = spectrum.uniform(time, feed, start, time[-1], 0.05e-12)
    return {
        "drive_v": drive,
        "p_out_dbm": spectrum.power_dbm(carrier),
        "spur30_dbc": 20 * math.log10(spur / carrier),
        "idc_ma": 1e3 * float(np.mean(current)),
        "i_peak_cell_ma": 1e3 * float(max(probe_p[window].max(), probe_n[window].max())),
        "col_peak_v": float(col[window].max()),
        "vce_peak_v": float((col - vse)[window].max()),
        "vdbl_v": float(vdbl[window].mean()),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    rows = [figures(folder / f"drive{level}") for level in range(1, LEVELS + 1)]
    drives = [row["drive_v"] for row in rows]
    if any(later <= earlier for earlier, later in zip(drives, drives[1:])):
        raise spectrum.WaveformError(f"base drive does not rise with the source: {drives}")
    if not drives[0] <= DRIVE <= drives[-1]:
        raise spectrum.WaveformError(f"{DRIVE} V lies outside the swept drive {drives[0]:.3f}-{drives[-1]:.3f} V")
    for level, row in enumerate(rows, 1):
        print(" ".join(f"{name}_{level} = {value:.4f}" for name, value in row.items()))
    for name in ("p_out_dbm", "spur30_dbc", "i_peak_cell_ma", "idc_ma", "col_peak_v", "vce_peak_v"):
        value = float(np.interp(DRIVE, drives, [row[name] for row in rows]))
        print(f"{name} = {value:.4f}")
    print(f"vdbl_v = {rows[-1]['vdbl_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, spectrum.WaveformError) as error:
        print(f"dbl_drive_post: {error}", file=sys.stderr)
        sys.exit(1)
