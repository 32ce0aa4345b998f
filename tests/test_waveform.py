import shutil
import subprocess

import numpy as np
import pytest

from gaymix.waveform import WaveformError, read_table

RC_SECONDS = 1e3 * 1e-9


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# NGSPICE OUTPUT

def test_transient_case(cases):
    table = read_table(cases / "rc_tran.txt", ["V(A)", "v(b)"])
    time = table["time"]
    assert len(time) == 60
    assert np.allclose(table["V(A)"], np.sin(2 * np.pi * 1e6 * time), atol=1e-6)
    assert table["v(b)"][-1] != table["V(A)"][-1]


def test_ac_case_pairs_real_and_imaginary(cases):
    table = read_table(cases / "rc_ac.txt", ["v(b)"], complex_columns=True)
    expected = 1 / (1 + 2j * np.pi * table["frequency"] * RC_SECONDS)
    assert np.allclose(table["v(b)"], expected, rtol=1e-6)
    assert table["v(b)"][-1].imag < 0


def test_ac_without_complex_flag_fails(cases):
    with pytest.raises(WaveformError, match="complex_columns"):
        read_table(cases / "rc_ac.txt", ["v(b)"])


def test_live_ngspice_matches_case(cases, tmp_path):
    shutil.copy(cases / "rc_wrdata.cir", tmp_path)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", "rc_wrdata.cir"], cwd=tmp_path, check=True, capture_output=True)

    fresh = read_table(tmp_path / "rc_tran.txt", ["v(a)", "v(b)"])
    stored = read_table(cases / "rc_tran.txt", ["v(a)", "v(b)"])
    for name in ("time", "v(a)", "v(b)"):
        assert np.allclose(fresh[name], stored[name], rtol=1e-6, atol=1e-12)
    fresh_ac = read_table(tmp_path / "rc_ac.txt", ["v(b)"], complex_columns=True)
    stored_ac = read_table(cases / "rc_ac.txt", ["v(b)"], complex_columns=True)
    assert np.allclose(fresh_ac["v(b)"], stored_ac["v(b)"], rtol=1e-6)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="nothere.txt"):
        read_table(tmp_path / "nothere.txt", ["v(a)"])


def test_missing_column(cases):
    with pytest.raises(WaveformError, match="no column 'v\\(c\\)'"):
        read_table(cases / "rc_tran.txt", ["v(a)", "v(c)"])


@pytest.mark.parametrize(
    "text, message",
    [
        (" time v(a)\n 0 1\n 1e-9 oops\n", "non-numeric field 'oops'"),
        (" time v(a)\n 0 1\n 1e-9 2 3\n", "line 3 has 3 fields"),
        (" time v(a)\n 0 1\n", "1 data rows"),
        (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "does not increase at line 4"),
        (" time v(a)\n 0 1\n 0 2\n", "does not increase"),
        (" 0 1\n 1e-9 2\n 2e-9 3\n", "no header"),
        (" time v(a)\n 0 1\n 1e-9 nan\n", "non-finite"),
        ("", "empty"),
    ],
)
def test_garbled_table(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(WaveformError, match=message) as caught:
        read_table(path, ["v(a)"])
    assert str(path) in str(caught.value)


def test_unpaired_complex_header(tmp_path):
    path = write(tmp_path, " frequency v(a) v(b)\n 1 1 0\n 2 1 0\n")
    with pytest.raises(WaveformError, match="name pairs"):
        read_table(path, ["v(a)"], complex_columns=True)
