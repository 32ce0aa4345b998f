import re

import pytest

from gaymix import deck


def includes(body):
    return [line.split()[1].rsplit("/", 1)[-1] for line in body.split("\n") if re.match(r"(?i)\.include\s", line)]


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_leaf_netlist_keeps_the_levels_above(tmp_path):
    cells = netlist(tmp_path, ".subckt gm_pair a b\n.ends\n.subckt bias a b\n.ends\n")
    assert includes(deck.mixer_body(cells)) == ["core.sp", "gaymix.sp", "t_match.sp", "l_match.sp"]


def test_drawn_core_is_not_included_twice(tmp_path):
    cells = netlist(tmp_path, ".subckt CORE vdd vss\n.ends\n.subckt ifbuf a b\n.ends\n")
    assert includes(deck.mixer_body(cells)) == ["gaymix.sp", "t_match.sp", "l_match.sp"]


def test_definitions_behind_an_include_count(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "core.spice").write_text(".subckt core vdd vss\n.ends\n")
    cells = netlist(tmp_path, '.include "extracted/core.spice"\n.subckt bias a b\n.ends\n')
    assert "core.sp" not in includes(deck.mixer_body(cells))


def test_partly_repeated_file_fails(tmp_path, monkeypatch):
    (tmp_path / "levels.sp").write_text(".subckt core a\n.ends\n.subckt gaymix a\n.ends\n")
    mixer = tmp_path / "mixer.sp"
    mixer.write_text("title\n.include levels.sp\n.param code=3\n.end\n")
    monkeypatch.setattr(deck, "MIXER_DECK", mixer)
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
