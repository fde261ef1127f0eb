import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.sparam import (SparamError, check_span, mixed_mode, open_voltage_gain,
                            read_wrdata, rollett, summary)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * math.radians(degrees))


def matched_lines(loss, degrees):
    """Two matched lines, port 1 to 3 and port 2 to 4, each with |S21| = loss."""
    s = np.zeros((4, 4), dtype=complex)
    through = polar(loss, -degrees)
    s[2, 0] = s[0, 2] = s[3, 1] = s[1, 3] = through
    return s


def write_wrdata(name, freq, s, cut=None):
    names = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    lines = ["frequency " + " ".join(f"{n} {n}" for n in names)]
    for f, matrix in zip(freq, s):
        values = [f"{f:.10e}"]
        for i in range(4):
            for j in range(4):
                values += [f"{matrix[i, j].real:.10e}", f"{matrix[i, j].imag:.10e}"]
        lines.append(" ".join(values))
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = text[:cut]
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# known answers

def test_lossless_lines_sit_on_the_stability_edge():
    sdd, scc = mixed_mode(matched_lines(1.0, 40))
    k, delta = rollett(sdd)
    assert abs(sdd[1, 0] - polar(1, -40)) < 1e-12
    assert abs(sdd[0, 0]) < 1e-12
    assert k == pytest.approx(1.0, abs=1e-12)
    assert delta == pytest.approx(1.0, abs=1e-12)
    k_cm, _ = rollett(scc)
    assert k_cm == pytest.approx(1.0, abs=1e-12)


def test_lossy_lines():
    # K = (1 + a^4) / (2 a^2) and |delta| = a^2 for a matched line of |S21| = a
    sdd, _ = mixed_mode(matched_lines(0.5, 75))
    k, delta = rollett(sdd)
    assert k == pytest.approx(2.125, rel=1e-9)
    assert delta == pytest.approx(0.25, rel=1e-9)


def test_textbook_fet():
    # GaAs FET at 1.9 GHz (Pozar, Microwave Engineering, stability example): K 0.607, |delta| 0.696
    s2 = np.array([[polar(0.894, -60.6), polar(0.020, 62.4)],
                   [polar(3.122, 123.6), polar(0.781, -27.6)]])
    k, delta = rollett(s2)
    assert k == pytest.approx(0.607, abs=0.002)
    assert delta == pytest.approx(0.696, abs=0.002)


def test_differential_and_common_gain_have_the_right_sign():
    gain = 0.25
    s = np.zeros((4, 4), dtype=complex)
    s[2, 0], s[3, 0], s[2, 1], s[3, 1] = gain, -gain, -gain, gain
    sdd, scc = mixed_mode(s)
    assert sdd[1, 0] == pytest.approx(2 * gain)
    assert abs(scc[1, 0]) < 1e-12

    s[3, 0], s[2, 1] = gain, gain
    sdd, scc = mixed_mode(s)
    assert abs(sdd[1, 0]) < 1e-12
    assert scc[1, 0] == pytest.approx(2 * gain)


def test_open_voltage_gain():
    # S21 = 5 in 50 ohm with matched ports is Z11 = 50, Z21 = 500
    s2 = np.array([[0, 0], [5, 0]], dtype=complex)
    assert open_voltage_gain(s2, 50.0) == pytest.approx(10.0)


def test_unilateral_gives_infinite_k():
    s2 = np.array([[0.3, 0], [2, 0.4]], dtype=complex)
    k, delta = rollett(s2)
    assert k == math.inf
    assert delta == pytest.approx(0.12)


# least K and greatest delta, in both orders

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_picks_the_worst_point(order):
    lossy, lossless = matched_lines(0.5, 30), matched_lines(0.9, 30)
    pair = [lossy, lossless]
    s = np.array([pair[order[0]], pair[order[1]]])
    freq = np.array([1e9, 2e9])
    figures = summary(freq, s, 1.5e9)
    assert figures["k_min"] == pytest.approx((1 + 0.9 ** 4) / (2 * 0.9 ** 2))
    assert figures["k_min_hz"] == freq[order.index(1)]
    assert figures["delta_max"] == pytest.approx(0.81)
    assert figures["k_cm_min"] == pytest.approx(figures["k_min"])


# files

def test_file_round_trip():
    freq = np.linspace(1e9, 100e9, 199)
    s = np.array([matched_lines(0.5, 0.3 * n) for n in range(len(freq))])
    s[:, 0, 0] = 0.1 - 0.2j
    path = write_wrdata("sparam_good.dat", freq, s)
    got_freq, got_s = read_wrdata(path)
    check_span(got_freq, 1e9, 100e9, 199)
    assert np.allclose(got_freq, freq)
    assert np.allclose(got_s, s, atol=1e-9)


def test_missing_file_fails():
    with pytest.raises(SparamError):
        read_wrdata(os.path.join(CASES, "sparam_absent.dat"))


def test_truncated_line_fails():
    freq = np.linspace(1e9, 100e9, 199)
    s = np.array([matched_lines(0.5, 0)] * len(freq))
    full = write_wrdata("sparam_full.dat", freq, s)
    size = os.path.getsize(full)
    path = write_wrdata("sparam_cut.dat", freq, s, cut=size - 300)
    with pytest.raises(SparamError):
        read_wrdata(path)


def test_short_sweep_fails():
    freq = np.linspace(1e9, 50e9, 99)
    s = np.array([matched_lines(0.5, 0)] * len(freq))
    freq_read, _ = read_wrdata(write_wrdata("sparam_short.dat", freq, s))
    with pytest.raises(SparamError):
        check_span(freq_read, 1e9, 100e9, 199)


@pytest.mark.parametrize("text", [
    "",
    "frequency S_1_1\n1e9 0.1 0.2\n",
    "frequency S_1_1 S_1_1\n1e9 0.1 0.2\n",
    "time v(a) v(a)\n1e9 0.1 0.2\n",
])
def test_bad_header_fails(text):
    path = os.path.join(CASES, "sparam_header.dat")
    os.makedirs(CASES, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(SparamError):
        read_wrdata(path)


@pytest.mark.parametrize("bad", ["nan", "0.1x", "inf"])
def test_garbled_value_fails(bad):
    freq = np.array([1e9, 2e9])
    s = np.array([matched_lines(0.5, 0)] * 2)
    path = write_wrdata("sparam_garbled.dat", freq, s)
    with open(path) as handle:
        lines = handle.read().split("\n")
    fields = lines[2].split()
    fields[7] = bad
    lines[2] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    with pytest.raises(SparamError):
        read_wrdata(path)
