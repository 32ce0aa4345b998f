"""Terms of the gain drift at one corner and supply: bias, pair, load, IF roll-off and buffer."""

import math
import re

import numpy as np

from gaymix import tone
from gaymix.deck import SimulationError, corner_header, mixer_body, run, signoff_environment
from gaymix.gain import conversion_gain_db
from gaymix.waveform import read_table

PAIR = "@m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8"
TAIL = "@m.xdut.xcore.xpair.xm0.msky130_fd_pr__nfet_01v8"
PMOS = "@m.xdut.xcore.xload.xm7.msky130_fd_pr__pfet_01v8"
QUAD = "@m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8"
HELD = [("pair_id", PAIR, "id"), ("pair_gm", PAIR, "gm"), ("pair_gds", PAIR, "gds"), ("pair_vds", PAIR, "vds"),
        ("tail_id", TAIL, "id"), ("tail_vds", TAIL, "vds"), ("pmos_gds", PMOS, "gds"), ("quad_gds", QUAD, "gds")]
SAVED = ["v(portp)", "v(portn)", "v(xdut.op)", "v(xdut.on)", "v(ifp)", "v(ifn)"]
HOLD_A = 0.42 / 250  # drives the 250 ohm gate resistors to the LO peak, as in the s11 bench
BAND = ((tone.IF_LOW_HZ, "if66", 1, "37.879n"), (tone.IF_HZ, "if264", 2, None), (tone.IF_HIGH_HZ, "if528", 4, None))


def parse(log, names):
    """name = value lines of an ngspice log; every name must be there once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if len(values) != 1:
            raise SimulationError(f"{name}: {len(values)} values in the log")
        found[name] = float(values[0])
    return found


def held_point(folder, header, netlist):
    """Pair, tail and load at the LO crossing (LO at its common mode), code 3."""
    control = ["op"] + [f'echo "{name} = $&{device}[{parameter}]"' for name, device, parameter in HELD]
    log = run(folder, "drift_op", "held operating point, code 3", header, netlist, mixer_body(netlist, code=3), control)
    return parse(log, [name for name, _, _ in HELD])


def output_impedance(folder, header, netlist):
    """Single-ended Z_out at op and on with the switches held, from a differential test current."""
    body = mixer_body(netlist, code=3) + "\n".join([
        "", f"ihold_p 0 lop dc {HOLD_A:g}", f"ihold_n 0 lon dc {-HOLD_A:g}", "iz xdut.on xdut.op dc 0 ac 1", ".save v(xdut.op) v(xdut.on)", ""])
    control = ["set wr_singlescale", "set wr_vecnames", "ac dec 40 1meg 10g", "wrdata drift_zout.txt v(xdut.op) v(xdut.on)"]
    run(folder, "drift_zout", "output impedance, held switches, code 3", header, netlist, body, control)
    table = read_table(folder / "drift_zout.txt", ["v(xdut.op)", "v(xdut.on)"], complex_columns=True)
    frequency, z = table["frequency"].real, np.abs(table["v(xdut.op)"] - table["v(xdut.on)"]) / 2
    low = float(np.interp(10e6, frequency, z))
    below = np.flatnonzero(z < low / math.sqrt(2))
    if not len(below):
        raise SimulationError("Z_out has no -3 dB point below 10 GHz")
    return {"zout_ohm": low, "zout_if264_ohm": float(np.interp(tone.IF_HZ, frequency, z)), "pole_mhz": frequency[below[0]] / 1e6}


def band_gains(folder, header, netlist):
    """Core gain (op - on over the RF port) and buffer gain at 66, 264 and 528 MHz IF, code 3."""
    figures = {}
    for if_hz, name, periods, stop in BAND:
        control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                   f"tran 1p {stop} 0 2p" if stop else "run", f"wrdata drift_{name}.txt {' '.join(SAVED)}"]
        run(folder, f"drift_{name}", f"mixer transient at {if_hz / 1e6:g} MHz IF, code 3", header, netlist,
            mixer_body(netlist, code=3, frf=f"{(tone.LO_HZ - if_hz) / 1e9:.6g}g") + "\n.save v(xdut.op) v(xdut.on)\n", control)
        table = read_table(folder / f"drift_{name}.txt", SAVED)
        time = table["time"]
        start, stop_time = tone.window(time[-1], periods, if_hz)
        rf = table["v(portp)"] - table["v(portn)"]
        core = table["v(xdut.op)"] - table["v(xdut.on)"]
        figures[f"core_{name}_db"] = conversion_gain_db(time, core, rf, start, stop_time, if_hz)
        figures[f"gain_{name}_db"] = conversion_gain_db(time, table["v(ifp)"] - table["v(ifn)"], rf, start, stop_time, if_hz)
    figures["rolloff_if264_db"] = figures["core_if264_db"] - figures["core_if66_db"]
    figures["rolloff_if528_db"] = figures["core_if528_db"] - figures["core_if66_db"]
    figures["buffer_db"] = figures["gain_if264_db"] - figures["core_if264_db"]
    return figures


def main():
    folder, header, netlist, vdd, temp = signoff_environment()
    header = corner_header(header, vdd, temp)
    held = held_point(folder, header, netlist)
    figures = {
        "tail_ma": 1e3 * held["tail_id"],
        "tail_vds_v": held["tail_vds"],
        "pair_id_ma": 1e3 * held["pair_id"],
        "pair_gm_ms": 1e3 * held["pair_gm"],
        "pair_gds_ms": 1e3 * held["pair_gds"],
        "pair_vds_v": held["pair_vds"],
        "pair_2id_gm_v": 2 * held["pair_id"] / held["pair_gm"],
        "pmos_gds_ms": 1e3 * held["pmos_gds"],
        "quad_gds_ms": 1e3 * held["quad_gds"],
    }
    figures.update(output_impedance(folder, header, netlist))
    figures.update(band_gains(folder, header, netlist))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
