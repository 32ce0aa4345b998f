"""Figures of the mixer, op, noise and isolation decks, from the files they write."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gaymix import measure, power, tone
from gaymix.gain import conversion_gain_db
from gaymix.noise import nf_dsb_db
from gaymix.waveform import read_table

KEPT_PERIODS = 2  # IF periods in every DFT window
RF_SOURCE_OHMS = 50.0
LO_AVAILABLE_DBM = 0.0


class BenchError(RuntimeError):
    pass


def _last_window(time):
    return tone.window(time[-1], KEPT_PERIODS)


def _code_figures(folder, code, name):
    """Gain, its settling and the supply current of the mixer run at one trim code."""
    table = read_table(folder / f"mixer_code{code}.txt", ["v(portp)", "v(portn)", "v(ifp)", "v(ifn)", "i(vdd)"])
    time = table["time"]
    start, stop = _last_window(time)
    rf = table["v(portp)"] - table["v(portn)"]
    intermediate = table["v(ifp)"] - table["v(ifn)"]
    gain = conversion_gain_db(time, intermediate, rf, start, stop)

    # settling: the same figure one window earlier
    earlier = conversion_gain_db(time, intermediate, rf, start - KEPT_PERIODS / tone.IF_HZ, start)
    return {name: gain, f"settling_code{code}_db": gain - earlier,
            f"idd_code{code}_ma": -1e3 * measure.average(time, table["i(vdd)"], start, stop)}


def mixer_figures(folder):
    """gain_db at code 3, gain_max_db and idd_ma at code 7."""
    figures = _code_figures(folder, 3, "gain_db") | _code_figures(folder, 7, "gain_max_db")
    figures["idd_ma"] = figures["idd_code7_ma"]
    return figures


def mixer_code3_figures(folder):
    """gain_db at code 3, from the deck that runs code 3 alone."""
    return _code_figures(folder, 3, "gain_db")


def if_band_figures(folder):
    """The gain at 66 and 528 MHz IF against 264 MHz, code 3."""
    figures = {}
    for if_hz, name, periods in ((tone.IF_HZ, "if264", KEPT_PERIODS), (tone.IF_LOW_HZ, "if66", 1),
                                 (tone.IF_HIGH_HZ, "if528", 2 * KEPT_PERIODS)):
        table = read_table(folder / f"if_band_{name}.txt", ["v(portp)", "v(portn)", "v(ifp)", "v(ifn)"])
        time = table["time"]
        start, stop = tone.window(time[-1], periods, if_hz)
        figures[f"gain_{name}_db"] = conversion_gain_db(time, table["v(ifp)"] - table["v(ifn)"],
                                                        table["v(portp)"] - table["v(portn)"], start, stop, if_hz)
    for name in ("if66", "if528"):
        figures[f"flatness_{name}_db"] = figures[f"gain_{name}_db"] - figures["gain_if264_db"]
    figures["if_flatness_db"] = max(abs(figures["flatness_if66_db"]), abs(figures["flatness_if528_db"]))
    return figures


OP_PROBES = ["v(lop)", "v(lon)", "v(xdut.op)", "v(xdut.on)", "v(xdut.xcore.xp)", "v(xdut.xcore.xn)",
             "v(xdut.xcore.xpair_tail)", "v(xdut.xcore.xload_source_p)", "v(xdut.xcore.xload_source_n)",
             "v(ifp)", "v(ifn)", "v(vdd)", "i(vrsref)", "v(xdut.v_cmref)", "v(xdut.xcore.xload_pgate)",
             "v(xdut.xcore.xload_tail)"] + [f"@m.xsat_{side}.msky130_fd_pr__pfet_01v8[vdsat]" for side in "pn"] \
    + [f"@m.xpair_{side}.msky130_fd_pr__nfet_01v8[{name}]" for side in "pn" for name in ("id", "gm")]
REPLICA_VOLTS = 0.1  # across the bench's copy of the degeneration legs
PAIR_MARGIN_V = 0.1  # the pair's Vds above 2 Id/gm
QUAD_DEVICES = [f"@m.xdut.xcore.xquad.xm{index}.msky130_fd_pr__nfet_01v8[id]" for index in (3, 4, 5, 6)]
RF_PEAK_MA = 0.44  # RF current peak a side at -22 dBm: 25 mS times 17.7 mV at each gate


def op_figures(folder, earlier=0):
    """The node budget with the LO running at codes 3 and 7, the quad current at code 0, the gate peak 1 dB up.

    earlier moves the window back by that many IF periods.
    """
    figures = {}
    for run, suffix in (("code3", ""), ("code0", "_code0"), ("code7", "_code7"), ("code3_lo1db", "_lo1db")):
        table = read_table(folder / f"op_{run}.txt", OP_PROBES)
        time = table["time"]
        start, stop = tone.window(time[-1] - earlier / tone.IF_HZ, KEPT_PERIODS)
        if start < time[0]:
            raise BenchError(f"op_{run}.txt ends at {time[-1]:g} s, too soon for a window {earlier} IF periods earlier")

        def lowest(values):
            return measure.minimum(time, values, start, stop)

        def mean(values):
            return measure.average(time, values, start, stop)

        if suffix == "_lo1db":
            figures["gate_max_lo1db_v"] = measure.maximum(time, np.maximum(table["v(lop)"], table["v(lon)"]), start, stop)
            continue

        # quad current a side from the drop across the PMOS degeneration
        replica_amps = -mean(table["i(vrsref)"])
        if not replica_amps > 0:
            raise BenchError(f"the degeneration replica carries {replica_amps:g} A")
        ohms = REPLICA_VOLTS / replica_amps
        sides = [mean(table["v(vdd)"] - table[f"v(xdut.xcore.xload_source_{side})"]) / ohms for side in "pn"]
        figures[f"quad_ma{suffix}"] = 1e3 * min(sides)
        if suffix == "_code0":
            continue

        op, on = table["v(xdut.op)"], table["v(xdut.on)"]
        xp, xn, tail = table["v(xdut.xcore.xp)"], table["v(xdut.xcore.xn)"], table["v(xdut.xcore.xpair_tail)"]
        figures[f"headroom_v{suffix}"] = lowest(np.minimum(op, on) - np.maximum(xp, xn))
        figures[f"pair_vds_v{suffix}"] = lowest(np.minimum(xp, xn) - tail)

        # pair Vds where the LO crosses, when both quad halves share the current
        instants = measure.crossings(time, table["v(lop)"] - table["v(lon)"], start, stop)
        if len(instants) < 2 * KEPT_PERIODS:
            raise BenchError(f"only {len(instants)} LO crossings in the window")
        figures[f"pair_vds_crossing_v{suffix}"] = float(np.min(np.interp(instants, time, np.minimum(xp, xn) - tail)))
        figures[f"tail_vds_v{suffix}"] = lowest(tail)

        # pair Vds above 2 Id/gm + 0.1 V, from the bench's copies of M1 and M2
        margins = []
        for side, drain in (("p", xp), ("n", xn)):
            current = table[f"@m.xpair_{side}.msky130_fd_pr__nfet_01v8[id]"]
            transconductance = table[f"@m.xpair_{side}.msky130_fd_pr__nfet_01v8[gm]"]
            if not np.all(transconductance > 0):
                raise BenchError(f"the copy of the pair's {side} device has no gm over the run")
            margins.append(drain - tail - 2 * current / transconductance - PAIR_MARGIN_V)
        figures[f"pair_margin_v{suffix}"] = lowest(np.minimum(*margins))
        figures[f"gate_max_v{suffix}"] = measure.maximum(time, np.maximum(table["v(lop)"], table["v(lon)"]), start, stop)
        figures[f"pmos_v{suffix}"] = lowest(table["v(vdd)"] - np.maximum(op, on))
        figures[f"if_dc_v{suffix}"] = min(mean(table["v(ifp)"]), mean(table["v(ifn)"]))
        figures[f"xp_mean_v{suffix}"] = mean(xp)
        figures[f"op_mean_v{suffix}"] = mean(op)

        # CMFB range: op and on against v_cmref, the load PMOS above its knee, the OTA output above its tail
        reference = mean(table["v(xdut.v_cmref)"])
        figures[f"cmfb_offset_mv{suffix}"] = 1e3 * max(abs(mean(op) - reference), abs(mean(on) - reference))
        margins = [table[f"v(xdut.xcore.xload_source_{side})"] - drain
                   - np.abs(table[f"@m.xsat_{side}.msky130_fd_pr__pfet_01v8[vdsat]"]) for side, drain in (("p", op), ("n", on))]
        figures[f"pmos_saturation_v{suffix}"] = lowest(np.minimum(*margins))
        figures[f"cmfb_drive_v{suffix}"] = lowest(table["v(xdut.xcore.xload_pgate)"] - table["v(xdut.xcore.xload_tail)"])
    return figures


def largest_changes(figures, other):
    """The op figure that moves most between two sets, for the voltages and for the currents: (mV, name), (uA, name)."""
    found = []
    for unit in ("v", "ma"):
        names = [name for name in figures if re.fullmatch(rf"\w+_{unit}(_code\d)?", name)]
        if not names:
            raise BenchError(f"no op figure in {unit}")
        found.append(max((1e3 * abs(figures[name] - other[name]), name) for name in names))
    return found


def op_settled_figures(folder):
    """The op figures, and how far they moved since one window earlier."""
    figures = op_figures(folder)
    (millivolts, _), (microamps, _) = largest_changes(figures, op_figures(folder, earlier=KEPT_PERIODS))
    return figures | {"settling_mv": millivolts, "settling_ua": microamps}


def quad_gap_figures(folder):
    """Least quad current a side over the LO period, and the share of the period below the RF current peak."""
    table = read_table(folder / "quad_gaps.txt", QUAD_DEVICES)
    time = table["time"]
    start, stop = _last_window(time)
    inside = (time >= start) & (time <= stop)
    figures = {}
    for side, pair in (("p", QUAD_DEVICES[:2]), ("n", QUAD_DEVICES[2:])):
        current = 1e3 * (table[pair[0]] + table[pair[1]])
        figures[f"quad_min_{side}_ma"] = measure.minimum(time, current, start, stop)
        figures[f"quad_mean_{side}_ma"] = measure.average(time, current, start, stop)
        below = (current < RF_PEAK_MA).astype(float)
        figures[f"quad_gap_{side}_pct"] = 100 * measure.average(time[inside], below[inside], time[inside][0], time[inside][-1])
    figures["quad_min_ma"] = min(figures["quad_min_p_ma"], figures["quad_min_n_ma"])
    figures["quad_gap_pct"] = max(figures["quad_gap_p_pct"], figures["quad_gap_n_pct"])
    return figures


def noise_figures(folder):
    """DSB noise figure from the two held states, with G_c from the deck's own transient."""
    densities = {}
    for state in ("a", "b"):
        table = read_table(folder / f"noise_{state}.txt", ["onoise_spectrum", "onoise_rsrfp", "onoise_rsrfn"])
        at = np.flatnonzero(np.isclose(table["frequency"], tone.IF_HZ, rtol=1e-9))
        if len(at) != 1:
            raise BenchError(f"noise_{state}.txt has no point at {tone.IF_HZ:g} Hz")
        spectrum, source_p, source_n = (table[name][at[0]] for name in ("onoise_spectrum", "onoise_rsrfp", "onoise_rsrfn"))
        densities[state] = (spectrum ** 2, source_p ** 2 + source_n ** 2)
    table = read_table(folder / "noise_gain.txt", ["v(portp)", "v(portn)", "v(ifp)", "v(ifn)"])
    time = table["time"]
    start, stop = _last_window(time)
    gain_db = conversion_gain_db(time, table["v(ifp)"] - table["v(ifn)"], table["v(portp)"] - table["v(portn)"], start, stop)
    figures = {
        "nf_dsb_db": nf_dsb_db(densities["a"][0], densities["b"][0], densities["a"][1], densities["b"][1], 10 ** (gain_db / 20)),
        "gc_db": gain_db,
    }
    for state in ("a", "b"):
        figures[f"density_{state}_nv"] = 1e9 * math.sqrt(densities[state][0])
    return figures


def isolation_figures(folder):
    """LO available power over the 3.696 GHz power into the worse RF source."""
    table = read_table(folder / "isolation.txt", ["v(portp)", "v(portn)"])
    time = table["time"]
    start, stop = _last_window(time)
    delivered = {side: power.delivered_dbm(tone.phasor(time, table[f"v(port{side})"], tone.LO_HZ, start, stop), RF_SOURCE_OHMS)
                 for side in "pn"}
    figures = {f"lo_into_rf{side}_dbm": value for side, value in delivered.items()}
    figures["lo_rf_db"] = LO_AVAILABLE_DBM - max(delivered.values())
    return figures


BENCHES = {"mixer": mixer_figures, "mixer_code3": mixer_code3_figures, "if_band": if_band_figures, "op": op_settled_figures,
           "quad_gaps": quad_gap_figures, "noise": noise_figures, "isolation": isolation_figures}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m gaymix.bench {{{','.join(BENCHES)}}}")
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set: the deck's run folder is unknown")
    for name, value in BENCHES[argv[0]](Path(os.environ["SIGNOFF_DIR"])).items():
        if not math.isfinite(value):
            sys.exit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
