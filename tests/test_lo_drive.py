import pytest

from gaymix import lo_drive
from gaymix.lo_drive import DriveError

NOMINAL, REDUCED = "0.4472", "0.3166"


def place(folder, corner, amplitude, gain_db, text=None):
    run = folder / f"{corner}_lo_amp_{amplitude}"
    run.mkdir()
    if text is None:
        text = f"gain_db = {gain_db}\nsettling_code3_db = 0.0012\nidd_code3_ma = 6.1\n"
    (run / "post.log").write_text(text)


def corner(folder, name, gain_db, lower_db):
    place(folder, name, NOMINAL, gain_db)
    place(folder, name, REDUCED, lower_db)


def test_available_power_of_the_amplitudes():
    assert lo_drive.available_dbm(0.4472) == pytest.approx(0.0, abs=1e-3)
    assert lo_drive.available_dbm(0.3166) == pytest.approx(-3.0, abs=2e-3)
    assert lo_drive.available_dbm(2 * 0.4472) == pytest.approx(6.02, abs=1e-2)
    with pytest.raises(DriveError, match="not a positive"):
        lo_drive.available_dbm(0.0)


def test_gains_by_corner(tmp_path):
    corner(tmp_path, "tt", 8.7254, 8.5)
    corner(tmp_path, "ss_cold", 8.9, 8.45)
    assert lo_drive.compare(tmp_path, NOMINAL, REDUCED) == [("ss_cold", 8.9, 8.45), ("tt", 8.7254, 8.5)]


@pytest.mark.parametrize("first, second, largest", [((8.9, 8.5), (8.7, 8.6), "-0.4000 dB at ff_hot"),
                                                    ((8.9, 8.8), (8.7, 8.3), "-0.4000 dB at tt")])
def test_within_the_limit_names_the_largest(tmp_path, capsys, first, second, largest):
    corner(tmp_path, "ff_hot", *first)
    corner(tmp_path, "tt", *second)
    lo_drive.main([str(tmp_path), NOMINAL, REDUCED])
    out = capsys.readouterr().out
    assert "with the LO at +0.00 dBm (lo_amp=0.4472) and at -3.00 dBm (lo_amp=0.3166)" in out
    assert "| ff_hot | " + f"{first[0]:.4f} | {first[1]:.4f} | {first[1] - first[0]:+.4f} | within |" in out
    assert f"within 0.5 dB of the gain at +0.00 dBm at 2 corners (largest {largest})" in out


@pytest.mark.parametrize("lower", [8.1, 9.3])
def test_outside_the_limit_either_way_fails(tmp_path, capsys, lower):
    corner(tmp_path, "tt", 8.7, 8.6)
    corner(tmp_path, "ss_cold", 8.7, lower)
    with pytest.raises(SystemExit) as exit:
        lo_drive.main([str(tmp_path), NOMINAL, REDUCED])
    assert exit.value.code == 1
    out = capsys.readouterr().out
    assert f"ss_cold: the gain at -3.00 dBm is {lower - 8.7:+.4f} dB from the gain at +0.00 dBm, outside 0.5 dB" in out
    assert "tt:" not in out
    assert f"| ss_cold | 8.7000 | {lower:.4f} | {lower - 8.7:+.4f} | outside |" in out
    assert "| tt | 8.7000 | 8.6000 | -0.1000 | within |" in out


def test_missing_run_fails(tmp_path):
    corner(tmp_path, "tt", 8.7, 8.6)
    place(tmp_path, "ff_hot", NOMINAL, 8.4)
    with pytest.raises(DriveError, match="ff_hot has no run at lo_amp=0.3166"):
        lo_drive.compare(tmp_path, NOMINAL, REDUCED)


@pytest.mark.parametrize("text, match", [(None, "no post.log"),
                                         ("gain_db = 8.6x\n", "not a number"),
                                         ("gain_db = nan\n", "not finite"),
                                         ("gain_db = 8.6\ngain_db = 8.6\n", "printed 2 times"),
                                         ("idd_code3_ma = 6.1\n", "printed 0 times")])
def test_bad_log_fails(tmp_path, text, match):
    place(tmp_path, "tt", NOMINAL, 8.7)
    place(tmp_path, "tt", REDUCED, 8.6, text=text or "")
    if text is None:
        (tmp_path / f"tt_lo_amp_{REDUCED}" / "post.log").unlink()
    with pytest.raises(DriveError, match=match):
        lo_drive.compare(tmp_path, NOMINAL, REDUCED)


def test_no_runs_fail(tmp_path):
    with pytest.raises(DriveError, match="no run folder"):
        lo_drive.compare(tmp_path, NOMINAL, REDUCED)
    with pytest.raises(SystemExit, match="lo_drive: .*no such folder"):
        lo_drive.main([str(tmp_path / "absent"), NOMINAL, REDUCED])
