import math

import numpy as np

from gaymix.tone import IF_HZ, LO_HZ, phasor


class GainError(ValueError):
    pass


def conversion_gain_db(time, if_diff, rf_diff, start, stop, if_hz=IF_HZ, base=None):
    """Differential IF over differential RF in dB, with the RF at LO - IF and the window on the grid of base.

    base defaults to the IF. An IF that does not divide its RF (198 MHz against 3.498 GHz) needs the
    tones' common grid instead, the greatest common divisor of the IF and the LO.
    """
    rf_hz = LO_HZ - if_hz
    base = if_hz if base is None else base
    if_amplitude = abs(phasor(time, if_diff, if_hz, start, stop, base=base))
    rf_amplitude = abs(phasor(time, rf_diff, rf_hz, start, stop, base=base))

    # Interpolating other tones leaves a few parts per billion in the RF bin, so demand more than a millionth of the peak
    rf_peak = float(np.max(np.abs(rf_diff)))
    if not rf_amplitude > 1e-6 * rf_peak:
        raise GainError(f"no RF tone at {rf_hz:g} Hz in the window")
    if not if_amplitude > 0:
        raise GainError(f"no IF tone at {if_hz:g} Hz in the window")
    return 20 * math.log10(if_amplitude / rf_amplitude)
