import math

import numpy as np

from gaymix.tone import IF_HZ, RF_HZ, phasor


class GainError(ValueError):
    pass


def conversion_gain_db(time, if_diff, rf_diff, start, stop):
    """Differential IF at 264 MHz over differential RF at 3.432 GHz, in dB."""
    if_amplitude = abs(phasor(time, if_diff, IF_HZ, start, stop))
    rf_amplitude = abs(phasor(time, rf_diff, RF_HZ, start, stop))

    # Interpolating other tones leaves a few parts per billion in the RF bin, so demand more than a millionth of the peak
    rf_peak = float(np.max(np.abs(rf_diff)))
    if not rf_amplitude > 1e-6 * rf_peak:
        raise GainError(f"no RF tone at {RF_HZ:g} Hz in the window")
    if not if_amplitude > 0:
        raise GainError(f"no IF tone at {IF_HZ:g} Hz in the window")
    return 20 * math.log10(if_amplitude / rf_amplitude)
