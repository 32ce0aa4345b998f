import re

import pytest

from gaymix import deck

BENCHES = deck.ROOT / "benches"


def includes(body):
    return [line.split()[1].rsplit("/", 1)[-1] for line in body.split("\n") if re.match(r"(?i)\.include\s", line)]


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_leaf_netlist_keeps_the_levels_above(tmp_path):
    cells = netlist(tmp_path, ".subckt gm_pair a b\n.ends\n.subckt bias a b\n.ends\n")
    assert includes(deck.mixer_body(cells)) == ["core.sp", "gaymix.sp", "route.sp", "t_match.sp", "l_match.sp"]


def test_drawn_core_is_not_included_twice(tmp_path):
    cells = netlist(tmp_path, ".subckt CORE vdd vss\n.ends\n.subckt ifbuf a b\n.ends\n")
    assert includes(deck.mixer_body(cells)) == ["gaymix.sp", "route.sp", "t_match.sp", "l_match.sp"]


def test_definitions_behind_an_include_count(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "core.spice").write_text(".subckt core vdd vss\n.ends\n")
    cells = netlist(tmp_path, '.include "extracted/core.spice"\n.subckt bias a b\n.ends\n')
    assert "core.sp" not in includes(deck.mixer_body(cells))


def test_partly_repeated_file_fails(tmp_path, monkeypatch):
    (tmp_path / "levels.sp").write_text(".subckt core a\n.ends\n.subckt gaymix a\n.ends\n")
    circuit = tmp_path / "mixer_circuit.sp"
    circuit.write_text(".include levels.sp\n.param code=3\n")
    monkeypatch.setattr(deck, "MIXER_CIRCUIT", circuit)
    with pytest.raises(deck.SimulationError, match="levels.sp defines"):
        deck.mixer_body(netlist(tmp_path, ".subckt core a\n.ends\n"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(deck.SimulationError, match="cannot read"):
        deck.mixer_body(tmp_path / "absent.spice")


def test_parameters_are_set_or_refused(tmp_path):
    cells = netlist(tmp_path, ".subckt bias a b\n.ends\n")
    body = deck.mixer_body(cells, code=7, frf="3.168g")
    assert re.search(r"(?m)^\.param code=7$", body) and re.search(r"(?m)^\.param frf=3\.168g$", body)
    with pytest.raises(deck.SimulationError, match="no gain parameter"):
        deck.mixer_body(cells, gain=1)


def test_circuit_file_keeps_its_first_line(tmp_path, monkeypatch):
    circuit = tmp_path / "mixer_circuit.sp"
    circuit.write_text(".param code=3\n.param tstep_max=4p\n")
    monkeypatch.setattr(deck, "MIXER_CIRCUIT", circuit)
    cells = netlist(tmp_path, ".subckt bias a b\n.ends\n")
    assert re.search(r"(?m)^\.param code=5$", deck.mixer_body(cells, code=5))
    assert deck.mixer_step_s() == pytest.approx(4e-12)


def test_deck_body_drops_the_title(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(".param code=3\n.param frf=1g\n.control\nrun\n.endc\n.end\n")
    body = deck.deck_body(path, netlist(tmp_path, ".subckt bias a b\n.ends\n"))
    assert "code" not in body and ".param frf=1g" in body and "run" not in body


def test_settling_and_step_of_the_circuit():
    assert deck.mixer_settle_s() == pytest.approx(22.7273e-9)
    assert 1e-12 <= deck.mixer_step_s() <= 10e-12


@pytest.mark.parametrize("name", ["mixer.sp", "mixer_code3.sp", "if_band.sp"])
def test_mixer_decks_share_the_circuit(name):
    text = (BENCHES / name).read_text()
    outside = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text).split("\n")[1:]
    lines = [line for line in outside if line.strip() and not line.startswith("*")]
    assert lines == [".include mixer_circuit.sp", ".end"]
