import math

import numpy as np
import pytest

from gaymix import bench, tone
from gaymix.waveform import WaveformError

PERIOD = 1 / tone.IF_HZ


def write(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


def grid(periods=6, step=1e-12):
    return np.arange(0.0, periods * PERIOD, step)


def mixer_file(path, rf_amplitude, if_amplitude, supply_ma, if_hz=tone.IF_HZ, periods=6):
    time = np.arange(0.0, periods / tone.IF_HZ, 1e-12)
    rf = rf_amplitude * np.sin(2 * np.pi * (tone.LO_HZ - if_hz) * time)
    intermediate = if_amplitude * np.cos(2 * np.pi * if_hz * time)
    write(path, time, {"v(portp)": rf / 2, "v(portn)": -rf / 2, "v(ifp)": 0.4 + intermediate / 2,
                       "v(ifn)": 0.4 - intermediate / 2, "i(vdd)": np.full_like(time, -supply_ma / 1e3)})


def band_files(folder, low_amplitude, high_amplitude, middle_amplitude=0.02):
    mixer_file(folder / "if_band_if264.txt", 0.01, middle_amplitude, 0.0)
    mixer_file(folder / "if_band_if66.txt", 0.01, low_amplitude, 0.0, tone.IF_LOW_HZ, 8)
    mixer_file(folder / "if_band_if528.txt", 0.01, high_amplitude, 0.0, tone.IF_HIGH_HZ)


def test_mixer_figures_known_gain_and_current(tmp_path):
    mixer_file(tmp_path / "mixer_code3.txt", 0.01, 0.02, 6.0)
    mixer_file(tmp_path / "mixer_code7.txt", 0.01, 0.04, 8.5)
    figures = bench.mixer_figures(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["gain_max_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert figures["idd_ma"] == pytest.approx(8.5, rel=1e-9)
    assert figures["idd_code3_ma"] == pytest.approx(6.0, rel=1e-9)
    assert abs(figures["settling_code3_db"]) < 1e-3


def test_mixer_figures_need_both_runs(tmp_path):
    mixer_file(tmp_path / "mixer_code3.txt", 0.01, 0.02, 6.0)
    with pytest.raises(WaveformError):
        bench.mixer_figures(tmp_path)


def test_short_deck_gives_the_gain_at_code_3(tmp_path):
    mixer_file(tmp_path / "mixer_code3.txt", 0.01, 0.02, 6.0)
    mixer_file(tmp_path / "mixer_code7.txt", 0.01, 0.04, 8.5)
    short = bench.mixer_code3_figures(tmp_path)
    assert set(short) == {"gain_db", "settling_code3_db", "idd_code3_ma"}
    assert short["gain_db"] == bench.mixer_figures(tmp_path)["gain_db"]


def test_if_band_figures_against_264_mhz(tmp_path):
    band_files(tmp_path, 0.03, 0.015, 0.02)
    figures = bench.if_band_figures(tmp_path)
    assert figures["gain_if264_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["flatness_if66_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-3)
    assert figures["flatness_if528_db"] == pytest.approx(20 * math.log10(0.75), abs=1e-3)
    assert figures["if_flatness_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-3)


@pytest.mark.parametrize("low, high", [(0.02 * 1.2, 0.02 / 1.5), (0.02 * 1.5, 0.02 / 1.2)])
def test_if_flatness_takes_the_worse_edge(tmp_path, low, high):
    band_files(tmp_path, low, high)
    assert bench.if_band_figures(tmp_path)["if_flatness_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-3)


@pytest.mark.parametrize("missing", ["if264", "if66", "if528"])
def test_if_flatness_needs_every_run(tmp_path, missing):
    band_files(tmp_path, 0.03, 0.015)
    (tmp_path / f"if_band_{missing}.txt").unlink()
    with pytest.raises(WaveformError):
        bench.if_band_figures(tmp_path)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_isolation_takes_the_worse_source(tmp_path, worse):
    time = grid()
    strong = 1e-3 * np.sin(2 * np.pi * tone.LO_HZ * time)  # 1 mV peak into 50 ohm is -50 dBm
    weak = 1e-4 * np.sin(2 * np.pi * tone.LO_HZ * time)
    columns = {"v(portp)": strong, "v(portn)": weak} if worse == "p" else {"v(portp)": weak, "v(portn)": strong}
    write(tmp_path / "isolation.txt", time, columns)
    figures = bench.isolation_figures(tmp_path)
    assert figures["lo_rf_db"] == pytest.approx(50.0, abs=0.1)
    assert figures[f"lo_into_rf{worse}_dbm"] == pytest.approx(-50.0, abs=0.1)


def test_isolation_counts_only_the_lo_tone(tmp_path):
    time = grid()
    rf_tone = 1e-2 * np.sin(2 * np.pi * tone.RF_HZ * time)
    lo_tone = 1e-3 * np.sin(2 * np.pi * tone.LO_HZ * time)
    write(tmp_path / "isolation.txt", time, {"v(portp)": rf_tone + lo_tone, "v(portn)": lo_tone / 10})
    assert bench.isolation_figures(tmp_path)["lo_rf_db"] == pytest.approx(50.0, abs=0.1)


def test_noise_figures_from_held_states(tmp_path):
    kelvin, gain = 300.15, 4.0
    dsb_share = 2 * 4 * 1.380649e-23 * kelvin * 25.0 * gain ** 2
    source = 1e-18
    for state in "ab":
        (tmp_path / f"noise_{state}.txt").write_text(
            "frequency onoise_spectrum onoise_rsrfp onoise_rsrfn\n"
            f"{tone.IF_HZ:.10e} {math.sqrt(dsb_share + source):.10e} {math.sqrt(source / 2):.10e} {math.sqrt(source / 2):.10e}\n"
            f"{tone.IF_HZ + 1e6:.10e} 1e-9 1e-10 1e-10\n")
    mixer_file(tmp_path / "noise_gain.txt", 0.01, 0.04, 0.0)
    assert bench.noise_figures(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_noise_figures_need_the_if_point(tmp_path):
    for state in "ab":
        (tmp_path / f"noise_{state}.txt").write_text(
            "frequency onoise_spectrum onoise_rsrfp onoise_rsrfn\n1e8 1e-9 1e-10 1e-10\n2e8 1e-9 1e-10 1e-10\n")
    mixer_file(tmp_path / "noise_gain.txt", 0.01, 0.04, 0.0)
    with pytest.raises(bench.BenchError):
        bench.noise_figures(tmp_path)


DEGENERATION_OHMS = 37.5


def op_file(path, code, quad_amps, unequal=0.0, lo_peak=0.45, vdsat=(0.2, 0.25), reference=1.29, drift=0.0,
            pair_gm=(25e-3, 20e-3)):
    time = grid()
    lo = lo_peak * np.sin(2 * np.pi * tone.LO_HZ * time)
    lop, lon = 1.4 + lo, 1.4 - lo
    xp = 0.6 + 0.2 * np.abs(lo) / lo_peak
    flat = np.full_like(time, 1.0)
    columns = {"v(lop)": lop, "v(lon)": lon, "v(xdut.op)": 1.3 * flat + drift * time, "v(xdut.on)": 1.25 * flat + drift * time,
               "v(xdut.xcore.xp)": xp, "v(xdut.xcore.xn)": xp - 0.01, "v(xdut.xcore.xpair_tail)": 0.3 + 0.6 * np.abs(lo),
               "v(xdut.xcore.xload_source_p)": (1.71 - (quad_amps + unequal) * DEGENERATION_OHMS) * flat,
               "v(xdut.xcore.xload_source_n)": (1.71 - quad_amps * DEGENERATION_OHMS) * flat,
               "v(ifp)": 0.45 * flat, "v(ifn)": 0.42 * flat, "v(vdd)": 1.71 * flat,
               "i(vrsref)": -bench.REPLICA_VOLTS / DEGENERATION_OHMS * flat,
               "v(xdut.v_cmref)": reference * flat, "v(xdut.xcore.xload_pgate)": 0.55 * flat,
               "v(xdut.xcore.xload_tail)": 0.3 + 0.01 * np.sin(2 * np.pi * tone.IF_HZ * time),
               "@m.xsat_p.msky130_fd_pr__pfet_01v8[vdsat]": -vdsat[0] * flat,
               "@m.xsat_n.msky130_fd_pr__pfet_01v8[vdsat]": -vdsat[1] * flat}
    for side, transconductance in zip("pn", pair_gm):
        columns[f"@m.xpair_{side}.msky130_fd_pr__nfet_01v8[id]"] = 2e-3 * flat
        columns[f"@m.xpair_{side}.msky130_fd_pr__nfet_01v8[gm]"] = transconductance * flat
    write(path, time, columns)


def op_runs(folder, unequal=0.0, **keywords):
    op_file(folder / "op_code3.txt", 3, 1.5e-3, unequal, **keywords)
    op_file(folder / "op_code0.txt", 0, 0.8e-3, unequal, **keywords)
    op_file(folder / "op_code7.txt", 7, 2.0e-3, unequal, **keywords)
    op_file(folder / "op_code3_lo1db.txt", 3, 1.5e-3, unequal, lo_peak=0.505)


def test_op_figures_known_budget(tmp_path):
    op_runs(tmp_path)
    figures = bench.op_figures(tmp_path)
    assert figures["quad_ma"] == pytest.approx(1.5, rel=1e-6)
    assert figures["quad_ma_code0"] == pytest.approx(0.8, rel=1e-6)
    assert figures["quad_ma_code7"] == pytest.approx(2.0, rel=1e-6)
    assert figures["headroom_v_code7"] == pytest.approx(1.25 - 0.8, abs=1e-3)
    assert "headroom_v_code0" not in figures
    assert figures["headroom_v"] == pytest.approx(1.25 - 0.8, abs=1e-3)
    # least at the LO peak, where the tail has risen more than xn; 0.29 V at the crossing
    assert figures["pair_vds_v"] == pytest.approx(0.29 - (0.6 - 0.2 / 0.45) * 0.45, abs=1e-3)
    assert figures["pair_vds_crossing_v"] == pytest.approx(0.6 - 0.01 - 0.3, abs=1e-3)
    assert figures["gate_max_v"] == pytest.approx(1.85, abs=1e-4)
    assert figures["pmos_v"] == pytest.approx(1.71 - 1.3, abs=1e-9)
    assert figures["if_dc_v"] == pytest.approx(0.42, abs=1e-9)
    assert figures["gate_max_lo1db_v"] == pytest.approx(1.905, abs=1e-4)
    # op at 1.30 V and on at 1.25 V about a 1.29 V reference: on is 40 mV off
    assert figures["cmfb_offset_mv_code7"] == pytest.approx(40.0, abs=1e-6)
    # source 1.71 - 2 mA x 37.5 ohm, less the drain, less the larger Vdsat of the n side
    assert figures["pmos_saturation_v_code7"] == pytest.approx(1.71 - 0.075 - 1.25 - 0.25, abs=1e-6)
    assert figures["cmfb_drive_v_code7"] == pytest.approx(0.55 - 0.31, abs=1e-3)


@pytest.mark.parametrize("pair_gm, margin", [((25e-3, 20e-3), 0.22 - 0.2 - 0.1), ((20e-3, 25e-3), 0.23 - 0.2 - 0.1)])
def test_op_pair_margin_takes_the_worse_side(tmp_path, pair_gm, margin):
    # least Vds at the LO peak: 0.23 V on the p side and 0.22 V on the n side
    op_runs(tmp_path, pair_gm=pair_gm)
    figures = bench.op_figures(tmp_path)
    assert figures["pair_margin_v"] == pytest.approx(margin, abs=1e-3)
    assert figures["pair_margin_v_code7"] == pytest.approx(margin, abs=1e-3)


def test_op_pair_margin_needs_a_live_copy(tmp_path):
    op_runs(tmp_path, pair_gm=(25e-3, 0.0))
    with pytest.raises(bench.BenchError, match="no gm"):
        bench.op_figures(tmp_path)


@pytest.mark.parametrize("vdsat, worse", [((0.2, 0.3), "n"), ((0.3, 0.2), "p")])
def test_op_pmos_saturation_takes_the_worse_side(tmp_path, vdsat, worse):
    op_runs(tmp_path, vdsat=vdsat)
    drain = 1.25 if worse == "n" else 1.3
    assert bench.op_figures(tmp_path)["pmos_saturation_v"] == pytest.approx(1.71 - 0.05625 - drain - 0.3, abs=1e-6)


@pytest.mark.parametrize("reference, offset", [(1.20, 100.0), (1.35, 100.0), (1.275, 25.0)])
def test_op_cmfb_offset_takes_the_farther_output(tmp_path, reference, offset):
    op_runs(tmp_path, reference=reference)
    assert bench.op_figures(tmp_path)["cmfb_offset_mv"] == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("unequal, low", [(0.2e-3, 1.5), (-0.2e-3, 1.3)])
def test_op_quad_current_takes_the_lower_side(tmp_path, unequal, low):
    op_runs(tmp_path, unequal)
    assert bench.op_figures(tmp_path)["quad_ma"] == pytest.approx(low, rel=1e-6)


def test_op_figures_need_the_replica(tmp_path):
    op_runs(tmp_path)
    text = (tmp_path / "op_code3.txt").read_text().replace("i(vrsref)", "i(vother)")
    (tmp_path / "op_code3.txt").write_text(text)
    with pytest.raises(WaveformError, match="vrsref"):
        bench.op_figures(tmp_path)


def test_op_settling_from_one_window_earlier(tmp_path):
    op_runs(tmp_path, drift=1e5)  # 0.1 mV/ns on op and on
    figures = bench.op_settled_figures(tmp_path)
    assert figures["settling_mv"] == pytest.approx(1e3 * 1e5 * bench.KEPT_PERIODS * PERIOD, rel=0.02)
    assert figures["settling_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["quad_ma"] == pytest.approx(1.5, rel=1e-6)


def test_op_window_must_lie_inside_the_run(tmp_path):
    op_runs(tmp_path)
    with pytest.raises(bench.BenchError, match="too soon"):
        bench.op_figures(tmp_path, earlier=5)


def quad_file(path, dip_side):
    time = grid()
    phase = 2 * np.pi * 2 * tone.LO_HZ * time
    steady = np.full_like(time, 0.6e-3)
    # one side dips to 0.1 mA for a quarter of each half LO period
    dip = np.where(np.cos(phase) > np.cos(np.pi / 4), 0.1e-3, 0.6e-3)
    sides = {"p": (dip / 2, dip / 2), "n": (steady / 2, steady / 2)} if dip_side == "p" else \
        {"p": (steady / 2, steady / 2), "n": (dip / 2, dip / 2)}
    columns = dict(zip(bench.QUAD_DEVICES, [*sides["p"], *sides["n"]]))
    write(path, time, columns)


@pytest.mark.parametrize("side", ["p", "n"])
def test_quad_gaps_known_share(tmp_path, side):
    quad_file(tmp_path / "quad_gaps.txt", side)
    figures = bench.quad_gap_figures(tmp_path)
    assert figures["quad_min_ma"] == pytest.approx(0.1, rel=1e-6)
    assert figures["quad_gap_pct"] == pytest.approx(25.0, abs=1.0)
    other = "n" if side == "p" else "p"
    assert figures[f"quad_gap_{other}_pct"] == pytest.approx(0.0, abs=1e-9)


def test_quad_gaps_need_every_device(tmp_path):
    quad_file(tmp_path / "quad_gaps.txt", "p")
    text = (tmp_path / "quad_gaps.txt").read_text().replace("xm6", "xm9")
    (tmp_path / "quad_gaps.txt").write_text(text)
    with pytest.raises(WaveformError):
        bench.quad_gap_figures(tmp_path)


def test_op_figures_need_code7(tmp_path):
    op_file(tmp_path / "op_code3.txt", 3, 1.5e-3)
    op_file(tmp_path / "op_code0.txt", 0, 0.8e-3)
    with pytest.raises(WaveformError, match="op_code7"):
        bench.op_figures(tmp_path)
