import math

import numpy as np
import pytest

from gaymix.trim import TrimError, walk_code


class Gains:
    def __init__(self, table):
        self.table = list(table)
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table[code]


UNEVEN = [-4.0, -2.5, -1.8, 0.0, 0.4, 1.9, 2.2, 4.0]
DYADIC = [-3.5, -2.25, -1.5, 0.0, 0.5, 1.75, 2.0, 3.25]  # midpoints are exact in binary
FLAT = [0.0, 1.0, 1.0, 1.0, 2.0, 3.0, 3.0, 4.0]


def bisection(table, target):
    """The search that the walk replaces: first code reaching target, then the nearer of it and the code below."""
    lower, upper = 0, len(table) - 1
    while lower < upper:
        middle = (lower + upper) // 2
        if table[middle] < target:
            lower = middle + 1
        else:
            upper = middle
    if lower > 0 and abs(table[lower - 1] - target) <= abs(table[lower] - target):
        lower -= 1
    return lower


def nearest(table, target):
    return min(range(len(table)), key=lambda code: (abs(table[code] - target), code))


def known_targets(table):
    """Below code 0, above code 7, on every code, every exact tie, and each code as the answer from both sides."""
    targets = [table[0] - 1.0, table[-1] + 1.0, *table]
    for gain_a, gain_b in zip(table, table[1:]):
        if gain_b > gain_a:
            middle = (gain_a + gain_b) / 2
            targets += [middle, gain_a + (middle - gain_a) / 2, middle + (gain_b - middle) / 2]
    return targets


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
    result = walk_code(gains, target)
    assert result.code == code
    assert result.gain == UNEVEN[code]
    assert result.tried[code] == UNEVEN[code]


@pytest.mark.parametrize("table", [UNEVEN, DYADIC, FLAT], ids=["uneven", "dyadic", "flat"])
def test_same_code_as_bisection_on_known_curves(table):
    answers = set()
    for target in known_targets(table):
        for start in range(8):
            code = walk_code(Gains(table), target, start=start).code
            assert code == bisection(table, target), (target, start)
        answers.add(code)
    assert answers == (set(range(8)) if table is not FLAT else {0, 1, 3, 4, 5, 6, 7})


@pytest.mark.parametrize("table", [UNEVEN, DYADIC], ids=["uneven", "dyadic"])
def test_rising_curves_give_the_nearest_code(table):
    for target in known_targets(table):
        assert walk_code(Gains(table), target).code == nearest(table, target), target


def test_exact_ties_go_to_the_lower_code():
    for code in range(7):
        middle = (DYADIC[code] + DYADIC[code + 1]) / 2
        assert middle - DYADIC[code] == DYADIC[code + 1] - middle
        assert walk_code(Gains(DYADIC), middle).code == code == bisection(DYADIC, middle)
    assert walk_code(Gains([0.0, 1.0, 2.0, 3.0]), 1.5, high=3).code == 1


def test_flat_steps():
    assert walk_code(Gains(FLAT), 1.0).code == 1
    assert walk_code(Gains(FLAT), 3.0).code == 5
    assert walk_code(Gains(FLAT), 1.5).code == 3  # the tie is between codes 3 and 4, as in the bisection


def test_same_code_as_bisection_on_random_curves():
    rng = np.random.default_rng(7)
    for _ in range(300):
        table = list(np.cumsum(rng.uniform(0.05, 1.5, 8)) - 4)
        target = rng.uniform(-5, 8)
        assert walk_code(Gains(table), target).code == bisection(table, target) == nearest(table, target)


def test_two_evaluations_from_code_2_to_code_4():
    for target in np.linspace(UNEVEN[2], UNEVEN[4], 23)[1:]:
        gains = Gains(UNEVEN)
        walk_code(gains, target)
        assert sorted(gains.calls) in ([2, 3], [3, 4])


def test_each_code_evaluated_once():
    for target in np.linspace(-5, 5, 41):
        gains = Gains(UNEVEN)
        result = walk_code(gains, target)
        assert len(gains.calls) == len(set(gains.calls)) <= 5
        assert set(result.tried) == set(gains.calls)
        assert 3 in result.tried and result.code in result.tried


def test_code_range():
    table = [10.0, 11.0, 12.0, 13.0, 14.0, 15.0]
    result = walk_code(Gains(table), 12.4, low=2, high=5)
    assert result.code == 2
    assert all(2 <= code <= 5 for code in result.tried)


def test_falling_gain_is_caught():
    with pytest.raises(TrimError, match="falls with code"):
        walk_code(Gains([0.0, 1.0, 2.0, 3.0, 2.5, 5.0, 6.0, 7.0]), 4.0)
    with pytest.raises(TrimError, match="falls with code"):
        walk_code(Gains([0.0, 1.0, 2.5, 2.0, 4.0, 5.0, 6.0, 7.0]), 1.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("where, target", [(3, 0.0), (4, 0.3), (2, -2.0)])
def test_non_finite_gain(bad, where, target):
    table = list(UNEVEN)
    table[where] = bad
    with pytest.raises(TrimError, match="non-finite"):
        walk_code(Gains(table), target)


def test_bad_target_range_and_start():
    with pytest.raises(TrimError):
        walk_code(Gains(UNEVEN), math.nan)
    with pytest.raises(TrimError):
        walk_code(Gains(UNEVEN), 0.0, low=5, high=2)
    with pytest.raises(TrimError):
        walk_code(Gains(UNEVEN), 0.0, start=8)
