import math

import pytest

from gaymix.noise import BOLTZMANN, NoiseError, nf_dsb_db

GAIN = 3.0


def dsb_share(gain=GAIN, kelvin=300.15, ohms=25.0):
    return 2 * 4 * BOLTZMANN * kelvin * ohms * gain**2


def test_equal_shares_give_three_db():
    share = dsb_share()
    figure = nf_dsb_db(share, share, 0.0, 0.0, GAIN)
    assert figure == pytest.approx(3.0103, abs=0.01)


def test_states_averaged_and_sources_removed():
    share = dsb_share()
    source_a, source_b = 0.7 * share, 0.3 * share
    figure = nf_dsb_db(source_a + 1.4 * share, source_b + 0.6 * share, source_a, source_b, GAIN)
    assert figure == pytest.approx(3.0103, abs=0.01)
    figure = nf_dsb_db(source_a + 3.5 * share, source_b + 2.5 * share, source_a, source_b, GAIN)
    assert figure == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_gain_off_by_two_moves_the_figure():
    share = dsb_share()
    nominal = nf_dsb_db(4 * share, 4 * share, 0.0, 0.0, GAIN)
    assert nf_dsb_db(4 * share, 4 * share, 0.0, 0.0, 2 * GAIN) < nominal - 1.0
    assert nf_dsb_db(4 * share, 4 * share, 0.0, 0.0, GAIN / 2) > nominal + 1.0


def test_noiseless_mixer_is_zero_db():
    assert nf_dsb_db(1e-16, 2e-16, 1e-16, 2e-16, GAIN) == 0.0


def test_port_resistance_and_temperature():
    share = dsb_share(kelvin=290.0, ohms=50.0)
    assert nf_dsb_db(share, share, 0.0, 0.0, GAIN, kelvin=290.0, port_ohms=50.0) == pytest.approx(3.0103, abs=0.01)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((-1e-16, 1e-16, 0.0, 0.0, GAIN), "density_a"),
        ((1e-16, math.nan, 0.0, 0.0, GAIN), "density_b"),
        ((1e-16, 1e-16, -1e-17, 0.0, GAIN), "source_a"),
        ((1e-16, 1e-16, 0.0, math.inf, GAIN), "source_b"),
        ((1e-16, 1e-16, 2e-16, 0.0, GAIN), "exceeds"),
        ((1e-16, 1e-16, 0.0, 2e-16, GAIN), "exceeds"),
        ((1e-16, 1e-16, 0.0, 0.0, 0.0), "conversion_gain is zero"),
        ((1e-16, 1e-16, 0.0, 0.0, -GAIN), "conversion_gain"),
    ],
)
def test_bad_input(arguments, message):
    with pytest.raises(NoiseError, match=message):
        nf_dsb_db(*arguments)
