import shutil

import pytest

from gaymix import budget
from gaymix.budget import BudgetError

TRIM = "signoff/spec/trim"
VALUES = "signoff/spec/values.csv"


# The budget case was written against a nominal gain of 8.896 dB.
CASE_NOMINAL_DB = 8.896


@pytest.fixture(autouse=True)
def case_nominal(monkeypatch):
    monkeypatch.setattr(budget, "NOMINAL_GAIN_DB", CASE_NOMINAL_DB)


@pytest.fixture
def case(tmp_path, cases):
    folder = tmp_path / "budget"
    shutil.copytree(cases / "budget", folder)
    return folder


def run(folder):
    return budget.budget(folder / "signoff", folder / "limits.toml", folder / "schematic.txt")


def edit(folder, relative, old, new):
    path = folder / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_terms_of_each_process_and_corner(case):
    result = run(case)
    tt, ss = result.processes["tt"], result.processes["ss"]
    assert (tt.code, ss.code) == (3, 2)
    assert tt.process_db == pytest.approx(0.05, abs=1e-9)
    assert tt.residual_db == pytest.approx(0.05, abs=1e-9)
    assert ss.process_db == pytest.approx(0.3, abs=1e-9)
    assert ss.residual_db == pytest.approx(-0.196, abs=1e-9)
    assert ss.corners == ["ss_cold", "ss_hot"]

    corners = {term.corner: term for term in result.corners}
    assert [corners[name].span_db for name in ("tt", "ss_cold", "ss_hot")] == pytest.approx([0.2, -0.08, 0.16], abs=1e-9)
    temperatures = [corners[name].temperature_db for name in ("tt", "ss_cold", "ss_hot")]
    assert temperatures == pytest.approx([-0.046, 0.245, -0.41], abs=1e-9)


def test_closure_adds_half_the_span_by_supply_end(case):
    closures = {(closure.corner, closure.vdd): closure for closure in run(case).closures}
    assert len(closures) == 6
    assert closures[("ss_cold", 1.71)].supply_db == pytest.approx(0.04, abs=1e-9)
    assert closures[("ss_cold", 1.89)].supply_db == pytest.approx(-0.04, abs=1e-9)
    assert closures[("ss_hot", 1.71)].supply_db == pytest.approx(-0.08, abs=1e-9)
    assert closures[("ss_hot", 1.71)].sum_db == pytest.approx(-0.686, abs=1e-9)
    assert closures[("tt", 1.89)].sum_db == pytest.approx(0.104, abs=1e-9)
    assert max(abs(closure.difference_db) for closure in closures.values()) < 1e-9


def test_mismatch_takes_both_figures_in_either_order(case):
    terms = run(case).mismatch
    assert [term.place for term in terms] == ["tt temp=-40 vdd=1.89", "tt temp=85 vdd=1.89"]
    assert [(term.low_db, term.high_db) for term in terms] == [(-0.25, 0.85), (-0.7, -0.1)]
    assert terms[0].samples == 10


def test_extraction_is_schematic_less_extracted(case):
    result = run(case)
    assert result.schematic_db == 9.75
    assert result.extracted_db == 8.946
    assert result.extraction_db == pytest.approx(0.804, abs=1e-9)


def test_report(case):
    text = budget.render(run(case))
    assert "| ss_cold | ss | -40 | 2 | +0.3000 | -0.1960 | ±0.0400 | -0.0800 | +0.2450 |" in text
    assert "| ss_hot | 1.89 | -0.1960 | -0.4100 | +0.0800 | -0.5260 | -0.5260 | +0.00000 |" in text
    assert "| tt temp=-40 vdd=1.89 | 10 | -0.2500 | +0.8500 | +0.3000 | 0.5500 |" in text
    assert "| 9.7500 | 8.9460 | +0.8040 |" in text
    assert "recorded run outside CI" in text
    assert "search figures agree within 0.00000 dB" in text


def test_main_prints_the_report(case, capsys):
    budget.main([str(case / "signoff"), "--limits", str(case / "limits.toml"),
                 "--schematic-record", str(case / "schematic.txt")])
    assert "| tt | tt | 27 | 3 | +0.0500 | +0.0500 | ±0.1000 | +0.2000 | -0.0460 |" in capsys.readouterr().out


def test_main_fails_without_a_run(tmp_path):
    with pytest.raises(SystemExit, match="budget: .*missing"):
        budget.main([str(tmp_path), "--limits", str(budget.LIMITS)])


def test_search_within_a_hundredth_is_one_process(case):
    for vdd in ("1.71", "1.89"):
        edit(case, f"{TRIM}/ss_hot_vdd_{vdd}/command.log", "search_code2_db = 8.7", "search_code2_db = 8.706")
    result = run(case)
    assert result.processes["ss"].agreement_db == pytest.approx(0.006, abs=1e-9)
    assert result.processes["ss"].residual_db == pytest.approx(-0.193, abs=1e-9)


@pytest.mark.parametrize("place, measured, changed", [("ss_hot_vdd_1.89", "-0.526", "-0.546"),
                                                      ("ss_cold_vdd_1.71", "0.089", "0.109")])
def test_closure_miss_either_way_fails(case, place, measured, changed):
    edit(case, f"{TRIM}/{place}/command.log", f"spread_db = {measured}", f"spread_db = {changed}")
    corner, vdd = place.split("_vdd_")
    edit(case, VALUES, f"{corner} vdd={vdd},{measured},", f"{corner} vdd={vdd},{changed},")
    with pytest.raises(BudgetError, match=f"do not add .*{corner} {vdd} V sums"):
        run(case)


def remove(folder, relative):
    path = folder / relative
    assert path.exists()
    shutil.rmtree(path) if path.is_dir() else path.unlink()


@pytest.mark.parametrize("relative, match", [
    (f"{TRIM}/ss_hot_vdd_1.89/command.log", "missing"),
    (f"{TRIM}/tt_vdd_1.71", "missing"),
    (VALUES, "missing"),
    ("schematic.txt", "missing"),
    ("limits.toml", "missing"),
])
def test_missing_file_fails(case, relative, match):
    remove(case, relative)
    with pytest.raises(BudgetError, match=match):
        run(case)


SS_COLD_LOW = f"{TRIM}/ss_cold_vdd_1.71/command.log"
MISMATCH_HIGH = 'gain_spread_mismatch,"tt temp=85 vdd=1.89, 3sigma of 10 samples",-0.1,dB,schematic\n'


@pytest.mark.parametrize("relative, old, new, match", [
    (SS_COLD_LOW, "gain_db = 8.985", "gain_db: 8.985", "not a 'name = value'"),
    (SS_COLD_LOW, "gain_db = 8.985", "gain_db = 8.985dB", "not a number"),
    (SS_COLD_LOW, "gain_db = 8.985", "gain_db = nan", "not a finite"),
    (SS_COLD_LOW, "code = 2\n", "code = 2\ngain_db = 8.985\n", "printed twice"),
    (SS_COLD_LOW, "code = 2\n", "", "no code"),
    (SS_COLD_LOW, "code = 2", "code = 2.5", "not a trim code"),
    (SS_COLD_LOW, "search_code2_db = 8.7\n", "", "no search_code2_db"),
    (SS_COLD_LOW, "search_code3_db = 9.196\n", "", "no search_code3_db"),
    (SS_COLD_LOW, "spread_db = 0.089\n", "", "no spread_db"),
    (SS_COLD_LOW, "search_code3_db = 9.196", "search_code3_db = 9.216", "differs by more than 0.01 dB"),
    (SS_COLD_LOW, "search_code2_db = 8.7", "search_code2_db = 8.685", "differs by more than 0.01 dB"),
    (SS_COLD_LOW, "code = 2", "code = 3", "different codes"),
    (VALUES, "function_tt,tt,8.946,dB,schematic\n", "", "0 figures of function_tt"),
    (VALUES, "function_tt,tt,8.946,dB,schematic\n", "function_tt,tt,8.946,dB,schematic\n" * 2,
     "2 figures of function_tt"),
    (VALUES, "function_tt,tt,8.946,", "function_tt,tt,8.9x6,", "not a number"),
    (VALUES, "function_tt,tt,8.946,dB,", "function_tt,tt,8.946,mV,", "not dB"),
    (VALUES, "s11,tt,-14.5,dB,schematic", "s11,tt,-14.5,dB", "4 fields"),
    (VALUES, "row,where,value", "row,place,value", "first line"),
    (VALUES, "gain_spread,ss_hot vdd=1.71,-0.686,dB,schematic\n", "", "0 figures of gain_spread at ss_hot vdd=1.71"),
    (VALUES, "ss_hot vdd=1.71,-0.686", "ss_hot vdd=1.71,-0.696", "the trim log's spread_db"),
    (VALUES, MISMATCH_HIGH, "", "1 gain_spread_mismatch figures"),
    (VALUES, MISMATCH_HIGH, MISMATCH_HIGH * 2, "3 gain_spread_mismatch figures"),
    (VALUES, "tt temp=85 vdd=1.89, 3sigma of 10", "tt temp=85 vdd=1.89, 3sigma of 9", "has 9 samples"),
    (VALUES, "tt temp=-40 vdd=1.89, 3sigma of 10", "tt temp=-40 vdd=1.71, 3sigma of 10", "0 gain_spread_mismatch places"),
    ("schematic.txt", "mixer tt: gain_db=9.75,", "mixer tt: gain=9.75,", "no gain_db"),
    ("schematic.txt", "gain_db=9.75,", "gain_db=9.75 dB,", "not a number"),
    ("schematic.txt", "mixer ss_cold:", "mixer tt:", "2 'mixer tt:' lines"),
    ("limits.toml", "at = {vdd = [1.71, 1.89]}", "at = {vdd = [1.71]}", "two supply ends"),
])
def test_bad_input_fails(case, relative, old, new, match):
    edit(case, relative, old, new)
    with pytest.raises(BudgetError, match=match):
        run(case)
