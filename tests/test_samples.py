import pytest

from gaymix.samples import SampleError, figure, sample_values, summary


def runs(folder, logs):
    for index, text in enumerate(logs):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "run.log").write_text(text)
    return folder


def test_known_mean_and_deviation(tmp_path):
    folder = runs(tmp_path, [f"offset_mv           =  {value} from=  2.272730e-08 to=  3.030306e-08\nother = 7\n" for value in ("-2.5", "1.5", "4e0", "9")])
    values = sample_values(folder, "offset_mv", 4)
    assert values == [-2.5, 1.5, 4.0, 9.0]
    mean, deviation = summary(values)
    assert mean == pytest.approx(3.0)
    assert deviation == pytest.approx(4.8131764, rel=1e-6)
    assert summary(values[::-1]) == pytest.approx((mean, deviation))


def test_missing_and_garbled_figures_fail(tmp_path):
    with pytest.raises(SampleError, match="printed 0 times"):
        figure("offset_v = 1\n", "offset_mv")
    with pytest.raises(SampleError, match="printed 2 times"):
        figure("offset_mv = 1\noffset_mv = 2\n", "offset_mv")
    with pytest.raises(SampleError, match="not a number"):
        figure("offset_mv = failed\n", "offset_mv")
    with pytest.raises(SampleError, match="not finite"):
        figure("offset_mv = nan\n", "offset_mv")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(SampleError, match="no run.log"):
        sample_values(runs(tmp_path / "a", ["offset_mv = 1\n", None]), "offset_mv", 2)
    with pytest.raises(SampleError, match="1 runs, expected 10"):
        sample_values(runs(tmp_path / "b", ["offset_mv = 1\n"]), "offset_mv", 10)
    with pytest.raises(SampleError, match="no such folder"):
        sample_values(tmp_path / "c", "offset_mv", 10)
    with pytest.raises(SampleError, match="at least two"):
        summary([1.0])
