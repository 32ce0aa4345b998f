import pytest

from gaymix.records import Range, RecordError, indexed, level_dbm, made_by, number, read_record


def write(tmp_path, text, name="record.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


HEADER = "# made by make codes: trim codes 0 to 7 at 27 C and 1.8 V, extracted core\n"
CLOSING = "Not a sign-off. Schematic of ifbuf, bias; runs in build/signoff/gaymix.sim.codes/spec\n"


# KNOWN RECORDS

def test_codes_case(cases):
    lines = read_record(cases / "records" / "codes.txt")
    assert [(line.bench, line.corner) for line in lines] == [("codes", "tt"), ("codes", "ss_cold"), ("codes", "ff_hot")]
    assert lines[0].conditions == {"temp": 27.0, "vdd": 1.8}
    assert lines[0].figures["gain_code3_db"] == 8.5
    assert indexed(lines[2], r"gain_code(\d)_db", int) == [(code, 6.6 + 0.5 * code) for code in range(8)]


def test_made_by(cases, tmp_path):
    assert made_by(cases / "records" / "codes.txt") == ("codes", "extracted core")
    noise = write(tmp_path, "# made by make noise: shares, tt, schematic core, whose device names the grouping reads\n")
    assert made_by(noise) == ("noise", "schematic core")


def test_row_lines_pass(cases):
    lines = read_record(cases / "records" / "temperature.txt")
    assert len(lines) == 8
    assert all(line.bench == "trim" for line in lines)
    assert lines[6].conditions == {"temp": 85.0, "vdd": 1.71}
    assert number(lines[6], "code") == 5.0
    assert number(lines[6], "spread_db") == -0.8


def test_ranges_none_and_mismatch(tmp_path):
    path = write(tmp_path, HEADER + "trim tt temp=-40 vdd=1.71 mismatch: search_code3_db=8.3769..9.4881(sigma 0.317), "
                 "search_code4_db=none, code=2..4(sigma 0.667), gain_db=-1e-3\n"
                 "s11 ss_cold_res_low vdd=1.71: s11_db=-14.145..-14.145\n" + CLOSING)
    first, second = read_record(path)
    assert first.conditions == {"temp": -40.0, "vdd": 1.71, "mismatch": True}
    assert first.figures["search_code3_db"] == Range(8.3769, 9.4881, 0.317)
    assert first.figures["search_code4_db"] is None
    assert first.figures["gain_db"] == -0.001
    assert second.corner == "ss_cold_res_low"
    assert second.figures["s11_db"] == Range(-14.145, -14.145, None)
    with pytest.raises(RecordError, match="not a single number"):
        number(first, "code")
    with pytest.raises(RecordError, match="not a single number"):
        number(first, "search_code4_db")
    with pytest.raises(RecordError, match="no figure gain_max_db"):
        number(first, "gain_max_db")


@pytest.mark.parametrize("word, level", [("m40", -40.0), ("m22p5", -22.5), ("m6", -6.0), ("3", 3.0), ("0p25", 0.25)])
def test_levels(word, level):
    assert level_dbm(word) == level


def test_level_curve_sorted(cases):
    sweep = read_record(cases / "records" / "level_sweep.txt")
    assert indexed(sweep[1], r"gain_(m?\d+(?:p\d+)?)dbm_db", level_dbm) == [(-40.0, 8.6), (-22.5, 8.5), (-12.0, 7.5)]


# BAD RECORDS

def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="nothere.txt: cannot read"):
        read_record(tmp_path / "nothere.txt")
    with pytest.raises(RecordError, match="nothere.txt: cannot read"):
        made_by(tmp_path / "nothere.txt")


@pytest.mark.parametrize(
    "line",
    [
        "codes tt temp=27.0 vdd=1.8: gain_code0_db=7.3325 gain_code1_db=7.9685",  # lost comma
        "codes tt: gain_code0_db=7.3x",
        "codes tt: gain_code0_db=",
        "codes tt:",
        "codes tt gain_code0_db=7.3",
        "mixer tt: 1 of 2 runs failed: ngspice exit 1; see build/signoff/gaymix/spec/mixer/tt/run.log",
        "mixer tt: no line 'name = number' was printed",
        "codes tt warm: gain_code0_db=7.3",
        "codes tt vdd=1.71 vdd=1.89: gain_code0_db=7.3",
        "codes tt: gain_code0_db=7.3, gain_code0_db=7.4",
        "Not a sign-off.",
        "share of the output noise power at 264 MHz     state a     state b",
    ],
)
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, HEADER + "codes ss_cold: gain_code0_db=7.4\n" + line + "\n" + CLOSING)
    with pytest.raises(RecordError, match="line 3"):
        read_record(path)


def test_cut_line_fails(tmp_path):
    figures = ", ".join(f"share{index}_pct=1" for index in range(30))
    path = write(tmp_path, HEADER + f"noise_split tt: {figures} and 4 more\n")
    with pytest.raises(RecordError, match="first 30"):
        read_record(path)


def test_header_only_fails(tmp_path):
    with pytest.raises(RecordError, match="no bench line"):
        read_record(write(tmp_path, HEADER + CLOSING))


@pytest.mark.parametrize("first", ["codes tt: gain_code0_db=7.3", "# made by make codes: trim codes 0 to 7", ""])
def test_header_without_netlist_fails(tmp_path, first):
    with pytest.raises(RecordError, match="first line"):
        made_by(write(tmp_path, first + "\ncodes tt: gain_code0_db=7.3\n"))


def test_repeated_index_fails(tmp_path):
    line = read_record(write(tmp_path, HEADER + "level_sweep tt: gain_m22dbm_db=8.8, gain_m22p0dbm_db=8.7\n"))[0]
    with pytest.raises(RecordError, match="two figures for -22.0"):
        indexed(line, r"gain_(m?\d+(?:p\d+)?)dbm_db", level_dbm)


@pytest.mark.parametrize("word", ["m", "m22.5", "-22", "22dbm", ""])
def test_garbled_level_fails(word):
    with pytest.raises(RecordError, match="not a level"):
        level_dbm(word)
