import math

import pytest

from gaymix.power import PowerError, available_dbm, delivered_dbm, emf_for_dbm


def test_available_power_of_known_emf():
    assert available_dbm(0.2) == pytest.approx(10 * math.log10(0.04 / 800 / 1e-3), abs=1e-9)
    assert available_dbm(0.2) == pytest.approx(-13.0103, abs=1e-4)
    assert available_dbm(0.2, ohms=50.0) == pytest.approx(-10.0, abs=1e-4)


def test_emf_for_small_signal_level():
    assert emf_for_dbm(-40.0) == pytest.approx(math.sqrt(8e-5), rel=1e-12)
    assert emf_for_dbm(-50.0) == pytest.approx(emf_for_dbm(-40.0) / math.sqrt(10), rel=1e-12)


@pytest.mark.parametrize("dbm", [-50.0, -40.0, 0.0, 7.5])
@pytest.mark.parametrize("ohms", [50.0, 100.0])
def test_round_trip(dbm, ohms):
    assert available_dbm(emf_for_dbm(dbm, ohms), ohms) == pytest.approx(dbm, abs=1e-9)


def test_delivered_power():
    assert delivered_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert delivered_dbm(-1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert delivered_dbm(0.6 + 0.8j, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert delivered_dbm(0.1, 50.0) == pytest.approx(-10.0, abs=1e-9)


def test_matched_load_takes_the_available_power():
    emf = emf_for_dbm(0.0, 50.0)
    assert delivered_dbm(emf / 2, 50.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: available_dbm(0.0),
    lambda: available_dbm(float("nan")),
    lambda: available_dbm(0.1, ohms=0.0),
    lambda: delivered_dbm(0.0, 50.0),
    lambda: delivered_dbm(0.1, -50.0),
    lambda: emf_for_dbm(float("inf")),
])
def test_bad_input(call):
    with pytest.raises(PowerError):
        call()
