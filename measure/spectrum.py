"""Carrier, harmonics and envelope of a transient record written by ngspice."""

import math

import numpy as np


class WaveformError(ValueError):
    """The waveform file is missing, truncated, garbled or too short."""


def read_waveform(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time vector and one array per requested vector name.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from error
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last line is cut off")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    header = lines[0]
    if header[0] != "time":
        raise WaveformError(f"{path}: the header does not start with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column for {', '.join(missing)}")

    width = len(header)
    for number, row in enumerate(lines[1:], 2):
        if len(row) != width:
            raise WaveformError(f"{path}: line {number} has {len(row)} columns, not {width}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: a value is not a number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")

    time = table[:, 0]
    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    table = table[keep]
    return table[:, 0], [table[:, header.index(name)] for name in names]


def uniform(time, value, start, stop, step):
    """Linear resampling of one record on a uniform grid from start to stop."""
    # rounding in start + periods / frequency may overshoot the record by far less than a step
    slack = 1e-3 * step
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(
            f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    count = int(round((stop - start) / step)) + 1
    grid = np.clip(start + step * np.arange(count), time[0], time[-1])
    return grid, np.interp(grid, time, value)


def rising_crossings(time, value):
    """Times where the record crosses its own mean going up, linearly interpolated."""
    centred = value - np.mean(value)
    index = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    fraction = -centred[index] / (centred[index + 1] - centred[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fundamental(time, value, start, stop):
    """Frequency of a periodic record between start and stop, from its rising crossings."""
    window = (time >= start) & (time <= stop)
    crossings = rising_crossings(time[window], value[window])
    if len(crossings) < 3:
        raise WaveformError(f"fewer than 3 cycles between {start:.4g} and {stop:.4g} s")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def harmonic(time, value, frequency, start, periods, points=64):
    """Complex amplitude (peak) at frequency over a whole number of its periods from start."""
    step = 1.0 / (frequency * points)
    grid, sample = uniform(time, value, start, start + periods / frequency, step)
    # rectangle rule over whole periods, last point dropped: exact for harmonics
    phase = np.exp(-2j * math.pi * frequency * (grid[:-1] - start))
    return 2.0 * np.mean(sample[:-1] * phase)


def power_dbm(amplitude, load=50.0):
    """Power of a sine of the given peak amplitude into the load, in dBm."""
    watts = abs(amplitude) ** 2 / (2.0 * load)
    if watts <= 0:
        return -math.inf
    return 10.0 * math.log10(watts / 1e-3)


def spectrum(time, output, reference, stop, periods, load=50.0):
    """Carrier and spurs of a doubler output, with the oscillator seen at reference.

    The fundamental comes from the reference record over the last `periods` of it
    before stop, and the output is cut to exactly that many fundamental periods.
    """
    guess = fundamental(time, reference, time[0], stop)
    start = stop - periods / guess
    frequency = fundamental(time, reference, start, stop)
    start = stop - periods / frequency
    levels = {}
    for order in (1, 2, 3):
        amplitude = harmonic(time, output, order * frequency, start, periods * order)
        levels[order] = power_dbm(amplitude, load)
    return {
        "f_osc_hz": frequency,
        "f_out_hz": 2.0 * frequency,
        "p_out_dbm": levels[2],
        "spur30_dbc": levels[1] - levels[2],
        "spur90_dbc": levels[3] - levels[2],
        "p1_dbm": levels[1],
        "p3_dbm": levels[3],
    }


def envelope(time, value, frequency, order, start, stop):
    """Peak amplitude at order x frequency over each fundamental period from start to stop.

    Returns the centre time of each period and the amplitude there.
    """
    count = int((stop - start) * frequency)
    if count < 1:
        raise WaveformError("the envelope window holds no whole period")
    centres, amplitudes = [], []
    for index in range(count):
        begin = start + index / frequency
        amplitudes.append(abs(harmonic(time, value, order * frequency, begin, order)))
        centres.append(begin + 0.5 / frequency)
    return np.array(centres), np.array(amplitudes)


def turn_on_time(centres, amplitudes, final, fraction=0.9):
    """Time after which the envelope stays at or above fraction x final to the end."""
    below = np.nonzero(amplitudes < fraction * final)[0]
    if len(below) == 0:
        return centres[0]
    index = below[-1]
    if index + 1 >= len(centres):
        raise WaveformError(f"the envelope ends under {fraction:.0%} of {final:.4g}")
    return centres[index + 1]


def period_average(time, value, period, step):
    """The record averaged over a sliding window of one period, on a uniform grid."""
    grid, sample = uniform(time, value, time[0], time[-1], step)
    width = int(round(period / step))
    if width < 1 or width > len(sample):
        raise WaveformError(f"a {period:.4g} s window does not fit the record")
    kernel = np.ones(width) / width
    # centred window; the ends keep a shorter one
    average = np.convolve(sample, kernel, mode="same")
    weight = np.convolve(np.ones_like(sample), kernel, mode="same")
    return grid, average / weight


def last_outside(time, value, final, tolerance):
    """Last time the record lies outside final x (1 +- tolerance), or its start if it never does."""
    band = abs(final) * tolerance
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    if index + 1 >= len(time):
        raise WaveformError("the record ends outside its settling band")
    return time[index + 1]


def edge_time(time, value, level):
    """First time a record rises through level, linearly interpolated."""
    above = np.nonzero(value >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise WaveformError(f"the record never rises through {level:.4g}")
    index = above[0]
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def nearest_code(frequencies, target):
    """The trim code whose frequency lies nearest the target; codes are dict keys."""
    if not frequencies:
        raise WaveformError("no trim code has a frequency")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target))


def peak(values):
    """The largest of named values, with its name."""
    if not values:
        raise WaveformError("no value to take the peak of")
    name = max(sorted(values), key=lambda key: values[key])
    return values[name], name
