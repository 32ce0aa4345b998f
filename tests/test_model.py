import math

import pytest

from gaymix import model
from gaymix.compression import CompressionError


def test_port_amplitude_of_0_dbm():
    # 1 mW into 100 ohm differential: 0.4472 V peak
    assert model.port_amplitude(0.0) == pytest.approx(math.sqrt(0.2), rel=1e-12)
    assert model.available_dbm(model.port_amplitude(-22.0)) == pytest.approx(-22.0, abs=1e-12)


def test_line_up_multiplies():
    line_up = model.LineUp(match=0.9, gc=0.0134, z_out=300.0, buffer=0.79)
    assert line_up.gain == pytest.approx(0.9 * 0.0134 * 300 * 0.79)
    assert line_up.gain_db == pytest.approx(20 * math.log10(2.858), abs=1e-3)


def test_line_up_refuses_bad_factor():
    with pytest.raises(model.ModelError):
        model.LineUp(match=0.9, gc=-0.0134, z_out=300.0, buffer=0.79)
    with pytest.raises(model.ModelError):
        model.LineUp(match=0.9, gc=float("nan"), z_out=300.0, buffer=0.79)


def test_cubic_fit_recovers_coefficients():
    truth = model.Cubic(2.8, -26.0)
    low, high = 0.005, 0.04
    fitted = model.fit_cubic(low, truth.fundamental(low) / low, high, truth.fundamental(high) / high)
    assert fitted.g1 == pytest.approx(2.8, rel=1e-9)
    assert fitted.g3 == pytest.approx(-26.0, rel=1e-9)


def test_cubic_fit_sign_follows_gains():
    compressive = model.fit_cubic(0.01, 3.0, 0.04, 2.9)
    expansive = model.fit_cubic(0.01, 2.9, 0.04, 3.0)
    assert compressive.g3 < 0 < expansive.g3


def test_cubic_fit_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.fit_cubic(0.04, 3.0, 0.01, 2.9)
    with pytest.raises(model.ModelError):
        model.fit_cubic(0.01, 3.0, 0.04, 3.0)
    with pytest.raises(model.ModelError):
        model.fit_cubic(0.01, "3.0", 0.04, 2.9)


def test_intercept_and_compression_amplitudes():
    cubic = model.Cubic(3.0, -0.4)
    assert cubic.iip3_amplitude == pytest.approx(math.sqrt(10.0))
    assert cubic.p1db_amplitude == pytest.approx(math.sqrt(0.145 * 7.5))


def test_model_p1db_of_a_cubic_alone_matches_closed_form():
    cubic = model.Cubic(2.8, -26.0)
    expected = model.available_dbm(cubic.p1db_amplitude)
    assert model.Model(cubic).p1db_dbm() == pytest.approx(expected, abs=0.05)
    assert model.Model(cubic).iip3_dbm() == pytest.approx(expected + 9.64, abs=0.05)


def test_limiter_ratio_known_values():
    assert model.limiter_ratio(1.0) == 1.0
    assert model.limiter_ratio(2.0) == 1.0
    assert model.limiter_ratio(0.0) == 0.0
    # clipped at 0.5 of the peak: (2/pi)(pi/6 + 0.5 sqrt(0.75)) = 0.609
    assert model.limiter_ratio(0.5) == pytest.approx(0.6090, abs=1e-4)


def test_clip_lowers_p1db():
    cubic = model.Cubic(2.8, -2.0)
    free = model.Model(cubic).p1db_dbm()
    clipped = model.Model(cubic, v_clip=0.05).p1db_dbm()
    assert clipped < free - 3


def test_fit_clip_recovers_v_clip():
    cubic = model.Cubic(2.8, -2.0)
    amplitude = 0.1
    measured = model.Model(cubic, v_clip=0.12).output(amplitude) / amplitude
    assert model.fit_clip(cubic, amplitude, measured) == pytest.approx(0.12, rel=1e-6)


def test_fit_clip_none_where_transistors_compress_less():
    cubic = model.Cubic(2.8, -2.0)
    assert model.fit_clip(cubic, 0.1, cubic.fundamental(0.1) / 0.1 + 0.01) is None


def test_fit_from_sweep():
    truth = model.Model(model.Cubic(2.8, -26.0), v_clip=0.15)
    levels = [-40.0, -22.0, -16.0, -12.0, -9.0]
    gains = [truth.gain_db(level) for level in levels]
    fitted = model.fit(levels, gains)
    assert fitted.cubic.g3 == pytest.approx(-26.0, rel=1e-3)
    assert fitted.p1db_dbm() == pytest.approx(truth.p1db_dbm(), abs=0.05)


def test_fit_refuses_bad_sweep():
    with pytest.raises(model.ModelError):
        model.fit([-40.0, -22.0], [9.0, 8.9])
    with pytest.raises(model.ModelError):
        model.fit([-40.0, -16.0, -12.0], [9.0, 8.9, 8.5])
    with pytest.raises(model.ModelError):
        model.fit([-22.0, -40.0, -12.0], [8.9, 9.0, 8.5])
    with pytest.raises(model.ModelError):
        model.fit([-40.0, -22.0, -12.0], [9.0, float("nan"), 8.5])


def test_p1db_beyond_grid_fails():
    # nearly linear: no 1 dB point below +10 dBm
    with pytest.raises(CompressionError):
        model.Model(model.Cubic(2.8, -1e-6)).p1db_dbm()
