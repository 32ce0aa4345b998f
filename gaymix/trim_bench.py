"""Trim search: the code whose gain at 27 C and 1.8 V is nearest the nominal gain, held at the corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from gaymix import tone
from gaymix.bench import KEPT_PERIODS
from gaymix.gain import conversion_gain_db
from gaymix.trim import bisect_code
from gaymix.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
MIXER_DECK = ROOT / "benches" / "mixer.sp"

# Gain at tt, 1.8 V, 27 C and code 3 on the schematic netlist, from the mixer bench (`make`)
NOMINAL_GAIN_DB = 13.521
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
SAVED = ["v(portp)", "v(portn)", "v(ifp)", "v(ifn)"]


class SimulationError(RuntimeError):
    pass


def mixer_body(prf_dbm=-40.0, step_scale=1.0):
    """The mixer deck's circuit and sources, with includes made absolute and no control block."""
    text = MIXER_DECK.read_text()
    lines = text.split("\n")[1:]
    body = "\n".join(lines)
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", body)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    body = re.sub(r"(?im)^(\.include\s+)(\S+)", lambda match: match[1] + str((MIXER_DECK.parent / match[2]).resolve()), body)
    body = re.sub(r"(?im)^\.param prf_dbm=\S+", f".param prf_dbm={prf_dbm:g}", body)
    body = re.sub(r"(?im)^\.param tstep_max=(\S+)p", lambda match: f".param tstep_max={float(match[1]) * step_scale:g}p", body)
    for name, pattern in (("prf_dbm", r"\.param prf_dbm="), ("tstep_max", r"\.param tstep_max="), ("code", r"\.param code=")):
        if not re.search(rf"(?im)^{pattern}", body):
            raise SimulationError(f"{MIXER_DECK} has no {name} parameter to set")
    return body


def corner_header(header, vdd, temp):
    """The corner's header with its supply and temperature replaced."""
    kept = [line for line in header.split("\n") if not re.match(r"(?i)\s*(\.temp\b|\.param\s+vdd\s*=)", line)]
    return "\n".join(kept + [f".temp {temp:g}", f".param vdd={vdd:g}"])


def mixer_gain(folder, header, netlist, code, vdd, temp, prf_dbm=-40.0, step_scale=1.0):
    """Conversion gain in dB of one mixer transient."""
    name = f"mixer_code{code}_{vdd:g}v_{temp:g}c_{prf_dbm:g}dbm_step{step_scale:g}".replace("-", "m")
    deck = folder / f"{name}.sp"
    body = re.sub(r"(?im)^\.param code=\S+", f".param code={code}", mixer_body(prf_dbm, step_scale))
    deck.write_text("\n".join([
        f"* mixer transient, code {code}, {vdd:g} V, {temp:g} C",
        corner_header(header, vdd, temp),
        f'.include "{netlist}"',
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        f"wrdata {name}.txt {' '.join(SAVED)}",
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small", line)]
    if done.returncode or errors:
        raise SimulationError(f"{deck.name}: exit {done.returncode}; {errors[:2]}")
    table = read_table(folder / f"{name}.txt", SAVED)
    time = table["time"]
    start, stop = tone.window(time[-1], KEPT_PERIODS)
    return conversion_gain_db(time, table["v(ifp)"] - table["v(ifn)"], table["v(portp)"] - table["v(portn)"], start, stop)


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


def main():
    folder, header, netlist, vdd, temp = signoff_environment()

    def gain_of(code, at_vdd=TRIM_VDD, at_temp=TRIM_TEMP):
        return mixer_gain(folder, header, netlist, code, at_vdd, at_temp)

    # Search at 27 C and 1.8 V
    search = bisect_code(gain_of, NOMINAL_GAIN_DB)
    for code, gain in sorted(search.tried.items()):
        print(f"search_code{code}_db = {gain:.6g}")

    # Hold the code at the corner
    at_trim = math.isclose(vdd, TRIM_VDD) and math.isclose(temp, TRIM_TEMP)
    trimmed = search.gain if at_trim else gain_of(search.code, vdd, temp)
    untrimmed = search.tried[3] if at_trim else (trimmed if search.code == 3 else gain_of(3, vdd, temp))
    print(f"code = {search.code}")
    print(f"gain_db = {trimmed:.6g}")
    print(f"spread_db = {trimmed - NOMINAL_GAIN_DB:.6g}")
    print(f"untrimmed_spread_db = {untrimmed - NOMINAL_GAIN_DB:.6g}")
    print(f"target_error_db = {search.tried[3] - NOMINAL_GAIN_DB:.6g}")


if __name__ == "__main__":
    main()
