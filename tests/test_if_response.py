import pytest

from gaymix.if_response import IF_FREQUENCIES_HZ, grid_hz, window_periods


@pytest.mark.parametrize("if_hz, periods, base", [
    (66e6, 1, 66e6), (132e6, 1, 132e6), (198e6, 1, 66e6), (264e6, 2, 264e6),
    (330e6, 1, 66e6), (396e6, 1, 132e6), (462e6, 4, 462e6), (528e6, 4, 528e6),
])
def test_windows(if_hz, periods, base):
    assert window_periods(if_hz) == (periods, base)
    assert periods / base >= 2 / 264e6 - 1e-18


def test_band():
    assert [round(if_hz / 1e6) for if_hz in IF_FREQUENCIES_HZ] == [66, 132, 198, 264, 330, 396, 462, 528]


@pytest.mark.parametrize("if_hz", [66.5, 0.0, 3.696e9])
def test_bad_if_fails(if_hz):
    with pytest.raises(ValueError, match="whole hertz below the LO"):
        grid_hz(if_hz)
