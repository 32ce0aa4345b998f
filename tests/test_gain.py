import numpy as np
import pytest

from gaymix.gain import GainError, conversion_gain_db
from gaymix.tone import IF_HZ, LO_HZ, RF_HZ, window


@pytest.fixture
def run(uneven_time):
    return uneven_time(5 / IF_HZ, 1 / (200 * LO_HZ))


def cosine(time, frequency, amplitude=1.0):
    return amplitude * np.cos(2 * np.pi * frequency * time)


def test_twice_the_if(run):
    rf = cosine(run, RF_HZ, 0.01)
    output = cosine(run, IF_HZ, 0.02) + cosine(run, LO_HZ, 0.05) + cosine(run, RF_HZ, 0.003)
    assert conversion_gain_db(run, output, rf, *window(run[-1], 3)) == pytest.approx(6.0206, abs=0.005)


def test_half_the_if(run):
    rf = cosine(run, RF_HZ, 0.02)
    output = -cosine(run, IF_HZ, 0.01)
    assert conversion_gain_db(run, output, rf, *window(run[-1], 3)) == pytest.approx(-6.0206, abs=0.005)


def test_no_rf_tone(run):
    rf = cosine(run, IF_HZ, 0.02)
    with pytest.raises(GainError, match="no RF tone"):
        conversion_gain_db(run, cosine(run, IF_HZ), rf, *window(run[-1], 3))
    with pytest.raises(GainError, match="no RF tone"):
        conversion_gain_db(run, cosine(run, IF_HZ), np.zeros_like(run), *window(run[-1], 3))


def test_no_if_tone(run):
    with pytest.raises(GainError, match="no IF tone"):
        conversion_gain_db(run, np.zeros_like(run), cosine(run, RF_HZ), *window(run[-1], 3))


@pytest.mark.parametrize("if_hz, periods", [(IF_HZ / 4, 1), (2 * IF_HZ, 4)])
def test_band_edges(uneven_time, if_hz, periods):
    time = uneven_time((periods + 2) / if_hz, 1 / (200 * LO_HZ))
    rf = cosine(time, LO_HZ - if_hz, 0.01)
    output = cosine(time, if_hz, 0.03) + cosine(time, IF_HZ, 0.02) + cosine(time, LO_HZ, 0.05)
    gain = conversion_gain_db(time, output, rf, *window(time[-1], periods, if_hz), if_hz=if_hz)
    assert gain == pytest.approx(20 * np.log10(3), abs=0.005)


def test_band_edge_window_off_grid(run):
    rf = cosine(run, LO_HZ - IF_HZ / 4, 0.01)
    with pytest.raises(ValueError, match="not a whole number"):
        conversion_gain_db(run, cosine(run, IF_HZ / 4), rf, *window(run[-1], 3), if_hz=IF_HZ / 4)


def test_if_off_its_rf_grid(uneven_time):
    if_hz, base = 3 * IF_HZ / 4, IF_HZ / 4
    time = uneven_time(3 / base, 1 / (200 * LO_HZ))
    rf = cosine(time, LO_HZ - if_hz, 0.01)
    output = cosine(time, if_hz, 0.005) + cosine(time, LO_HZ, 0.05) + cosine(time, LO_HZ - if_hz, 0.002)
    start, stop = window(time[-1], 1, base)
    with pytest.raises(ValueError, match="not a whole number"):
        conversion_gain_db(time, output, rf, start, stop, if_hz=if_hz)
    gain = conversion_gain_db(time, output, rf, start, stop, if_hz=if_hz, base=base)
    assert gain == pytest.approx(-6.0206, abs=0.005)
