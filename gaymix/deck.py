"""Decks that command benches write around signoff's header and netlist, and their runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

from gaymix.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
MIXER_CIRCUIT = ROOT / "benches" / "mixer_circuit.sp"  # the mixer testbench without a title or control block


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """Run folder, kit header, netlist, supply and temperature that signoff gives a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"{missing} is not set: run this bench through signoff")
    return folder, header, netlist, vdd, temp


def corner_header(header, vdd, temp):
    """The corner's header with its supply and temperature replaced."""
    kept = [line for line in header.split("\n") if not re.match(r"(?i)\s*(\.temp\b|\.param\s+vdd\s*=)", line)]
    return "\n".join(kept + [f".temp {temp:g}", f".param vdd={vdd:g}"])


def set_param(body, name, value):
    """The body with `.param NAME=...` given a new value; the deck must have the parameter."""
    pattern = rf"(?im)^\.param {name}=\S+"
    if not re.search(pattern, body):
        raise SimulationError(f"the deck has no {name} parameter to set")
    return re.sub(pattern, f".param {name}={value}", body)


def subcircuits(path, depth=0):
    """Names of the subcircuits that a SPICE file and the files it includes define, in lower case."""
    path = Path(path)
    if depth > 8:
        raise SimulationError(f"{path}: includes nest deeper than 8 files")
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error.strerror or error})") from None
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    for included in re.findall(r"(?im)^\s*\.include\s+\"?([^\"\s]+)", text):
        names |= subcircuits(path.parent / included, depth + 1)
    return names


def _include(match, defined, folder):
    """An absolute .include line, or nothing where the netlist already defines every cell of the file."""
    path = (folder / match[2]).resolve()
    cells = subcircuits(path)
    repeated = cells & defined
    if repeated and repeated != cells:
        raise SimulationError(f"{path.name} defines {sorted(repeated)} as the netlist does, and {sorted(cells - repeated)} beside")
    return "" if repeated else match[1] + str(path)


def _body(path, text, netlist, params):
    defined = subcircuits(netlist)
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    body = re.sub(r"(?im)^(\.include\s+)(\S+)", lambda match: _include(match, defined, path.parent), body)
    for name, value in params.items():
        body = set_param(body, name, value)
    return body


def deck_body(deck, netlist, **params):
    """A deck's circuit and sources without its title and control block, with params set.

    Includes are made absolute, and a file whose cells the netlist already defines is left out, since
    ngspice keeps the first definition of a subcircuit and a second one would only hide which one ran.
    """
    deck = Path(deck)
    return _body(deck, deck.read_text().partition("\n")[2], netlist, params)


def mixer_body(netlist, **params):
    """The mixer testbench's circuit and sources, with params set. Its file has no title line to drop."""
    return _body(MIXER_CIRCUIT, MIXER_CIRCUIT.read_text(), netlist, params)


def _mixer_param(name, unit, scale):
    match = re.search(rf"(?im)^\.param {name}=([\d.]+){unit}\b", MIXER_CIRCUIT.read_text())
    if not match:
        raise SimulationError(f"{MIXER_CIRCUIT.name} has no '.param {name}=...{unit}' line")
    return float(match[1]) * scale


def mixer_settle_s():
    """The mixer testbench's settling time, its tsettle parameter, in seconds."""
    return _mixer_param("tsettle", "n", 1e-9)


def mixer_step_s():
    """The mixer testbench's largest time step, its tstep_max parameter, in seconds."""
    return _mixer_param("tstep_max", "p", 1e-12)


def run(folder, name, title, header, netlist, body, control):
    """Write NAME.sp in folder from the corner header, the netlist, a body and control lines, and run it."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {title}", header, f'.include "{netlist}"', body, ".control", *control, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small", line)]
    if done.returncode or errors:
        raise SimulationError(f"{deck.name}: exit {done.returncode}; {errors[:2]}")
    return log


def run_table(folder, name, title, header, netlist, body, saved, analysis="run"):
    """Run a deck that writes the saved vectors to NAME.txt, and read them back."""
    run(folder, name, title, header, netlist, body,
        ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", analysis, f"wrdata {name}.txt {' '.join(saved)}"])
    return read_table(folder / f"{name}.txt", saved)
