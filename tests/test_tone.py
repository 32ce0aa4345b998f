import numpy as np
import pytest

from gaymix.tone import IF_HZ, LO_HZ, RF_HZ, ToneError, phasor, window

STEP = 1 / (200 * LO_HZ)


@pytest.fixture
def run(uneven_time):
    return uneven_time(6 / IF_HZ, STEP)


def test_frequencies_on_the_if_grid():
    assert RF_HZ == 3.432e9
    assert LO_HZ == 3.696e9
    assert LO_HZ - RF_HZ == IF_HZ


def test_window_is_last_whole_periods():
    start, stop = window(10e-9, 3)
    assert stop == 10e-9
    assert start == pytest.approx(10e-9 - 3 / 264e6, rel=1e-12)
    assert window(10e-9, 2, base=LO_HZ)[0] == pytest.approx(10e-9 - 2 / LO_HZ, rel=1e-12)


@pytest.mark.parametrize("periods", [0, -1, 2.5])
def test_window_needs_whole_periods(periods):
    with pytest.raises(ToneError):
        window(10e-9, periods)


# KNOWN TONES

@pytest.mark.parametrize("frequency", [IF_HZ, RF_HZ, LO_HZ])
@pytest.mark.parametrize("sign", [1, -1])
def test_cosine_sign(run, frequency, sign):
    values = sign * np.cos(2 * np.pi * frequency * run)
    result = phasor(run, values, frequency, *window(run[-1], 4))
    assert abs(result - sign) < 1e-3


def test_sine_amplitude_and_phase(run):
    values = 0.3 * np.sin(2 * np.pi * RF_HZ * run)
    result = phasor(run, values, RF_HZ, *window(run[-1], 2))
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    assert abs(result - (-0.3j)) < 3e-4


def test_tones_do_not_leak(run):
    values = 0.2 * np.cos(2 * np.pi * IF_HZ * run) + 0.7 * np.cos(2 * np.pi * LO_HZ * run) + 0.05
    start, stop = window(run[-1], 3)
    assert abs(phasor(run, values, IF_HZ, start, stop)) == pytest.approx(0.2, rel=1e-3)
    assert abs(phasor(run, values, LO_HZ, start, stop)) == pytest.approx(0.7, rel=1e-3)
    assert abs(phasor(run, values, RF_HZ, start, stop)) < 1e-4


def test_window_inside_run(run):
    values = np.cos(2 * np.pi * IF_HZ * run)
    start = 1 / IF_HZ
    assert abs(phasor(run, values, IF_HZ, start, start + 2 / IF_HZ) - 1) < 1e-3


# BAD WINDOWS

def test_non_integer_periods(run):
    values = np.cos(2 * np.pi * IF_HZ * run)
    with pytest.raises(ToneError, match="not a whole number"):
        phasor(run, values, IF_HZ, run[-1] - 2.5 / IF_HZ, run[-1])


def test_short_window(run):
    values = np.cos(2 * np.pi * IF_HZ * run)
    with pytest.raises(ToneError, match="not a whole number"):
        phasor(run, values, IF_HZ, run[-1] - 0.4 / IF_HZ, run[-1])


def test_frequency_off_grid(run):
    values = np.cos(2 * np.pi * IF_HZ * run)
    with pytest.raises(ToneError, match="frequency"):
        phasor(run, values, 300e6, *window(run[-1], 2))


def test_window_outside_data(run):
    values = np.cos(2 * np.pi * IF_HZ * run)
    with pytest.raises(ToneError, match="outside the data"):
        phasor(run, values, IF_HZ, *window(run[-1] + 1 / IF_HZ, 2))
    with pytest.raises(ToneError, match="outside the data"):
        phasor(run, values, IF_HZ, *window(run[-1], 7))


def test_undersampled_tone(uneven_time):
    time = uneven_time(4 / IF_HZ, 1 / (4 * RF_HZ))
    values = np.cos(2 * np.pi * RF_HZ * time)
    with pytest.raises(ToneError, match="samples in the window"):
        phasor(time, values, RF_HZ, *window(time[-1], 2))


def test_mismatched_lengths(run):
    with pytest.raises(ToneError, match="shape"):
        phasor(run, run[:-1], IF_HZ, *window(run[-1], 2))
