import math

import pytest

from gaymix import noise_split, tone
from gaymix.noise_split import NoiseSplitError

PAIR = "onoise.m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8"
PMOS = "onoise.m.xdut.xcore.xload.xm7.msky130_fd_pr__pfet_01v8"
LOAD_BODY = "onoise_r.xdut.xcore.xload.xrl1.rbody"
LOAD_HEAD = "onoise_r.xdut.xcore.xload.xrl1.rhead"
SOURCE = "onoise_rsrfp"
LEG_PMOS = "onoise.m.xdut.xcore.xpair.xmi2p.msky130_fd_pr__pfet_01v8"
LEG_BODY = "onoise_r.xdut.xcore.xpair.xri2p1.rbody"


def write_point(path, vectors, frequencies=(tone.IF_HZ, tone.IF_HZ + 1e6)):
    """A wrdata file as ngspice writes it with 'all': the scale twice, then the vectors."""
    names = ["frequency", "frequency", *vectors]
    lines = [" ".join(names)]
    for frequency in frequencies:
        lines.append(" ".join(f"{value:.10e}" for value in [frequency, frequency, *vectors.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


def with_generators(devices):
    """Device totals, each with two generators whose root sum of squares is the total, and onoise_spectrum."""
    vectors = {}
    for name, value in devices.items():
        separator = "." if name.startswith("onoise.m.") else "_"
        vectors[name] = value
        vectors[name + separator + "id"] = 0.6 * value
        vectors[name + separator + "1overf"] = 0.8 * value
    vectors["onoise_spectrum"] = math.sqrt(sum(value**2 for value in devices.values()))
    return vectors


# KNOWN ANSWERS

def test_shares_are_of_power_not_amplitude(tmp_path):
    path = write_point(tmp_path / "a.txt", with_generators({PAIR: 3e-9, PMOS: 4e-9}))
    result = noise_split.split(noise_split.read_point(path))
    assert result["groups"]["gm_pair"] == pytest.approx(36.0, abs=1e-6)
    assert result["groups"]["load_pmos"] == pytest.approx(64.0, abs=1e-6)
    assert result["density_nv"] == pytest.approx(5.0, rel=1e-9)
    assert sum(result["groups"].values()) == pytest.approx(100.0, abs=1e-9)


def test_injection_legs_are_apart_from_the_pair(tmp_path):
    path = write_point(tmp_path / "a.txt", with_generators({PAIR: 4e-9, LEG_PMOS: 2e-9, LEG_BODY: 1e-9}))
    result = noise_split.split(noise_split.read_point(path))
    assert result["groups"]["gm_pair"] == pytest.approx(100 * 16 / 21, abs=1e-6)
    assert result["groups"]["injection"] == pytest.approx(100 * 5 / 21, abs=1e-6)


def test_body_and_head_make_one_resistor(tmp_path):
    path = write_point(tmp_path / "a.txt", with_generators({LOAD_BODY: 3e-9, LOAD_HEAD: 4e-9, SOURCE: 5e-9}))
    result = noise_split.split(noise_split.read_point(path))
    assert result["top"][0][0] == "rsrfp"
    assert result["top"][1][0] == "xdut.xcore.xload.xrl1"
    assert result["top"][0][1] == pytest.approx(50.0, abs=1e-6)
    assert result["top"][1][1] == pytest.approx(50.0, abs=1e-6)
    assert len(result["top"]) == 2
    assert result["groups"]["load_rl"] == pytest.approx(50.0, abs=1e-6)
    assert result["groups"]["rf_source_tmatch"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize(
    "vector, instance",
    [
        (PAIR, "xdut.xcore.xpair.xm1"),
        (LOAD_BODY, "xdut.xcore.xload.xrl1"),
        ("onoise_r.xtm.r2n", "xtm.r2n"),
        (SOURCE, "rsrfp"),
    ],
)
def test_instance_names(vector, instance):
    assert noise_split.instance_name(vector) == instance


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_largest_devices_in_either_order(tmp_path, order):
    devices = {PAIR: 1e-9, PMOS: 3e-9, SOURCE: 2e-9}
    if order == "falling":
        devices = dict(reversed(list(devices.items())))
    path = write_point(tmp_path / "a.txt", with_generators(devices))
    result = noise_split.split(noise_split.read_point(path))
    assert [instance for instance, _ in result["top"]] == ["xdut.xcore.xload.xm7", "rsrfp", "xdut.xcore.xpair.xm1"]
    assert [share for _, share in result["top"]] == pytest.approx([900 / 14, 400 / 14, 100 / 14])


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_picks_the_larger_of_two(order):
    values = dict(zip(("first", "second"), order))
    assert noise_split.largest(values, 1) == [("second" if order[1] > order[0] else "first", 2.0)]


def test_figures_of_both_states(tmp_path):
    write_point(tmp_path / "noise_split_a.txt", with_generators({PAIR: 3e-9, PMOS: 4e-9}))
    write_point(tmp_path / "noise_split_b.txt", with_generators({PAIR: 4e-9, PMOS: 3e-9}))
    figures, lines = noise_split.split_figures(tmp_path)
    assert figures["share_a_gm_pair_pct"] == pytest.approx(36.0, abs=1e-6)
    assert figures["share_b_gm_pair_pct"] == pytest.approx(64.0, abs=1e-6)
    assert figures["top1_b_pct"] == pytest.approx(64.0, abs=1e-6)
    assert figures["density_b_nv"] == pytest.approx(5.0, rel=1e-9)
    assert any("state b: xdut.xcore.xpair.xm1 64.00 %" in line for line in lines)


def test_point_is_taken_at_the_if(tmp_path):
    vectors = with_generators({PAIR: 3e-9, PMOS: 4e-9})
    path = tmp_path / "a.txt"
    names = ["frequency", *vectors]
    rows = [[tone.IF_HZ - 1e6, *(2 * value for value in vectors.values())], [tone.IF_HZ, *vectors.values()]]
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]) + "\n")
    assert noise_split.split(noise_split.read_point(path))["density_nv"] == pytest.approx(5.0, rel=1e-9)


# KIT CHECK

def test_poly_ratio_known_answer():
    boltzmann_product = 4 * 1.380649e-23 * 300.15
    plain = {"onoise_spectrum": math.sqrt(boltzmann_product * 1e3), "inoise_spectrum": math.sqrt(boltzmann_product / 1e3)}
    poly = {"onoise_spectrum": math.sqrt(boltzmann_product * 880), "inoise_spectrum": math.sqrt(boltzmann_product / 880)}
    assert noise_split.poly_noise_ratio(poly, plain) == pytest.approx(1.0, rel=1e-9)
    half = {name: value / math.sqrt(2) for name, value in poly.items()}
    assert noise_split.poly_noise_ratio(half, plain) == pytest.approx(0.5, rel=1e-9)


def test_silent_poly_resistor_fails(tmp_path):
    write_point(tmp_path / "plain_noise.txt", {"onoise_spectrum": 4e-9, "inoise_spectrum": 4e-12})
    write_point(tmp_path / "poly_noise.txt", {"onoise_spectrum": 0.0, "inoise_spectrum": 0.0})
    with pytest.raises(NoiseSplitError, match="res_high_po gives 0"):
        noise_split.poly_figures(tmp_path)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseSplitError, match="cannot read"):
        noise_split.split_figures(tmp_path)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("3.0000000000e-09", "3.0e-0x", 1), "non-numeric"),
        (lambda text: text.replace("3.0000000000e-09", "nan", 1), "non-finite"),
        (lambda text: text.rsplit(" ", 1)[0], "fields"),
        (lambda text: text.splitlines()[0], "at least one data row"),
        (lambda text: text.replace("2.6400000000e+08", "2.6300000000e+08"), "0 rows at"),
        (lambda text: text.replace("frequency frequency", "time time", 1), "not frequency"),
    ],
)
def test_garbled_file_fails(tmp_path, edit, message):
    path = write_point(tmp_path / "a.txt", with_generators({PAIR: 3e-9, PMOS: 4e-9}))
    path.write_text(edit(path.read_text()))
    with pytest.raises(NoiseSplitError, match=message):
        noise_split.split(noise_split.read_point(path))


def test_missing_device_fails(tmp_path):
    vectors = with_generators({PAIR: 3e-9, PMOS: 4e-9})
    vectors = {name: value for name, value in vectors.items() if not name.startswith(PMOS)}
    path = write_point(tmp_path / "a.txt", vectors)
    with pytest.raises(NoiseSplitError, match="add to"):
        noise_split.split(noise_split.read_point(path))


def test_generators_without_their_total_fail(tmp_path):
    vectors = with_generators({PAIR: 3e-9, PMOS: 4e-9})
    del vectors[PMOS]
    path = write_point(tmp_path / "a.txt", vectors)
    with pytest.raises(NoiseSplitError, match="pfet_01v8.1overf"):
        noise_split.split(noise_split.read_point(path))


def test_unknown_device_fails(tmp_path):
    path = write_point(tmp_path / "a.txt", with_generators({PAIR: 3e-9, "onoise_rextra": 4e-9}))
    with pytest.raises(NoiseSplitError, match="rextra"):
        noise_split.split(noise_split.read_point(path))


def test_no_spectrum_fails(tmp_path):
    vectors = with_generators({PAIR: 3e-9})
    del vectors["onoise_spectrum"]
    path = write_point(tmp_path / "a.txt", vectors)
    with pytest.raises(NoiseSplitError, match="onoise_spectrum"):
        noise_split.split(noise_split.read_point(path))


def test_scale_repeated_with_other_values_fails(tmp_path):
    path = write_point(tmp_path / "a.txt", with_generators({PAIR: 3e-9, PMOS: 4e-9}))
    text = path.read_text().replace("onoise_spectrum", PAIR, 1)
    path.write_text(text)
    with pytest.raises(NoiseSplitError, match="appears twice"):
        noise_split.read_point(path)
