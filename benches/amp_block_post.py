"""Mixed-mode stability and gain of the amplifier alone, from the amp_block run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.sparam import SparamError, check_span, read_wrdata, summary

START_HZ = 1e9
STOP_HZ = 100e9
POINTS = 199
GAIN_HZ = 30.5e9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("amp_block_post: SIGNOFF_DIR is not set")
    try:
        freq, s = read_wrdata(os.path.join(folder, "amp_block.dat"))
        check_span(freq, START_HZ, STOP_HZ, POINTS)
        figures = summary(freq, s, GAIN_HZ)
    except SparamError as error:
        sys.exit(f"amp_block_post: {error}")

    for name in ("k_min", "delta_max", "k_cm_min"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"gain_db = {figures['gain_db']:.3f}")
    print(f"least differential K at {figures['k_min_hz'] / 1e9:.1f} GHz")


if __name__ == "__main__":
    main()
