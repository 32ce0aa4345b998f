"""Conversion gain across the IF band at code 3, RF at the LO less each IF."""

import math

from gaymix import tone
from gaymix.bench import KEPT_PERIODS
from gaymix.deck import corner_header, mixer_body, mixer_settle_s, run_table, signoff_environment
from gaymix.gain import conversion_gain_db
from gaymix.trim_bench import SAVED

CODE = 3
IF_STEP_HZ = 66e6
IF_FREQUENCIES_HZ = [step * IF_STEP_HZ for step in range(1, 9)]


def grid_hz(if_hz):
    """Common grid of the IF, the RF and the LO: their greatest common divisor in whole hertz."""
    if_whole, lo_whole = round(if_hz), round(tone.LO_HZ)
    if if_whole != if_hz or not 0 < if_whole < lo_whole:
        raise ValueError(f"IF {if_hz:g} Hz must be whole hertz below the LO")
    return math.gcd(if_whole, lo_whole)


def window_periods(if_hz):
    """Least whole number of grid periods that spans the mixer bench's window at 264 MHz."""
    base = grid_hz(if_hz)
    return math.ceil(KEPT_PERIODS * base / tone.IF_HZ - 1e-9), base


def response_gain(folder, header, netlist, if_hz, vdd, temp):
    """Conversion gain in dB at one IF, from a transient whose stop time fits that IF's window."""
    periods, base = window_periods(if_hz)
    stop = mixer_settle_s() + periods / base
    name = f"if_response_{if_hz / 1e6:g}mhz"
    body = mixer_body(netlist, code=CODE, frf=f"{tone.LO_HZ - if_hz:.10g}")

    # The deck's .tran stops two 264 MHz periods after settling, so the run is given its own stop time.
    table = run_table(folder, name, f"mixer transient, code {CODE}, IF {if_hz / 1e6:g} MHz, {vdd:g} V, {temp:g} C",
                      corner_header(header, vdd, temp), netlist, body, SAVED, analysis=f"tran 1p {stop * 1e9:.6f}n 0 2p")
    time = table["time"]
    start, end = tone.window(time[-1], periods, base)
    return conversion_gain_db(time, table["v(ifp)"] - table["v(ifn)"], table["v(portp)"] - table["v(portn)"],
                              start, end, if_hz, base)


def main():
    folder, header, netlist, vdd, temp = signoff_environment()
    gains = {if_hz: response_gain(folder, header, netlist, if_hz, vdd, temp) for if_hz in IF_FREQUENCIES_HZ}

    # Gains, then each against 264 MHz
    for if_hz, gain in gains.items():
        print(f"gain_if{if_hz / 1e6:g}_db = {gain:.6g}")
    for if_hz, gain in gains.items():
        print(f"change_if{if_hz / 1e6:g}_db = {gain - gains[tone.IF_HZ]:.6g}")


if __name__ == "__main__":
    main()
