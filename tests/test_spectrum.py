import math
from pathlib import Path

import numpy as np
import pytest

from measure import spectrum
from measure.spectrum import WaveformError

CASES = Path(__file__).parent / "cases"
ZERO_DBM = math.sqrt(2 * 50 * 1e-3)


def write_case(name, time, columns):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{value:.12e}" for value in [moment] + [columns[n][index] for n in names]) + "\n")
    return path


def ragged_time(stop, step, seed=7):
    # uneven steps, as a simulator's are
    generator = np.random.default_rng(seed)
    steps = step * (0.6 + 0.8 * generator.random(int(stop / step * 1.2)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def doubler_case(name, f_osc=30.37e9, carrier=ZERO_DBM, spur30_dbc=-17.0, spur90_dbc=-25.0, stop=2e-9):
    time = ragged_time(stop, 0.25e-12)
    spur30 = carrier * 10 ** (spur30_dbc / 20)
    spur90 = carrier * 10 ** (spur90_dbc / 20)
    output = (carrier * np.sin(2 * math.pi * 2 * f_osc * time + 0.3)
              + spur30 * np.sin(2 * math.pi * f_osc * time + 1.1)
              + spur90 * np.sin(2 * math.pi * 3 * f_osc * time - 0.7))
    reference = 0.4 * np.sin(2 * math.pi * f_osc * time)
    return write_case(name, time, {"rfout": output, "vosc": reference})


def test_tone_power_and_frequency():
    path = doubler_case("tone.txt", spur30_dbc=-60, spur90_dbc=-60)
    time, (output, reference) = spectrum.read_waveform(path, ["rfout", "vosc"])
    result = spectrum.spectrum(time, output, reference, stop=time[-1], periods=30)
    assert result["p_out_dbm"] == pytest.approx(0.0, abs=0.1)
    assert result["f_out_hz"] == pytest.approx(2 * 30.37e9, rel=1e-4)
    assert result["f_osc_hz"] == pytest.approx(30.37e9, rel=1e-4)


def test_off_bin_spurs_read_true():
    # 30.37 GHz sits off every 1 GHz bin of a 1 ns record
    path = doubler_case("spurs.txt", spur30_dbc=-17.0, spur90_dbc=-23.0)
    time, (output, reference) = spectrum.read_waveform(path, ["rfout", "vosc"])
    result = spectrum.spectrum(time, output, reference, stop=time[-1], periods=30)
    assert result["spur30_dbc"] == pytest.approx(-17.0, abs=0.2)
    assert result["spur90_dbc"] == pytest.approx(-23.0, abs=0.2)
    assert result["p_out_dbm"] == pytest.approx(0.0, abs=0.1)


def test_strong_spur_reads_positive():
    path = doubler_case("strong30.txt", carrier=ZERO_DBM / 4, spur30_dbc=12.04, spur90_dbc=-30)
    time, (output, reference) = spectrum.read_waveform(path, ["rfout", "vosc"])
    result = spectrum.spectrum(time, output, reference, stop=time[-1], periods=30)
    assert result["p_out_dbm"] == pytest.approx(-12.04, abs=0.1)
    assert result["spur30_dbc"] == pytest.approx(12.04, abs=0.2)
    assert result["p1_dbm"] == pytest.approx(0.0, abs=0.1)


def test_turn_on_from_the_rising_edge():
    f_osc, start, tau = 30.5e9, 0.7e-9, 0.5e-9
    time = ragged_time(4e-9, 0.25e-12)
    grow = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    output = ZERO_DBM * grow * np.sin(2 * math.pi * 2 * f_osc * time)
    # enable rises at 0.2 ns and falls again at 3.5 ns
    enable = np.interp(time, [0, 0.19e-9, 0.21e-9, 3.49e-9, 3.51e-9, 4e-9], [0, 0, 1.2, 1.2, 0, 0])
    path = write_case("envelope.txt", time, {"rfout": output, "en": enable})
    time, (output, enable) = spectrum.read_waveform(path, ["rfout", "en"])

    edge = spectrum.edge_time(time, enable, 0.6)
    assert edge == pytest.approx(0.2e-9, abs=1e-12)
    centres, amplitudes = spectrum.envelope(time, output, f_osc, 2, 0.0, 3.4e-9)
    final = ZERO_DBM * (1 - math.exp(-(3.4e-9 - start) / tau))
    turn_on = spectrum.turn_on_time(centres, amplitudes, final) - edge
    # 90 % of that final value, one 30.5 GHz period of resolution
    expected = start + tau * math.log(1 / (1 - 0.9 * (1 - math.exp(-(3.4e-9 - start) / tau)))) - 0.2e-9
    assert turn_on == pytest.approx(expected, abs=1 / f_osc)


def overshoot_envelope():
    # up to 1.3 at 1 ns, down to 0.8 at 2.5 ns, settled at 1.0 from 4 ns
    time = np.arange(0, 6e-9, 1 / 30.5e9)
    amplitude = np.interp(time, [0, 0.5e-9, 1e-9, 2.5e-9, 4e-9, 6e-9], [0, 0.5, 1.3, 0.8, 1.0, 1.0])
    return time, amplitude


def test_turn_on_waits_for_a_late_dip():
    centres, amplitudes = overshoot_envelope()
    turn_on = spectrum.turn_on_time(centres, amplitudes, 1.0)
    # the dip stays under 0.9 until 2.5 ns + (0.9 - 0.8) / 0.2 x 1.5 ns = 3.25 ns
    assert turn_on == pytest.approx(3.25e-9, abs=1 / 30.5e9)
    # a first-crossing reading would give about 0.45 ns
    assert turn_on > 3e-9


def test_turn_on_of_an_envelope_still_rising_fails():
    time = np.arange(0, 6e-9, 1 / 30.5e9)
    rising = 1 - np.exp(-time / 4e-9)
    # read against a final value the record never reaches
    with pytest.raises(WaveformError, match="ends under"):
        spectrum.turn_on_time(time, rising, 1.2)
    # against its own last value: 90 % of 1 - exp(-5.97 / 4) is reached at 4.79 ns
    expected = -4e-9 * math.log(1 - 0.9 * (1 - math.exp(-time[-1] / 4e-9)))
    assert spectrum.turn_on_time(time, rising, rising[-1]) == pytest.approx(expected, abs=1 / 30.5e9)


def test_period_average_removes_the_ripple():
    time = ragged_time(2e-9, 0.25e-12)
    line = 0.6 + 0.05 * np.sin(2 * math.pi * 61e9 * time)
    grid, average = spectrum.period_average(time, line, 1 / 61e9, 0.05e-12)
    inner = (grid > 0.1e-9) & (grid < 1.9e-9)
    assert np.max(np.abs(average[inner] - 0.6)) < 1e-3
    with pytest.raises(WaveformError, match="does not fit"):
        spectrum.period_average(time, line, 3e-9, 0.05e-12)


def test_nearest_code_in_either_order():
    ascending = {0: 64.2, 1: 62.0, 2: 59.9, 3: 57.8}
    descending = dict(reversed(list(ascending.items())))
    assert spectrum.nearest_code(ascending, 61.0) == 1
    assert spectrum.nearest_code(descending, 61.0) == 1
    assert spectrum.nearest_code({3: 60.4, 0: 66.0}, 61.0) == 3
    assert spectrum.nearest_code({0: 66.0, 3: 60.4}, 61.0) == 3


def test_peak_in_either_order():
    assert spectrum.peak({"xq1": 1.2, "xq2": 1.5}) == (1.5, "xq2")
    assert spectrum.peak({"xq2": 1.5, "xq1": 1.2}) == (1.5, "xq2")
    assert spectrum.peak({"xq2": -0.5, "xq1": -0.2}) == (-0.2, "xq1")


def test_truncated_file_fails():
    path = doubler_case("truncated.txt")
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(WaveformError, match="cut off|columns"):
        spectrum.read_waveform(path, ["rfout", "vosc"])


def test_short_record_fails():
    path = doubler_case("short.txt", stop=0.5e-9)
    time, (output, reference) = spectrum.read_waveform(path, ["rfout", "vosc"])
    with pytest.raises(WaveformError):
        spectrum.spectrum(time, output, reference, stop=time[-1], periods=30)


def test_corrupt_file_fails():
    path = doubler_case("corrupt.txt")
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="not a number"):
        spectrum.read_waveform(path, ["rfout", "vosc"])


def test_missing_file_and_column_fail():
    with pytest.raises(WaveformError, match="cannot read"):
        spectrum.read_waveform(CASES / "absent.txt", ["rfout"])
    path = doubler_case("columns.txt")
    with pytest.raises(WaveformError, match="no column"):
        spectrum.read_waveform(path, ["rfout", "vbase"])


def test_settling_band_from_above_and_below():
    time = np.linspace(0, 4e-9, 4001)
    tau = 0.3e-9
    # 2 % band around 1.0: exp(-t / tau) = 0.02 at t = tau ln 50
    expected = tau * math.log(50)
    rising = 1 - np.exp(-time / tau)
    falling = 1 + 0.5 * np.exp(-time / tau)
    assert spectrum.last_outside(time, rising, 1.0, 0.02) == pytest.approx(expected, abs=2e-12)
    assert spectrum.last_outside(time, falling, 1.0, 0.02) == pytest.approx(tau * math.log(25), abs=2e-12)
    assert spectrum.last_outside(time, np.ones_like(time), 1.0, 0.02) == 0.0
    with pytest.raises(WaveformError, match="ends outside"):
        spectrum.last_outside(time, rising, 2.0, 0.02)


def test_turn_on_against_the_settled_amplitude():
    # fast build-up, then an 11 ns thermal tail that still has 0.38 dB to come at 20 ns
    period = 1 / 30.5e9
    time = np.arange(0, 20e-9, period)
    tail = (1 - 10 ** (-0.38 / 20)) / math.exp(-20 / 11)
    envelope = (1 - np.exp(-time / 0.4e-9)) * (1 - tail * np.exp(-time / 11e-9))
    assert 20 * math.log10(envelope[-1]) == pytest.approx(-0.38, abs=0.01)

    # 90 % of the settled amplitude (1.0), by bisection on the same function
    low, high = 1e-9, 20e-9
    for _ in range(60):
        middle = (low + high) / 2
        value = (1 - math.exp(-middle / 0.4e-9)) * (1 - tail * math.exp(-middle / 11e-9))
        low, high = (middle, high) if value < 0.9 else (low, middle)
    assert low == pytest.approx(10.67e-9, abs=0.05e-9)
    assert spectrum.turn_on_time(time, envelope, 1.0) == pytest.approx(low, abs=period)

    # against its own 20 ns value the reading comes 3.6 ns early
    early = spectrum.turn_on_time(time, envelope, envelope[-1])
    assert early == pytest.approx(7.08e-9, abs=0.05e-9)
    assert low - early > 3e-9
