#!/usr/bin/env python3
"""Change of the doubler drive for a 2:1 change of the amplifier's input."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402

FREQUENCY = 30.5e9
PERIODS = 10
COLUMNS = ["v(xdbl.bp)", "v(xdbl.bn)", "v(ampinp)", "v(ampinn)", "v(colp)", "v(coln)", "v(rfout)"]


def amplitudes(path):
    time, (bp, bn, inp, inn, colp, coln, rfout) = spectrum.read_waveform(path, COLUMNS)
    start = time[-1] - PERIODS / FREQUENCY
    return {
        "collector_v": abs(spectrum.harmonic(time, (colp - coln) / 2, FREQUENCY, start, PERIODS)),
        "amp_in_v": abs(spectrum.harmonic(time, (inp - inn) / 2, FREQUENCY, start, PERIODS)),
        "drive_v": abs(spectrum.harmonic(time, (bp - bn) / 2, FREQUENCY, start, PERIODS)),
        "p_out_dbm": spectrum.power_dbm(spectrum.harmonic(time, rfout, 2 * FREQUENCY, start, 2 * PERIODS)),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    low, high = (amplitudes(folder / f"level{level}") for level in (1, 2))
    for tag, row in (("low", low), ("high", high)):
        print(" ".join(f"{name}_{tag} = {value:.4f}" for name, value in row.items()))
    input_db = 20 * math.log10(high["amp_in_v"] / low["amp_in_v"])
    print(f"input_step_db = {input_db:.3f}")
    print(f"amp_limit_db = {20 * math.log10(high['drive_v'] / low['drive_v']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, spectrum.WaveformError) as error:
        print(f"amp_limit_post: {error}", file=sys.stderr)
        sys.exit(1)
