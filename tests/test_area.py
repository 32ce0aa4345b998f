import pytest

from gaymix.area import AreaError, instance_counts, parse_cells


def test_known_areas(cases):
    cells = parse_cells((cases / "area_cells.sp").read_text())
    leaf = cells["leaf"]
    assert leaf.areas["nfet"] == pytest.approx(6.0)
    assert leaf.areas["pfet"] == pytest.approx(8.0)
    assert leaf.areas["res"] == pytest.approx(14.1)
    assert leaf.areas["cap"] == pytest.approx(50.0)
    assert cells["other"].areas["nfet"] == pytest.approx(3.0)
    assert instance_counts(cells, "top") == {"top": 1, "leaf": 2, "other": 1}


def test_garbled_width_fails(cases):
    with pytest.raises(AreaError, match="line 3: w=1O is not a plain number"):
        parse_cells((cases / "area_garbled.sp").read_text())


@pytest.mark.parametrize("line, message", [
    ("xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1", "has no l"),
    ("xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l= nf=1", "not key=value"),
    ("xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2u l=1", "not a plain number"),
    ("xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=-2 l=1", "must be positive"),
    ("m1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1", "not a kit device"),
    ("x1 a b leaf m=2", "parameters on the subcircuit"),
])
def test_bad_device_lines_fail(line, message):
    with pytest.raises(AreaError, match=message):
        parse_cells(f".subckt cell a b vss vdd\n{line}\n.ends\n")


def test_unended_and_undefined_cells_fail():
    with pytest.raises(AreaError, match="no .ends"):
        parse_cells(".subckt cell a\nxr1 a b vss sky130_fd_pr__res_high_po w=1.41 l=2\n")
    cells = parse_cells(".subckt top a\nx1 a missing\n.ends\n")
    with pytest.raises(AreaError, match="missing is placed but not defined"):
        instance_counts(cells, "top")
