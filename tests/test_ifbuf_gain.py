import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gaymix.ifbuf_gain import TABLE, GainError, gain_db
from gaymix.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "gaymix.ifbuf_gain"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_known_answer(cases):
    # 1.2 - 0.9j over a source of 2 at 264 MHz, a gain of 0.75
    assert gain_db(cases / "ifbuf_gain.txt") == pytest.approx(20 * math.log10(0.75), abs=1e-9)


def test_other_frequency(cases):
    assert gain_db(cases / "ifbuf_gain.txt", 66e6) == pytest.approx(20 * math.log10(abs(0.79 - 0.016j) / 2), abs=1e-9)


def test_no_point_at_the_if(cases):
    with pytest.raises(GainError, match="no point at 2.64e"):
        gain_db(cases / "ifbuf_gain_off_grid.txt")


def test_garbled(cases):
    with pytest.raises(WaveformError, match="non-numeric"):
        gain_db(cases / "ifbuf_gain_garbled.txt")


def test_missing(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        gain_db(tmp_path / TABLE)


def test_post_prints_the_gain(cases, tmp_path):
    shutil.copy(cases / "ifbuf_gain.txt", tmp_path / TABLE)
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert result.stdout == "gain_db = -2.49877\n"


@pytest.mark.parametrize("case", [None, "ifbuf_gain_garbled.txt"])
def test_post_fails(cases, tmp_path, case):
    if case:
        shutil.copy(cases / case, tmp_path / TABLE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert TABLE in result.stderr
