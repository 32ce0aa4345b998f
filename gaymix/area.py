"""Drawn core's bounding box and each schematic block's device area."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CORE_GDS = ROOT / "build" / "layout" / "core.gds"
TOP = "gaymix"
DRAWN = ("gm_pair", "quad", "load")
UNDRAWN = ("bias", "ifbuf")

KINDS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__res_high_po": "res",
    "sky130_fd_pr__cap_mim_m3_1": "cap",
}
PLAIN_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class AreaError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    areas: dict = field(default_factory=lambda: {kind: 0.0 for kind in KINDS.values()})
    instances: list = field(default_factory=list)  # names of the subcircuits placed inside


def _lines(text):
    """Logical lines with continuations joined, comments dropped, and each line's first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise AreaError(f"line {number}: continuation with no line before it")
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return joined


def _number(text, key, where):
    if not PLAIN_NUMBER.fullmatch(text):
        raise AreaError(f"{where}: {key}={text} is not a plain number in um")
    value = float(text)
    if not value > 0:
        raise AreaError(f"{where}: {key}={text} must be positive")
    return value


def _device_area(model, params, where):
    """Drawn area in um2 of one kit device: gate, resistor body or capacitor plate."""
    for key in ("w", "l"):
        if key not in params:
            raise AreaError(f"{where}: {model} has no {key}")
    width, length = _number(params["w"], "w", where), _number(params["l"], "l", where)
    copies = _number(params.get("m", "1"), "m", where)
    if "nf" in params:
        _number(params["nf"], "nf", where)

    # The kit's w is the total over nf fingers, so w x l is the whole drawn gate.
    return copies * width * length


def parse_cells(text, source="netlist"):
    """Subcircuits of a SPICE text, each with its device area by kind and the subcircuits it places."""
    cells = {}
    current = None
    for number, line in _lines(text):
        where = f"{source} line {number}"
        tokens = line.split()
        word = tokens[0].lower()

        # Subcircuit bounds
        if word == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise AreaError(f"{where}: .subckt with no name")
            current = Cell(tokens[1].lower())
            continue
        if word == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends with no .subckt")
            cells[current.name] = current
            current = None
            continue
        if word.startswith(".") or current is None:
            continue

        # Ideal capacitors are the schematic's wire-load estimates, not devices
        if word.startswith("c"):
            continue
        if not word.startswith("x"):
            raise AreaError(f"{where}: {tokens[0]} is not a kit device or a subcircuit")

        # Instance: name, nodes, model, then key=value pairs
        positional = [token for token in tokens if "=" not in token]
        assignments = tokens[len(positional):]
        if tokens[:len(positional)] != positional:
            raise AreaError(f"{where}: a parameter stands before the model name")
        if len(positional) < 3:
            raise AreaError(f"{where}: an instance needs nodes and a model")
        params = {}
        for assignment in assignments:
            key, _, value = assignment.partition("=")
            if not key or not value:
                raise AreaError(f"{where}: '{assignment}' is not key=value")
            params[key.lower()] = value
        model = positional[-1].lower()
        if model in KINDS:
            current.areas[KINDS[model]] += _device_area(model, params, where)
        elif params:
            raise AreaError(f"{where}: parameters on the subcircuit {model}")
        else:
            current.instances.append(model)
    if current is not None:
        raise AreaError(f"{source}: {current.name} has no .ends")
    return cells


def instance_counts(cells, top):
    """How many times each subcircuit is placed below top, top itself counted once."""
    counts = {}

    def visit(name, depth):
        if name not in cells:
            raise AreaError(f"subcircuit {name} is placed but not defined")
        if depth > 16:
            raise AreaError(f"subcircuits nest deeper than 16 levels below {top}")
        counts[name] = counts.get(name, 0) + 1
        for child in cells[name].instances:
            visit(child, depth + 1)

    visit(top, 0)
    return counts


def read_cells(folder):
    cells = {}
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise AreaError(f"{folder}: no .sp files")
    for path in paths:
        for name, cell in parse_cells(path.read_text(), path.name).items():
            if name in cells:
                raise AreaError(f"{path.name}: {name} is defined twice")
            cells[name] = cell
    return cells


def bounding_box(gds):
    """Width and height in um of the GDS file's single top cell."""
    # KLayout's Python module imports here and reads the GDS in the same process, where
    # Magic would need a batch session to report the same box.
    try:
        import klayout.db
    except ImportError:
        raise AreaError("the klayout Python module is not installed") from None

    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds}: no such file (run make layout)")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or not box.width() > 0 or not box.height() > 0:
        raise AreaError(f"{gds}: empty top cell")
    return box.width(), box.height()


def _figures(cell):
    areas = ", ".join(f"{kind}_um2={area:.5g}" for kind, area in cell.areas.items())
    return f"{areas}, total_um2={sum(cell.areas.values()):.5g}"


def main():
    width, height = bounding_box(CORE_GDS)
    print(f"area core drawn: width_um={width:.5g}, height_um={height:.5g}, area_um2={width * height:.5g}")

    cells = read_cells(CELLS)
    counts = instance_counts(cells, TOP)
    for name in DRAWN + UNDRAWN:
        if name not in counts:
            sys.exit(f"{name} is not placed in {TOP}")
        print(f"area {name}: {_figures(cells[name])}, instances={counts[name]}")

    # Undrawn blocks, every instance
    undrawn = sum(counts[name] * sum(cells[name].areas.values()) for name in UNDRAWN)
    drawn = sum(counts[name] * sum(cells[name].areas.values()) for name in DRAWN)
    print(f"area undrawn (bias, ifbuf): total_um2={undrawn:.5g}")
    print(f"area drawn blocks (gm_pair, quad, load): total_um2={drawn:.5g}, share_of_box={drawn / (width * height):.3g}")


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        sys.exit(f"area: {error}")
