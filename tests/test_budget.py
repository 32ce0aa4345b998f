import shutil

import pytest

from gaymix import budget
from gaymix.budget import BudgetError

TRIM = "signoff/spec/trim"
VALUES = "signoff/spec/values.csv"
HELD = "temperature/corners/spec/trim"
CODES = "codes.txt"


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


def arguments(folder):
    return [str(folder / "signoff"), "--limits", str(folder / "limits.toml"), "--schematic-record",
            str(folder / "schematic.txt"), "--temperature", str(folder / "temperature"), "--codes", str(folder / CODES)]


def run(folder):
    return budget.budget(folder / "signoff", folder / "limits.toml", folder / "schematic.txt", folder / "temperature",
                         folder / CODES)


def edit(folder, relative, old, new):
    path = folder / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def closures_of(result):
    return {(closure.corner, closure.vdd): closure for closure in result.closures}


# KNOWN NUMBERS

def test_residual_and_worst_half_step_of_each_process(case):
    result = run(case)
    tt, ss = result.processes["tt"], result.processes["ss"]
    assert (tt.code, ss.code) == (3, 2)
    assert tt.process_db == pytest.approx(0.05, abs=1e-9)
    assert tt.residual_db == pytest.approx(0.05, abs=1e-9)
    assert ss.process_db == pytest.approx(0.3, abs=1e-9)
    assert ss.residual_db == pytest.approx(-0.196, abs=1e-9)
    assert ss.corners == ["ss_cold", "ss_hot"]

    # tt's largest step is its first, ss's its last
    assert (tt.steps_from, tt.step_codes, tt.half_step_db) == ("tt", (0, 1), pytest.approx(0.25, abs=1e-9))
    assert (ss.steps_from, ss.step_codes, ss.half_step_db) == ("ss_cold", (6, 7), pytest.approx(0.3, abs=1e-9))


@pytest.mark.parametrize("line, old, new, process, codes, half", [
    ("codes tt ", "gain_code7_db=10.28", "gain_code7_db=10.62", "tt", (6, 7), 0.31),
    ("codes ss_cold ", "gain_code0_db=8,", "gain_code0_db=7.6,", "ss", (0, 1), 0.35),
])
def test_worst_step_moves_to_the_other_end(case, line, old, new, process, codes, half):
    edit(case, CODES, old, new)
    term = run(case).processes[process]
    assert term.step_codes == codes
    assert term.half_step_db == pytest.approx(half, abs=1e-9)


@pytest.mark.parametrize("gains, expected", [
    ({0: 7.0, 1: 7.6, 2: 8.0, 3: 8.3, 4: 8.5, 5: 8.7, 6: 8.9, 7: 9.0}, (0.6, 0, 1)),
    ({0: 7.0, 1: 7.1, 2: 7.3, 3: 7.5, 4: 7.8, 5: 8.1, 6: 8.5, 7: 9.1}, (0.6, 6, 7)),
])
def test_largest_step_in_either_order(gains, expected):
    step, lower, upper = budget.largest_step(gains)
    assert (round(step, 9), lower, upper) == expected


def test_supply_and_temperature_at_each_end(case):
    corners = {term.corner: term for term in run(case).corners}
    assert corners["tt"].supply_db == pytest.approx({1.71: -0.146, 1.89: 0.054}, abs=1e-9)
    assert corners["tt"].temperature_db == pytest.approx({1.71: 0.0, 1.89: 0.0}, abs=1e-9)
    assert corners["ss_cold"].supply_db == pytest.approx({1.71: -0.1, 1.89: 0.05}, abs=1e-9)
    assert corners["ss_cold"].temperature_db == pytest.approx({1.71: 0.385, 1.89: 0.155}, abs=1e-9)
    assert corners["ss_hot"].temperature_db == pytest.approx({1.71: -0.39, 1.89: -0.38}, abs=1e-9)
    assert [corners[name].runs_from for name in ("tt", "ss_cold", "ss_hot")] == ["tt", "ss_cold", "ss_cold"]


def test_known_case_closes_everywhere(case):
    result = run(case)
    closures = closures_of(result)
    assert len(closures) == 6
    assert closures[("ss_hot", 1.71)].sum_db == pytest.approx(-0.686, abs=1e-9)
    assert closures[("ss_cold", 1.89)].sum_db == pytest.approx(0.009, abs=1e-9)
    assert max(abs(closure.difference_db) for closure in closures.values()) < 1e-9
    assert result.open_places == []
    text = budget.render(result)
    assert "Every place closes within 0.01 dB." in text
    assert "does not close" not in text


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
    assert "| ss | 2 | +0.3000 | -0.1960 | +0.6000 | 6 and 7 | ±0.3000 | ss_cold |" in text
    assert "| ss_hot | ss | 85 | 2 | -0.1000 | +0.0500 | -0.3900 | -0.3800 | ss_cold |" in text
    assert "| ss_hot | 1.89 | -0.1960 | +0.0500 | -0.3800 | -0.5260 | -0.5260 | +0.00000 |" in text
    assert "| tt temp=-40 vdd=1.89 | 10 | -0.2500 | +0.8500 | +0.3000 | 0.5500 |" in text
    assert "| 9.7500 | 8.9460 | +0.8040 |" in text
    assert "recorded run outside CI" in text
    assert "search figures agree within 0.00000 dB" in text
    assert "ss_hot takes its temperature run from ss_cold" in text


def test_main_prints_the_report(case, capsys):
    budget.main(arguments(case))
    assert "| tt | tt | 27 | 3 | -0.1460 | +0.0540 | +0.0000 | +0.0000 | tt |" in capsys.readouterr().out


def test_main_fails_without_a_run(tmp_path):
    with pytest.raises(SystemExit, match="budget: .*missing"):
        budget.main([str(tmp_path), "--limits", str(budget.LIMITS)])


def test_search_within_a_hundredth_is_one_process(case):
    for vdd in ("1.71", "1.89"):
        edit(case, f"{TRIM}/ss_hot_vdd_{vdd}/command.log", "search_code2_db = 8.7", "search_code2_db = 8.706")
    result = run(case)
    assert result.processes["ss"].agreement_db == pytest.approx(0.006, abs=1e-9)
    assert result.processes["ss"].residual_db == pytest.approx(-0.193, abs=1e-9)
    assert result.open_places == []


# PLACES THAT DO NOT CLOSE

def test_temperature_run_off_the_sign_off_run_is_named(case, capsys):
    edit(case, f"{HELD}/ss_cold_temp_85.0_vdd_1.71/command.log", "gain_db = 8.21", "gain_db = 8.19")
    result = run(case)
    assert [(closure.corner, closure.vdd) for closure in result.open_places] == [("ss_hot", 1.71)]
    assert result.open_places[0].difference_db == pytest.approx(-0.02, abs=1e-9)

    # The record is still written, and main returns normally
    budget.main(arguments(case))
    out = capsys.readouterr().out
    assert ("ss_hot at 1.71 V does not close: its terms add to -0.7060 dB against a measured spread of "
            "-0.6860 dB, 0.0200 dB apart.") in out
    assert out.count("does not close") == 1
    assert "Every place closes" not in out


@pytest.mark.parametrize("place, measured, changed, difference", [("ss_hot_vdd_1.89", "-0.526", "-0.546", 0.02),
                                                                  ("ss_cold_vdd_1.71", "0.089", "0.109", -0.02)])
def test_measured_spread_off_either_way_is_named(case, place, measured, changed, difference):
    edit(case, f"{TRIM}/{place}/command.log", f"spread_db = {measured}", f"spread_db = {changed}")
    corner, vdd = place.split("_vdd_")
    edit(case, VALUES, f"{corner} vdd={vdd},{measured},", f"{corner} vdd={vdd},{changed},")
    result = run(case)
    assert [(closure.corner, closure.vdd) for closure in result.open_places] == [(corner, float(vdd))]
    assert result.open_places[0].difference_db == pytest.approx(difference, abs=1e-9)
    assert f"{corner} at {vdd} V does not close" in budget.render(result)


# INPUTS THAT FAIL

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
    ("temperature", "missing"),
    (f"{HELD}/ss_cold_temp_85.0_vdd_1.89/command.log", "missing"),
    (f"{HELD}/ss_cold_temp_85.0_vdd_1.89", "no trim run of ss_cold at 85 C and 1.89 V"),
    (f"{HELD}/ss_cold_temp_27.0_vdd_1.71", "no trim run of ss_cold at 27 C and 1.71 V"),
    ("temperature/tt", "0 corners of tt's process"),
    (CODES, "cannot read"),
])
def test_missing_input_fails(case, relative, match):
    remove(case, relative)
    with pytest.raises(BudgetError, match=match):
        run(case)


def test_temperature_point_run_twice_fails(case):
    twice = "ss_cold_temp_27.0_vdd_1.71"
    shutil.copytree(case / HELD / twice, case / "temperature" / "tt" / "spec" / "trim" / twice)
    with pytest.raises(BudgetError, match="run twice"):
        run(case)


def test_stray_temperature_folder_fails(case):
    (case / HELD / "ss_cold_85_vdd_1.71").mkdir()
    with pytest.raises(BudgetError, match="not a CORNER_temp_T_vdd_V run folder"):
        run(case)


SS_COLD_LOW = f"{TRIM}/ss_cold_vdd_1.71/command.log"
HELD_HOT = f"{HELD}/ss_cold_temp_85.0_vdd_1.71/command.log"
HELD_TRIM = f"{HELD}/ss_cold_temp_27.0_vdd_1.89/command.log"
MISMATCH_HIGH = 'gain_spread_mismatch,"tt temp=85 vdd=1.89, 3sigma of 10 samples",-0.1,dB,schematic\n'
TT_CODES = "codes tt temp=27.0 vdd=1.8: "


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
    (HELD_HOT, "gain_db = 8.21", "gain_db = 8.21 dB", "not a 'name = value'"),
    (HELD_HOT, "gain_db = 8.21", "gain_db = 8.2.1", "not a number"),
    (HELD_HOT, "gain_db = 8.21\n", "", "no gain_db"),
    (HELD_HOT, "code = 2", "code = 3", "holds code 3, the sign-off run's ss_hot code 2"),
    (HELD_TRIM, "search_code2_db = 8.7", "search_code2_db = 8.75", "not of one netlist"),
    (CODES, "gain_code5_db=9.7,", "gain_code5_db=9.7dB,", "not NAME=NUMBER"),
    (CODES, "gain_code5_db=9.7, ", "", "not 0 to 7"),
    (CODES, TT_CODES, "codes tt temp=85.0 vdd=1.8: ", "not at 27 C and 1.8 V"),
    (CODES, TT_CODES, "codes tt temp=27.0: ", "not at 27 C and 1.8 V"),
    (CODES, "codes ss_cold ", "codes tt ", "codes tt twice"),
    (CODES, "codes ss_cold ", "codes ff_hot ", "0 corners of ss_cold's process"),
    (CODES, TT_CODES, "trim tt temp=27.0 vdd=1.8: ", "bench trim, not codes"),
    (CODES, "make codes:", "make codes-hot:", "made by make codes-hot"),
    (CODES, "extracted core", "schematic core", "on the schematic core"),
    (CODES, "gain_code3_db=8.946", "gain_code3_db=8.996", "not of one netlist"),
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


def test_main_exits_non_zero_on_bad_input(case):
    edit(case, HELD_HOT, "gain_db = 8.21", "gain_db = 8.2.1")
    with pytest.raises(SystemExit, match="budget: .*not a number"):
        budget.main(arguments(case))
