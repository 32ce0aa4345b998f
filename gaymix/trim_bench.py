"""Trim search: the code whose gain at 27 C and 1.8 V is nearest the nominal gain, held at the corner."""

import math

from gaymix import tone
from gaymix.bench import KEPT_PERIODS
from gaymix.deck import corner_header, mixer_body, mixer_step_s, run_table, signoff_environment
from gaymix.gain import conversion_gain_db
from gaymix.trim import walk_code

# Gain at tt, 1.8 V, 27 C and code 3 with the extracted core, from the mixer bench (`make`)
NOMINAL_GAIN_DB = 8.8936
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
SAVED = ["v(portp)", "v(portn)", "v(ifp)", "v(ifn)"]


def mixer_gain(folder, header, netlist, code, vdd, temp, prf_dbm=-40.0, step_s=None):
    """Conversion gain in dB of one mixer transient, at the testbench's largest time step unless step_s is given."""
    step_ps = 1e12 * (mixer_step_s() if step_s is None else step_s)
    name = f"mixer_code{code}_{vdd:g}v_{temp:g}c_{prf_dbm:g}dbm_step{step_ps:g}p".replace("-", "m")
    body = mixer_body(netlist, code=code, prf_dbm=f"{prf_dbm:g}", tstep_max=f"{step_ps:g}p")
    table = run_table(folder, name, f"mixer transient, code {code}, {vdd:g} V, {temp:g} C", corner_header(header, vdd, temp),
                      netlist, body, SAVED)
    time = table["time"]
    start, stop = tone.window(time[-1], KEPT_PERIODS)
    return conversion_gain_db(time, table["v(ifp)"] - table["v(ifn)"], table["v(portp)"] - table["v(portn)"], start, stop)


def main():
    folder, header, netlist, vdd, temp = signoff_environment()

    def gain_of(code, at_vdd=TRIM_VDD, at_temp=TRIM_TEMP):
        return mixer_gain(folder, header, netlist, code, at_vdd, at_temp)

    # Search at 27 C and 1.8 V
    search = walk_code(gain_of, NOMINAL_GAIN_DB)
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
