"""The chain bench's bisection for the trim code, on made-up frequency tables."""

import itertools
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from chain import BenchError, bisect_code  # noqa: E402
from measure.spectrum import nearest_code  # noqa: E402

# doubled frequencies (GHz) of codes 0 to 3, falling as the code rises, with the target 61 GHz
# inside and beyond both ends
TABLES = [
    (63.3, 61.6, 59.8, 58.4),
    (60.9, 59.2, 57.5, 56.1),
    (66.3, 64.6, 62.9, 61.5),
    (70.0, 68.0, 66.0, 64.0),
    (58.0, 56.0, 54.0, 52.0),
    (61.9, 61.1, 60.2, 59.0),
]


def search(table):
    asked = []

    def frequency(code):
        asked.append(code)
        return table[code]

    return bisect_code(frequency), asked


@pytest.mark.parametrize("table", TABLES)
def test_bisection_finds_the_nearest_code(table):
    frequencies, asked = search(table)
    every = dict(enumerate(table))
    assert nearest_code(frequencies, 61.0) == nearest_code(every, 61.0)
    assert len(asked) in (2, 3)
    assert len(set(asked)) == len(asked)


def test_every_target_between_and_beyond_the_codes():
    table = (63.3, 61.6, 59.8, 58.4)
    for target in (57.0, 58.4, 59.1, 60.7, 61.6, 62.45, 64.0):
        frequencies = bisect_code(lambda code: table[code], target=target)
        assert nearest_code(frequencies, target) == nearest_code(dict(enumerate(table)), target)


def test_a_trim_that_does_not_fall_fails():
    with pytest.raises(BenchError):
        search((58.4, 59.8, 61.6, 63.3))


def test_a_search_that_passes_saw_falling_frequencies():
    # the guard sees only the codes run: on any order of the four frequencies, a search that
    # passes has run codes whose frequencies fall
    for table in itertools.permutations((63.3, 61.6, 59.8, 58.4)):
        try:
            frequencies, _ = search(table)
        except BenchError:
            continue
        codes = sorted(frequencies)
        assert all(frequencies[a] > frequencies[b] for a, b in zip(codes, codes[1:]))
