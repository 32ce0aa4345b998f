import pytest

from gaymix import op_compare
from test_bench import DEGENERATION_OHMS, op_file


def runs(folder, corner, value, drift=0.0, quad_amps=1.5e-3, suffix=""):
    place = folder / f"{corner}_tsettle_{value}{suffix}"
    place.mkdir()
    for code in (3, 0, 7):
        op_file(place / f"op_code{code}.txt", code, quad_amps, drift=drift)
    op_file(place / "op_code3_lo1db.txt", 3, quad_amps, lo_peak=0.505, drift=drift)


def test_changes_by_corner(tmp_path):
    runs(tmp_path, "tt", "26n")
    runs(tmp_path, "tt", "49n", quad_amps=1.5e-3 + 2e-6)
    runs(tmp_path, "ss_cold", "26n", drift=1e4)
    runs(tmp_path, "ss_cold", "49n")
    rows = dict((corner, (volts, amps)) for corner, volts, amps in op_compare.compare(tmp_path, "tsettle", "26n", "49n"))
    assert rows["tt"][1][0] == pytest.approx(2.0, rel=1e-3)
    # only the load PMOS's source moves, by 2 uA across the degeneration
    assert rows["tt"][0][0] == pytest.approx(1e3 * 2e-6 * DEGENERATION_OHMS, rel=1e-3)
    assert rows["ss_cold"][0][0] > 0.1
    assert rows["ss_cold"][1][0] < 1e-6


def test_outside_the_bounds_fails(tmp_path, capsys):
    runs(tmp_path, "tt", "26n", drift=1e6)
    runs(tmp_path, "tt", "49n")
    with pytest.raises(SystemExit):
        op_compare.main([str(tmp_path), "tsettle", "26n", "49n"])
    assert "outside the bounds" in capsys.readouterr().out


def test_within_the_bounds_passes(tmp_path, capsys):
    runs(tmp_path, "tt", "26n")
    runs(tmp_path, "tt", "49n")
    op_compare.main([str(tmp_path), "tsettle", "26n", "49n"])
    assert "within the bounds of 1 mV and 10 uA at 1 place" in capsys.readouterr().out


def test_a_missing_run_fails(tmp_path):
    runs(tmp_path, "tt", "26n")
    runs(tmp_path, "tt", "49n")
    runs(tmp_path, "ff_hot", "26n")
    with pytest.raises(SystemExit, match="ff_hot has no run at tsettle=49n"):
        op_compare.compare(tmp_path, "tsettle", "26n", "49n")


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit, match="no run folder"):
        op_compare.compare(tmp_path, "tsettle", "26n", "49n")


def test_supply_ends_are_places_of_their_own(tmp_path):
    for suffix, drift in (("_vdd_1.71", 1e4), ("_vdd_1.89", 0.0)):
        runs(tmp_path, "ss_cold", "26n", drift=drift, suffix=suffix)
        runs(tmp_path, "ss_cold", "49n", suffix=suffix)
    rows = dict((place, volts) for place, volts, _ in op_compare.compare(tmp_path, "tsettle", "26n", "49n"))
    assert sorted(rows) == ["ss_cold vdd=1.71", "ss_cold vdd=1.89"]
    assert rows["ss_cold vdd=1.71"][0] > 0.1
    assert rows["ss_cold vdd=1.89"][0] < 1e-6


def test_a_missing_supply_end_fails(tmp_path):
    runs(tmp_path, "tt", "26n", suffix="_vdd_1.71")
    runs(tmp_path, "tt", "49n", suffix="_vdd_1.71")
    runs(tmp_path, "tt", "26n", suffix="_vdd_1.89")
    with pytest.raises(SystemExit, match="tt vdd=1.89 has no run at tsettle=49n"):
        op_compare.compare(tmp_path, "tsettle", "26n", "49n")
