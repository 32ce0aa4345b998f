import math

import numpy as np
import pytest

from gaymix.trim import TrimError, bisect_code


class Gains:
    def __init__(self, table):
        self.table = list(table)
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table[code]


UNEVEN = [-4.0, -2.5, -1.8, 0.0, 0.4, 1.9, 2.2, 4.0]


def nearest(table, target):
    return min(range(len(table)), key=lambda code: (abs(table[code] - target), code))


@pytest.mark.parametrize(
    "target, code",
    [
        (0.15, 3),  # nearer the lower neighbour
        (0.3, 4),  # nearer the upper neighbour
        (2.0, 5),
        (2.15, 6),
        (-2.2, 1),
        (-2.0, 2),
        (-9.0, 0),
        (9.0, 7),
    ],
)
def test_nearest_code(target, code):
    gains = Gains(UNEVEN)
    result = bisect_code(gains, target)
    assert result.code == code
    assert result.gain == UNEVEN[code]
    assert result.tried[code] == UNEVEN[code]


def test_tie_goes_to_lower_code():
    assert bisect_code(Gains(UNEVEN), 0.2).code == 3
    assert bisect_code(Gains([0.0, 1.0, 2.0, 3.0]), 1.5, high=3).code == 1


def test_few_evaluations_each_once():
    for target in np.linspace(-5, 5, 41):
        gains = Gains(UNEVEN)
        result = bisect_code(gains, target)
        assert len(gains.calls) == len(set(gains.calls)) <= 4
        assert set(result.tried) == set(gains.calls)


def test_matches_exhaustive_search():
    rng = np.random.default_rng(7)
    for _ in range(300):
        table = list(np.cumsum(rng.uniform(0.05, 1.5, 8)) - 4)
        target = rng.uniform(-5, 8)
        assert bisect_code(Gains(table), target).code == nearest(table, target)


def test_code_range():
    table = [10.0, 11.0, 12.0, 13.0, 14.0, 15.0]
    result = bisect_code(Gains(table), 12.4, low=2, high=5)
    assert result.code == 2
    assert all(2 <= code <= 5 for code in result.tried)


def test_falling_gain_is_caught():
    with pytest.raises(TrimError, match="falls with code"):
        bisect_code(Gains([0.0, 1.0, 2.0, 3.0, 2.5, 5.0, 6.0, 7.0]), 4.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_gain(bad):
    table = list(UNEVEN)
    table[3] = bad
    with pytest.raises(TrimError, match="non-finite"):
        bisect_code(Gains(table), 0.0)


def test_bad_target_and_range():
    with pytest.raises(TrimError):
        bisect_code(Gains(UNEVEN), math.nan)
    with pytest.raises(TrimError):
        bisect_code(Gains(UNEVEN), 0.0, low=5, high=2)
