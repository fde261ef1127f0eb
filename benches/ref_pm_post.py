#!/usr/bin/env python3
"""Phase margin of the line driver from the peaking of its closed-loop response.

The error amplifier holds the replica tail at its multiple of IREF by driving
the tail line through a follower, so the pin-to-line transfer is that loop's
closed-loop response, and its peaking over the DC value gives its damping.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.stability import TransferError, phase_margin, read_transfer  # noqa: E402


def main():
    try:
        frequency, transfer = read_transfer(Path(os.environ["SIGNOFF_DIR"]) / "transfer.txt")
    except (KeyError, TransferError) as error:
        sys.exit(f"ref_pm_post: {error}")
    peaking = float(transfer.max() / transfer[0])
    print(f"line_dc_gain = {transfer[0]:.4f}")
    print(f"line_peaking_db = {20 * math.log10(peaking):.3f}")
    print(f"line_peak_ghz = {frequency[transfer.argmax()] / 1e9:.3f}")
    print(f"ref_pm_deg = {phase_margin(peaking):.1f}")


if __name__ == "__main__":
    main()
