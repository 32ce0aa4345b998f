import math

import numpy as np
import pytest

from gaymix.compression import CompressionError, compression_point_dbm, intercept_dbm

A1, A3 = 3.0, -0.4  # y = a1 x + a3 x^3
A_1DB = math.sqrt(0.145 * abs(A1 / A3))
A_IIP3 = math.sqrt(4 / 3 * abs(A1 / A3))


def dbm(amplitude, ohms=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def cubic(x):
    return A1 * x + A3 * x ** 3


def tone_db(samples, bin_index):
    return 20 * math.log10(2 * abs(np.fft.rfft(samples)[bin_index]) / len(samples))


def test_cubic_one_db_point():
    phase = 2 * np.pi * np.arange(256) / 256
    levels = np.arange(dbm(0.05), dbm(2.0), 0.5)
    gains = [tone_db(cubic(10 ** ((level - dbm(1.0)) / 20) * np.cos(phase)), 1) - level for level in levels]
    assert compression_point_dbm(levels, gains) == pytest.approx(dbm(A_1DB), abs=0.02)


def test_cubic_intercept():
    amplitude = A_IIP3 / 100
    phase = 2 * np.pi * np.arange(512) / 512
    output = cubic(amplitude * (np.cos(8 * phase) + np.cos(9 * phase)))
    for fundamental, im3 in ((8, 7), (9, 10)):
        found = intercept_dbm(dbm(amplitude), tone_db(output, fundamental), tone_db(output, im3))
        assert found == pytest.approx(dbm(A_IIP3), abs=0.01)


def test_interpolates_between_straddling_points():
    assert compression_point_dbm([-40, -20, -10, 0], [10.0, 9.8, 9.4, 8.4]) == pytest.approx(-6.0)
    assert compression_point_dbm([-40, -20], [10.0, 8.0], drop_db=0.5) == pytest.approx(-35.0)
    assert compression_point_dbm([-40, -20], [10.0, 9.0]) == pytest.approx(-20.0)


def test_reference_is_the_lowest_level():
    assert compression_point_dbm([-40, -30, -20, -10], [10.0, 10.6, 9.4, 8.8]) == pytest.approx(-20 + 10 * 0.4 / 0.6)
    assert compression_point_dbm([-40, -30, -20, -10], [10.6, 10.0, 9.4, 8.8]) == pytest.approx(-30 + 10 * 0.4 / 0.6)


def test_first_crossing_wins():
    assert compression_point_dbm([-40, -30, -20, -10], [10.0, 8.0, 10.0, 8.0]) == pytest.approx(-35.0)
    assert compression_point_dbm([-40, -30, -20, -10], [10.0, 10.0, 8.0, 8.0]) == pytest.approx(-25.0)


def test_intercept_known_answer():
    assert intercept_dbm(-22.0, -20.0, -60.0) == pytest.approx(-2.0)
    assert intercept_dbm(-22.0, -60.0 + 1e-9, -60.0) == pytest.approx(-22.0)


@pytest.mark.parametrize("fundamental, im3", [(-60.0, -20.0), (-20.0, -20.0)])
def test_im3_not_below_fundamental(fundamental, im3):
    with pytest.raises(CompressionError, match="not below"):
        intercept_dbm(-22.0, fundamental, im3)


@pytest.mark.parametrize(
    "levels, gains, match",
    [
        ([-40, -20, -10], [10.0, 9.5, 9.1], "never falls"),
        ([-40, -20, -10], [10.0, 11.0, 12.0], "never falls"),
        ([-40, -20, -20], [10.0, 9.5, 8.0], "rise strictly"),
        ([-20, -40, -10], [10.0, 9.5, 8.0], "rise strictly"),
        ([-40], [10.0], "at least 2"),
        ([], [], "at least 2"),
        ([-40, -20, -10], [10.0, 9.5], "3 levels and 2 gains"),
        ([-40, -20, -10], [10.0, math.nan, 8.0], "not finite"),
        ([-40, math.inf, -10], [10.0, 9.5, 8.0], "not finite"),
        ([-40, -20, -10], [10.0, "9.5 dB", 8.0], "not numbers"),
        ([-40, -20, -10], None, "not numbers"),
    ],
)
def test_bad_sweep(levels, gains, match):
    with pytest.raises(CompressionError, match=match):
        compression_point_dbm(levels, gains)


@pytest.mark.parametrize("drop", [0.0, -1.0, math.nan])
def test_bad_drop(drop):
    with pytest.raises(CompressionError):
        compression_point_dbm([-40, -20], [10.0, 8.0], drop_db=drop)


@pytest.mark.parametrize("figures", [(math.nan, -20.0, -60.0), (-22.0, math.inf, -60.0), (-22.0, -20.0, None), ("x", -20.0, -60.0)])
def test_bad_intercept_input(figures):
    with pytest.raises(CompressionError):
        intercept_dbm(*figures)
