"""Whole-mixer linearity outside CI: two-tone IM3 and the gain over input level, at the corner's trimmed code."""

import math
import os
import re
import sys

from gaymix import tone
from gaymix.compression import CompressionError, compression_point_dbm, intercept_dbm
from gaymix.deck import SimulationError, corner_header, mixer_body, mixer_settle_s, run_table, signoff_environment
from gaymix.trim_bench import mixer_gain

# Trimmed codes from the trim bench's search at 27 C and 1.8 V (clean-clone CI of f679eeb, extracted core)
TRIMMED_CODES = {"ss": 3, "tt": 3, "ff": 4}

# Both IF tones and both IM3 products lie on a 33 MHz grid, one period of which is the DFT window
GRID_HZ = 33e6
IF_TONES_HZ = (tone.IF_HZ, tone.IF_HZ + GRID_HZ)
IM3_HZ = (2 * IF_TONES_HZ[0] - IF_TONES_HZ[1], 2 * IF_TONES_HZ[1] - IF_TONES_HZ[0])
TWO_TONE_DBM = -22.0
SMALL_DBM = -40.0

SWEEP_DBM = (-40.0, -22.0, -18.0, -15.0, -12.0, -9.0, -6.0, -3.0)
STOP_DROP_DB = 1.5


def trimmed_code():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in TRIMMED_CODES:
        sys.exit(f"no trimmed code for process '{process}'")
    return TRIMMED_CODES[process]


def two_tone_source(body):
    """The mixer body with each RF source replaced by two tones in series, each at prf_dbm available."""
    rf_hz = [tone.LO_HZ - if_hz for if_hz in IF_TONES_HZ]
    for side, sign in (("p", ""), ("n", "-")):
        pattern = rf"(?m)^vrf{side} .*$"
        if len(re.findall(pattern, body)) != 1:
            raise SimulationError(f"the mixer deck has no single vrf{side} line to replace")
        lines = [f"vrf{side} srf{side} srf{side}_second sin(0 {{{sign}vemf/2}} {rf_hz[0]:.10g})",
                 f"vrf{side}_second srf{side}_second 0 sin(0 {{{sign}vemf/2}} {rf_hz[1]:.10g})"]
        body = re.sub(pattern, "\n".join(lines), body)
    return body


def two_tone_run(folder, header, netlist, code, vdd, temp, prf_dbm):
    """IF amplitudes in dB of volts of the two tones and the two IM3 products, keyed by frequency."""
    name = f"two_tone_code{code}_{prf_dbm:g}dbm".replace("-", "m")
    body = two_tone_source(mixer_body(netlist, code=code, prf_dbm=f"{prf_dbm:g}"))
    stop = mixer_settle_s() + 1 / GRID_HZ
    table = run_table(folder, name, f"two-tone mixer transient, code {code}, {prf_dbm:g} dBm a tone",
                      corner_header(header, vdd, temp), netlist, body, ["v(ifp)", "v(ifn)"],
                      analysis=f"tran 1p {stop * 1e9:.6g}n 0 2p")
    time = table["time"]
    start, end = tone.window(time[-1], 1, GRID_HZ)
    output = table["v(ifp)"] - table["v(ifn)"]
    return {frequency: 20 * math.log10(abs(tone.phasor(time, output, frequency, start, end, base=GRID_HZ)))
            for frequency in IF_TONES_HZ + IM3_HZ}


def two_tone(folder, header, netlist, vdd, temp):
    code = trimmed_code()
    large = two_tone_run(folder, header, netlist, code, vdd, temp, TWO_TONE_DBM)
    small = two_tone_run(folder, header, netlist, code, vdd, temp, SMALL_DBM)
    print(f"code = {code}")
    print(f"input_dbm = {TWO_TONE_DBM:g}")
    for frequency in IF_TONES_HZ:
        print(f"if{frequency / 1e6:.0f}_dbv = {large[frequency]:.6g}")
    for frequency in IM3_HZ:
        print(f"im3_{frequency / 1e6:.0f}_dbv = {large[frequency]:.6g}")

    # Each IM3 product beside its own fundamental
    intercepts = []
    for fundamental, im3 in zip(IF_TONES_HZ, IM3_HZ):
        intercept = intercept_dbm(TWO_TONE_DBM, large[fundamental], large[im3])
        slope = (large[im3] - small[im3]) / (TWO_TONE_DBM - SMALL_DBM)
        print(f"iip3_{im3 / 1e6:.0f}_dbm = {intercept:.6g}")
        print(f"im3_{im3 / 1e6:.0f}_slope = {slope:.6g}")
        intercepts.append(intercept)
    print(f"iip3_dbm = {min(intercepts):.6g}")


def level_sweep(folder, header, netlist, vdd, temp):
    code = trimmed_code()
    print(f"code = {code}")
    levels, gains = [], []
    for level in SWEEP_DBM:
        levels.append(level)
        gains.append(mixer_gain(folder, header, netlist, code, vdd, temp, prf_dbm=level))
        print(f"gain_m{-level:g}dbm_db = {gains[-1]:.6g}")
        if gains[-1] < gains[0] - STOP_DROP_DB:
            break

    compression = gains[0] - min(gains)
    print(f"compression_max_db = {compression:.6g}")
    try:
        print(f"p1db_dbm = {compression_point_dbm(levels, gains):.6g}")
    except CompressionError as error:
        sys.exit(f"no 1 dB compression point up to {levels[-1]:g} dBm: {error}")


BENCHES = {"two_tone": two_tone, "level_sweep": level_sweep}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m gaymix.linearity {{{','.join(BENCHES)}}}")
    BENCHES[argv[0]](*signoff_environment())


if __name__ == "__main__":
    main(sys.argv[1:])
