"""Mixed-mode S-parameters and Rollett stability from ngspice sp data."""

import math

import numpy as np


class SparamError(ValueError):
    """The S-parameter data is missing, truncated or malformed."""


def read_wrdata(path, ports=4):
    """Read an ngspice wrdata file of S_i_j vectors (wr_singlescale, wr_vecnames).

    Returns (freq, s) with s[k, i, j] the S-parameter from port j+1 to port i+1.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SparamError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise SparamError(f"{path} is empty")

    # header: frequency, then each complex vector named twice (real, imag)
    header = lines[0]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise SparamError(f"{path}: header does not start with 'frequency' and complex pairs")
    names = header[1::2]
    if header[2::2] != names:
        raise SparamError(f"{path}: header columns are not complex pairs")
    columns = {}
    for position, name in enumerate(names):
        columns[name] = 1 + 2 * position
    wanted = [f"S_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise SparamError(f"{path}: no column for {', '.join(missing)}")

    rows = lines[1:]
    if not rows:
        raise SparamError(f"{path}: no data rows")
    try:
        table = np.array([[float(value) for value in row] for row in rows if len(row) == len(header)])
    except ValueError as error:
        raise SparamError(f"{path}: non-numeric value ({error})") from error
    if len(table) != len(rows):
        short = next(number for number, row in enumerate(rows, 2) if len(row) != len(header))
        raise SparamError(f"{path}: line {short} has the wrong number of columns")
    if not np.all(np.isfinite(table)):
        raise SparamError(f"{path}: NaN or infinite value")

    freq = table[:, 0]
    if len(freq) > 1 and not np.all(np.diff(freq) > 0):
        raise SparamError(f"{path}: frequencies do not rise")
    s = np.empty((len(freq), ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            column = columns[f"S_{i + 1}_{j + 1}"]
            s[:, i, j] = table[:, column] + 1j * table[:, column + 1]
    return freq, s


def check_span(freq, start, stop, points=None, tolerance=1e-6):
    """Raise SparamError unless freq runs from start to stop (and has the given count)."""
    if len(freq) == 0:
        raise SparamError("no frequency points")
    if abs(freq[0] - start) > tolerance * stop or abs(freq[-1] - stop) > tolerance * stop:
        raise SparamError(
            f"data runs from {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, "
            f"not {start / 1e9:.4g} to {stop / 1e9:.4g} GHz")
    if points is not None and len(freq) != points:
        raise SparamError(f"{len(freq)} frequency points, expected {points}")


def mixed_mode(s, plus=(0, 2), minus=(1, 3)):
    """Convert single-ended S (4 ports) to mixed mode.

    Logical port k is the pair (plus[k], minus[k]). Returns (sdd, scc), each [..., 2, 2].
    """
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (4, 4):
        raise SparamError(f"mixed mode needs 4 x 4 S-parameters, got {s.shape[-2:]}")
    transform = np.zeros((4, 4))
    for k in range(2):
        transform[k, plus[k]] = 1
        transform[k, minus[k]] = -1
        transform[2 + k, plus[k]] = 1
        transform[2 + k, minus[k]] = 1
    transform /= math.sqrt(2)
    smm = transform @ s @ transform.T
    return smm[..., :2, :2], smm[..., 2:, 2:]


def rollett(s2):
    """Rollett K and |delta| of two-port S-parameters [..., 2, 2]."""
    s2 = np.asarray(s2, dtype=complex)
    s11, s12 = s2[..., 0, 0], s2[..., 0, 1]
    s21, s22 = s2[..., 1, 0], s2[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(loop > 0, numerator / (2 * np.where(loop > 0, loop, 1)),
                     np.copysign(np.inf, numerator))
    return k, np.abs(delta)


def open_voltage_gain(s2, z0):
    """Voltage gain V2/V1 with port 2 open, from two-port S in reference z0 (Z21/Z11)."""
    s2 = np.asarray(s2, dtype=complex)
    identity = np.eye(2)
    z = z0 * (identity + s2) @ np.linalg.inv(identity - s2)
    return z[..., 1, 0] / z[..., 0, 0]


def summary(freq, s, gain_hz, z0=50.0):
    """Stability and gain figures of a differential amplifier from its 4-port S.

    Ports 1 and 2 are the inputs (plus, minus), 3 and 4 the outputs.
    """
    sdd, scc = mixed_mode(s)
    k_dd, delta_dd = rollett(sdd)
    k_cc, _ = rollett(scc)
    worst = int(np.argmin(k_dd))
    sdd21_db = 20 * np.log10(np.abs(sdd[:, 1, 0]))
    vgain_db = 20 * np.log10(np.abs(open_voltage_gain(sdd, 2 * z0)))
    return {
        "k_min": float(k_dd[worst]),
        "k_min_hz": float(freq[worst]),
        "delta_max": float(np.max(delta_dd)),
        "k_cm_min": float(np.min(k_cc)),
        "gain_db": float(at_frequency(freq, sdd21_db, gain_hz)),
        "vgain_db": float(at_frequency(freq, vgain_db, gain_hz)),
    }


def at_frequency(freq, values, target):
    """Value at target, linear between the two nearest points."""
    if not freq[0] <= target <= freq[-1]:
        raise SparamError(f"{target / 1e9:.4g} GHz lies outside the data")
    return np.interp(target, freq, values)
