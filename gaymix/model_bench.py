"""Model bench: the model's blocks simulated at the corner, its fit, and one whole-mixer transient."""

import math
import re
import sys

import numpy as np

from gaymix import model, tone
from gaymix.deck import (ROOT, SimulationError, corner_header, deck_body, mixer_body, mixer_settle_s, run_table,
                         signoff_environment)
from gaymix.gain import conversion_gain_db
from gaymix.trim import walk_code
from gaymix.trim_bench import NOMINAL_GAIN_DB, TRIM_TEMP, TRIM_VDD, mixer_gain

CONVERSION_DECK = ROOT / "benches" / "model" / "conversion.sp"
OUTPUT_DECK = ROOT / "benches" / "model" / "output.sp"
CONVERSION_SAVED = ["v(portp)", "v(portn)", "v(rfp)", "v(rfn)", "i(vshort)", "v(lop)", "v(xdut.v_locm)"]
OUTPUT_SAVED = ["v(xdut.op)", "v(xdut.on)", "v(ifp)", "v(ifn)"]
MIXER_SAVED = ["v(portp)", "v(portn)", "v(ifp)", "v(ifn)"]

# Level sweep: the first level settles as the mixer bench does, each later one
# is held two IF periods, reached by a 0.1 ns ramp, and read over the second
LEVELS_DBM = (-40.0, -22.0, -16.0, -12.0, -9.0, -6.0)
STEP_PERIODS = 2
RAMP_S = 0.1e-9


def conversion(folder, header, netlist, code, tag):
    """T-match transfer M, conversion transconductance Gc and the LO gate peak, outputs shorted."""
    table = run_table(folder, f"conversion_code{code}_{tag}", f"conversion transconductance, code {code}", header, netlist,
                      deck_body(CONVERSION_DECK, netlist, code=code), CONVERSION_SAVED)
    time = table["time"]
    start, stop = tone.window(time[-1], 1)
    port = abs(tone.phasor(time, table["v(portp)"] - table["v(portn)"], tone.RF_HZ, start, stop))
    gate = abs(tone.phasor(time, table["v(rfp)"] - table["v(rfn)"], tone.RF_HZ, start, stop))
    current = 2 * abs(tone.phasor(time, table["i(vshort)"], tone.IF_HZ, start, stop))
    inside = (time >= start) & (time <= stop)
    lo_peak = float(np.max(table["v(lop)"][inside] - table["v(xdut.v_locm)"][inside]))
    return {"match": gate / port, "gc": current / gate, "lo_peak": lo_peak}


def output(folder, header, netlist, code, tag, test_current=25e-6):
    """Single-ended Z_out at op and on and the IF buffers' gain at 264 MHz, LO running."""
    table = run_table(folder, f"output_code{code}_{tag}", f"output impedance and buffer gain, code {code}", header, netlist,
                      deck_body(OUTPUT_DECK, netlist, code=code, itest=f"{test_current:g}"), OUTPUT_SAVED)
    time = table["time"]
    start, stop = tone.window(time[-1], 1)
    core = abs(tone.phasor(time, table["v(xdut.op)"] - table["v(xdut.on)"], tone.IF_HZ, start, stop))
    buffered = abs(tone.phasor(time, table["v(ifp)"] - table["v(ifn)"], tone.IF_HZ, start, stop))
    return {"z_out": core / (2 * test_current), "buffer": buffered / core}


class Blocks:
    """Block runs at one supply and temperature, each code's runs made once."""

    def __init__(self, folder, header, netlist, tag):
        self.folder, self.header, self.netlist, self.tag = folder, header, netlist, tag
        self.conversions, self.outputs = {}, {}

    def conversion(self, code):
        if code not in self.conversions:
            self.conversions[code] = conversion(self.folder, self.header, self.netlist, code, self.tag)
        return self.conversions[code]

    def line_up(self, code):
        """G(code) = M Gc(code) Z_out(code) A_buf(code)."""
        if code not in self.outputs:
            self.outputs[code] = output(self.folder, self.header, self.netlist, code, self.tag)
        block, load = self.conversion(code), self.outputs[code]
        return model.LineUp(block["match"], block["gc"], load["z_out"], load["buffer"])


def staircase(folder, header, netlist, code):
    """Whole-mixer gain at each of LEVELS_DBM in one transient, the RF amplitude stepped."""
    name = f"staircase_code{code}"
    period = 1 / tone.IF_HZ
    first = mixer_settle_s() + period
    ends = [first + STEP_PERIODS * period * k for k in range(len(LEVELS_DBM))]
    envelope = []
    for level, end in zip(LEVELS_DBM, ends):
        start = end - (first if level == LEVELS_DBM[0] else STEP_PERIODS * period)
        side = model.port_amplitude(level)
        envelope += [f"{start + (RAMP_S if level != LEVELS_DBM[0] else 0):.12g}", f"{side:.6g}", f"{end:.12g}", f"{side:.6g}"]
    envelope[0] = "0"

    # Stepped RF: one envelope a side times the 3.432 GHz carrier, at the same 50 ohm sources
    body = mixer_body(netlist, code=code, tsettle=f"{ends[-1] - 2 * period:.12g}")
    body = re.sub(r"(?m)^vrfp .*$", f"venv envelope 0 pwl({' '.join(envelope)})\n"
                  f"brfp srfp 0 v=v(envelope)*sin(2*pi*{tone.RF_HZ:g}*time)", body)
    body = re.sub(r"(?m)^vrfn .*$", f"brfn srfn 0 v=-v(envelope)*sin(2*pi*{tone.RF_HZ:g}*time)", body)
    table = run_table(folder, name, f"whole mixer, RF stepped through {len(LEVELS_DBM)} levels, code {code}", header, netlist,
                      body, MIXER_SAVED)
    time = table["time"]
    gains = [conversion_gain_db(time, table["v(ifp)"] - table["v(ifn)"], table["v(portp)"] - table["v(portn)"],
                                end - period, end) for end in ends]
    return gains


def codes():
    """Model against one whole-mixer transient at codes 0, 3 and 7, at the corner."""
    folder, header, netlist, vdd, temp = signoff_environment()
    blocks = Blocks(folder, corner_header(header, vdd, temp), netlist, "corner")
    worst = 0.0
    for code in (0, 3, 7):
        predicted = blocks.line_up(code).gain_db
        transistor = mixer_gain(folder, header, netlist, code, vdd, temp)
        worst = max(worst, abs(predicted - transistor))
        print(f"gain_model_code{code}_db = {predicted:.6g}")
        print(f"gain_transistor_code{code}_db = {transistor:.6g}")
        print(f"gain_error_code{code}_db = {predicted - transistor:.6g}")
    print(f"gain_error_max_db = {worst:.6g}")


def main():
    folder, header, netlist, vdd, temp = signoff_environment()
    at_corner = corner_header(header, vdd, temp)
    same = math.isclose(vdd, TRIM_VDD) and math.isclose(temp, TRIM_TEMP)
    trim_blocks = Blocks(folder, corner_header(header, TRIM_VDD, TRIM_TEMP), netlist, "trim")
    corner_blocks = trim_blocks if same else Blocks(folder, at_corner, netlist, "corner")

    # Trim at 27 C and 1.8 V on the model's gain
    search = walk_code(lambda code: trim_blocks.line_up(code).gain_db, NOMINAL_GAIN_DB)
    code = search.code

    # Line-up at the corner
    nominal = corner_blocks.line_up(3)
    trimmed = corner_blocks.line_up(code)

    # Level sweep of the whole mixer at the trimmed code, and the fit
    gains = staircase(folder, at_corner, netlist, code)
    fitted = model.fit(LEVELS_DBM, gains)
    transistor = gains[0] if code == 3 else mixer_gain(folder, header, netlist, 3, vdd, temp)

    figures = {f"model_code{tried}_db": gain for tried, gain in sorted(search.tried.items())}
    figures.update({
        "code": code,
        "match": nominal.match, "gc_ms": 1e3 * nominal.gc, "z_out_ohm": nominal.z_out, "buffer_db": model.db(nominal.buffer),
        "lo_peak_v": corner_blocks.conversion(3)["lo_peak"],
        "gain_model_db": nominal.gain_db,
        "gain_transistor_db": transistor,
        "gain_error_db": abs(nominal.gain_db - transistor),
        "gain_model_trimmed_db": trimmed.gain_db,
        "spread_model_db": trimmed.gain_db - NOMINAL_GAIN_DB,
        "g3_over_g1": fitted.cubic.g3 / fitted.cubic.g1,
        "p1db_dbm": fitted.p1db_dbm(),
        "iip3_dbm": fitted.iip3_dbm(),
    })
    for level, gain in zip(LEVELS_DBM, gains):
        figures[f"gain_{_level_name(level)}_db"] = gain
        figures[f"model_gain_{_level_name(level)}_db"] = fitted.gain_db(level)
    if fitted.v_clip is None:
        print("note: at the level that fits the clip, the transistors compress less than the cubic, so no clip is fitted")
    else:
        figures["v_clip_v"] = fitted.v_clip
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def _level_name(level):
    return f"m{-level:g}dbm".replace(".", "p") if level < 0 else f"{level:g}dbm".replace(".", "p")


if __name__ == "__main__":
    if sys.argv[1:] == ["codes"]:
        codes()
    elif sys.argv[1:]:
        sys.exit("usage: python3 -m gaymix.model_bench [codes]")
    else:
        main()
