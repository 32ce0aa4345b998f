import shutil
import sys

import pytest

from gaymix.records import RecordError
from gaymix.trim_bench import NOMINAL_GAIN_DB

PORT_DBV = -6.9897  # peak volts in dB at the matched 100 ohm port for 0 dBm available


@pytest.fixture
def plots(script):
    before = "matplotlib" in sys.modules
    module = script("datasheet_plots")
    assert before or "matplotlib" not in sys.modules
    return module


@pytest.fixture
def records(cases):
    return cases / "records"


@pytest.fixture
def copied(records, tmp_path):
    shutil.copytree(records, tmp_path / "runs")
    return tmp_path / "runs"


def curve(chart, label):
    found = [one for one in chart.curves if one.label == label]
    assert len(found) == 1, [one.label for one in chart.curves]
    return found[0]


# CHARTS FROM KNOWN RECORDS

def test_gain_vs_code(plots, records):
    chart = plots.gain_vs_code(records)
    assert chart.title.endswith("27 C, 1.8 V")
    assert chart.sources == ["tests/cases/records/codes.txt, make codes, extracted core"]
    assert [one.label for one in chart.curves] == ["tt", "ss_cold", "ff_hot"]
    assert list(curve(chart, "ff_hot").x) == list(range(8))
    assert list(curve(chart, "ff_hot").y) == pytest.approx([6.6 + 0.5 * code for code in range(8)])
    assert chart.horizontals[0][0] == pytest.approx(NOMINAL_GAIN_DB)


def test_gain_vs_temperature(plots, records):
    chart = plots.gain_vs_temperature(records)
    assert [one.label for one in chart.curves] == ["tt, 1.71 V, code 3", "tt, 1.89 V, code 3", "ff_hot, 1.71 V, code 5"]
    hot = curve(chart, "ff_hot, 1.71 V, code 5")
    assert (list(hot.x), list(hot.y)) == ([-40.0, 85.0], [9.5, 8.1])
    assert curve(chart, "tt, 1.89 V, code 3").style != curve(chart, "tt, 1.71 V, code 3").style
    assert chart.band[:2] == pytest.approx((NOMINAL_GAIN_DB - 1, NOMINAL_GAIN_DB + 1))


def test_if_response(plots, records):
    line = plots.if_response(records).curves[0]
    assert (list(line.x), list(line.y)) == ([66, 132, 264, 528], [9.5, 9.4, 9.0, 8.0])


def test_s11_takes_the_worse_state(plots, records):
    chart = plots.s11_band(records)
    assert list(curve(chart, "tt").y) == [-14.0, -20.0, -15.0]
    assert list(curve(chart, "ff_hot").y) == [-12.0, -18.5, -14.0]
    assert list(curve(chart, "ff_hot").x) == pytest.approx([3.168, 3.432, 3.696])
    assert chart.horizontals[0][0] == -9.0


def test_compression(plots, records):
    chart = plots.compression(records)
    assert len(chart.curves) == 4
    model = curve(chart, "ss_cold, model, P1dB -14.0 dBm")
    assert (list(model.x), list(model.y)) == ([-40.0, -22.0, -14.0, -10.0], [9.5, 9.4, 8.5, 7.0])
    sweep = curve(chart, "ss_hot, transistors, P1dB -12.5 dBm")
    assert list(sweep.x) == [-40.0, -22.5, -12.0]
    assert chart.verticals[0][0] == -22.0


def test_im3_lines_meet_at_the_intercept(plots, records):
    chart = plots.im3(records)
    fundamental = curve(chart, "model, fundamental, slope 1")
    third = curve(chart, "model, IM3, slope 3, IIP3 -10.0 dBm")
    (x0, x1), (f0, f1), (t0, t1) = fundamental.x, fundamental.y, third.y
    assert (f1 - f0) / (x1 - x0) == pytest.approx(1.0)
    assert (t1 - t0) / (x1 - x0) == pytest.approx(3.0)

    # both lines pass through the model's IIP3 at its gain, 9.5 dB at -40 dBm
    assert f0 + (-10.0 - x0) == pytest.approx(-10.0 + PORT_DBV + 9.5, abs=1e-3)
    assert t0 + 3 * (-10.0 - x0) == pytest.approx(-10.0 + PORT_DBV + 9.5, abs=1e-3)

    points = curve(chart, "transistors, IM3, IIP3 -12.0 dBm")
    assert (list(points.x), list(points.y)) == ([-22.0, -22.0], [-40.0, -41.0])


# MISSING AND GARBLED RECORDS

@pytest.mark.parametrize("name", ["gain_vs_code", "gain_vs_temperature", "if_response", "s11_band", "compression", "im3"])
def test_missing_record_fails(plots, tmp_path, name):
    with pytest.raises(RecordError, match="cannot read"):
        plots.PLOTS[name](tmp_path)


def test_main_names_the_missing_record(plots, tmp_path, capsys):
    with pytest.raises(SystemExit, match="not made: if_response"):
        plots.main(["--only", "if_response", "--runs", str(tmp_path), "--out", str(tmp_path)])
    assert "if_response.txt: cannot read" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


BROKEN_RECORDS = [
    ("temperature.txt", "gain_db=8.5,", "gain_db=8.5 dB,", "line 6", "gain_vs_temperature"),
    ("codes.txt", "gain_code4_db=9, ", "", "codes 0 to 7", "gain_vs_code"),
    ("temperature.txt", "trim ff_hot temp=-40.0", "trim ff_cold temp=-40.0", "two or more temperatures", "gain_vs_temperature"),
    ("model.txt", "model ss_hot:", "model ff_hot:", "no model line at ss_hot", "compression"),
    ("two_tone.txt", "im3_330_dbv", "im3_upper_dbv", "no figure im3_330_dbv", "im3"),
    ("if_response.txt", "# made by make if-response:", "# if-response:", "first line", "if_response"),
]


@pytest.mark.parametrize("record, old, new, message, plot", BROKEN_RECORDS)
def test_broken_record_fails(plots, copied, record, old, new, message, plot):
    replace(copied / record, old, new)
    with pytest.raises(RecordError, match=message):
        getattr(plots, plot)(copied)
