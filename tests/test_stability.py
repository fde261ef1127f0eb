import math

import numpy as np
import pytest

from measure.stability import TransferError, damping, phase_margin, read_transfer

from test_spectrum import CASES


def second_order(frequency, zeta, natural=1e9):
    s = 2j * math.pi * frequency
    w = 2 * math.pi * natural
    return w ** 2 / (s ** 2 + 2 * zeta * w * s + w ** 2)


def write_transfer(name, frequency, transfer):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    with open(path, "w") as handle:
        handle.write("frequency hr hi\n")
        for f, h in zip(frequency, transfer):
            handle.write(f"{f:.12e} {h.real:.12e} {h.imag:.12e}\n")
    return path


@pytest.mark.parametrize("zeta", [0.2, 0.35, 0.5])
def test_damping_and_margin_of_a_known_loop(zeta):
    frequency = np.logspace(7, 11, 2001)
    path = write_transfer(f"loop{zeta}.txt", frequency, second_order(frequency, zeta))
    frequency, magnitude = read_transfer(path)
    peaking = magnitude.max() / magnitude[0]
    assert damping(peaking) == pytest.approx(zeta, rel=0.01)
    # the classic unity-feedback second-order loop
    expected = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    assert phase_margin(peaking) == pytest.approx(expected, abs=0.5)


def test_margin_falls_with_peaking_in_either_order():
    low, high = phase_margin(1.2), phase_margin(2.5)
    assert low > high
    assert phase_margin(2.5) < phase_margin(1.2)
    # zeta 0.5 gives 1.155 of peaking and about 51.8 degrees
    assert phase_margin(1 / (2 * 0.5 * math.sqrt(1 - 0.25))) == pytest.approx(51.8, abs=0.2)


def test_no_peaking_is_the_flat_response_bound():
    assert phase_margin(1.0) == pytest.approx(65.5, abs=0.1)
    assert phase_margin(0.95) == pytest.approx(65.5, abs=0.1)


def test_garbled_and_short_transfers_fail():
    frequency = np.logspace(7, 11, 200)
    path = write_transfer("garbled.txt", frequency, second_order(frequency, 0.3))
    lines = path.read_text().splitlines(keepends=True)
    lines[50] = "1.0e9 abc 2.0\n"
    path.write_text("".join(lines))
    with pytest.raises(TransferError):
        read_transfer(path)
    short = write_transfer("short_transfer.txt", frequency[:20], second_order(frequency[:20], 0.3))
    with pytest.raises(TransferError, match="no whole"):
        read_transfer(short)
    with pytest.raises(TransferError, match="cannot read"):
        read_transfer(CASES / "absent_transfer.txt")
