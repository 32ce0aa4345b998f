import numpy as np
import pytest

from gaymix.measure import MeasureError, average, crossings, maximum, minimum


def ramp_and_sine():
    time = np.linspace(0.0, 1.0, 1001)
    return time, 2.0 * time, np.sin(2 * np.pi * 3 * time)


def test_average_of_ramp_and_of_whole_sine_periods():
    time, ramp, sine = ramp_and_sine()
    assert average(time, ramp, 0.0, 1.0) == pytest.approx(1.0, abs=1e-12)
    assert average(time, ramp, 0.25, 0.75) == pytest.approx(1.0, abs=1e-12)
    assert average(time, ramp + 0.5 * sine, 0.0, 1.0) == pytest.approx(1.0, abs=1e-4)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 0.0])
    assert maximum(time, values, 0.5, 1.5) == pytest.approx(10.0)
    assert minimum(time, values, 0.5, 1.5) == pytest.approx(5.0)
    assert minimum(time, values, 0.25, 1.0) == pytest.approx(2.5)


def test_extremes_pick_the_right_side_in_both_orders():
    time = np.linspace(0.0, 1.0, 101)
    low_first = np.where(time < 0.5, -1.0, 3.0)
    high_first = np.where(time < 0.5, 3.0, -1.0)
    for values in (low_first, high_first):
        assert minimum(time, values, 0.0, 1.0) == -1.0
        assert maximum(time, values, 0.0, 1.0) == 3.0


def test_crossings_of_a_sine():
    time, _, sine = ramp_and_sine()
    found = crossings(time, sine, 0.01, 0.99)
    assert len(found) == 5
    assert found == pytest.approx([1 / 6, 2 / 6, 3 / 6, 4 / 6, 5 / 6], abs=1e-6)


def test_crossings_of_a_falling_line_are_not_mirrored():
    time = np.array([0.0, 1.0])
    assert crossings(time, np.array([3.0, -1.0]), 0.0, 1.0) == pytest.approx([0.75])
    assert crossings(time, np.array([-1.0, 3.0]), 0.0, 1.0) == pytest.approx([0.25])


@pytest.mark.parametrize("call", [
    lambda time, values: average(time, values, 0.5, 2.0),
    lambda time, values: minimum(time, values, -0.1, 0.5),
    lambda time, values: maximum(time, values, 0.6, 0.6),
    lambda time, values: average(time, values[:-1], 0.0, 0.5),
    lambda time, values: average(time, np.where(time > 0.2, np.nan, values), 0.0, 0.5),
])
def test_bad_windows_and_inputs_fail(call):
    time, ramp, _ = ramp_and_sine()
    with pytest.raises(MeasureError):
        call(time, ramp)
