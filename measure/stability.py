"""Phase margin of a loop from the peaking of its closed-loop response."""

import math

import numpy as np


class TransferError(ValueError):
    """The transfer file is missing, garbled or too short."""


def read_transfer(path, points=100):
    """Frequency and magnitude from an ngspice wrdata file of real and imaginary parts."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise TransferError(f"cannot read {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < points:
        raise TransferError(f"{path} holds no whole transfer")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise TransferError(f"{path} has a bad value or frequencies out of order")
    return table[:, 0], np.hypot(table[:, 1], table[:, 2])


def damping(peaking):
    """Damping factor of a second-order closed loop with this peaking over its DC gain."""
    if peaking <= 1.0:
        # no peaking: at least 1/sqrt(2)
        return 1 / math.sqrt(2)
    return math.sqrt((1 - math.sqrt(1 - 1 / peaking ** 2)) / 2)


def phase_margin(peaking):
    """Phase margin in degrees of the second-order loop with this closed-loop peaking."""
    zeta = damping(peaking)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
