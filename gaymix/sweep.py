"""Mixer sweeps outside CI: gain over trim codes, input level, compression at -22 dBm and time step."""

import sys

from gaymix.deck import mixer_step_s, signoff_environment
from gaymix.trim_bench import mixer_gain

SWEEPS = ("codes", "levels", "step", "compression")


def main(argv):
    if len(argv) != 1 or argv[0] not in SWEEPS:
        sys.exit(f"usage: python3 -m gaymix.sweep {{{','.join(SWEEPS)}}}")
    folder, header, netlist, vdd, temp = signoff_environment()

    def gain(code=3, prf_dbm=-40.0, step_s=None):
        return mixer_gain(folder, header, netlist, code, vdd, temp, prf_dbm, step_s)

    if argv[0] == "codes":
        for code in range(8):
            print(f"gain_code{code}_db = {gain(code):.6g}")
    elif argv[0] == "levels":
        at_40, at_50 = gain(prf_dbm=-40.0), gain(prf_dbm=-50.0)
        print(f"gain_40dbm_db = {at_40:.6g}")
        print(f"gain_50dbm_db = {at_50:.6g}")
        print(f"level_difference_db = {at_40 - at_50:.6g}")
    elif argv[0] == "compression":
        small, large = gain(prf_dbm=-40.0), gain(prf_dbm=-22.0)
        print(f"gain_40dbm_db = {small:.6g}")
        print(f"gain_22dbm_db = {large:.6g}")
        print(f"compression_db = {small - large:.6g}")
    else:
        step = mixer_step_s()
        full, half = gain(), gain(step_s=step / 2)
        print(f"step_ps = {1e12 * step:.6g}")
        print(f"gain_step_db = {full:.6g}")
        print(f"gain_half_step_db = {half:.6g}")
        print(f"step_difference_db = {full - half:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
