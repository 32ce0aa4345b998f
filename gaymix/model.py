"""GAYMIX model: gain against trim code, a cubic with output clipping, and the figures drawn from them."""

import math
from dataclasses import dataclass

import numpy as np

from gaymix.compression import compression_point_dbm

SOURCE_OHMS = 100.0  # differential RF source, matched


class ModelError(ValueError):
    pass


def _finite(name, *values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, got {value!r}")


def port_amplitude(dbm):
    """Differential peak voltage at the matched port for an available power in dBm."""
    _finite("power", dbm)
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude):
    """Available power in dBm of a differential peak voltage at the matched port."""
    _finite("amplitude", amplitude)
    if not amplitude > 0:
        raise ModelError(f"amplitude must be positive, got {amplitude}")
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_OHMS) / 1e-3)


def db(ratio):
    _finite("ratio", ratio)
    if not ratio > 0:
        raise ModelError(f"a gain in dB needs a positive ratio, got {ratio}")
    return 20 * math.log10(ratio)


@dataclass
class LineUp:
    """G = M Gc Z_out A_buf: T-match, conversion transconductance, load, IF buffer."""

    match: float
    gc: float
    z_out: float
    buffer: float

    def __post_init__(self):
        _finite("line-up factor", self.match, self.gc, self.z_out, self.buffer)
        if min(self.match, self.gc, self.z_out, self.buffer) <= 0:
            raise ModelError(f"line-up factors must be positive: {self}")

    @property
    def gain(self):
        return self.match * self.gc * self.z_out * self.buffer

    @property
    def gain_db(self):
        return db(self.gain)


@dataclass
class Cubic:
    """y = g1 v + g3 v^3, whose fundamental at amplitude A is (g1 + 3/4 g3 A^2) A."""

    g1: float
    g3: float

    def fundamental(self, amplitude):
        return (self.g1 + 0.75 * self.g3 * amplitude**2) * amplitude

    @property
    def iip3_amplitude(self):
        return math.sqrt(4 / 3 * abs(self.g1 / self.g3))

    @property
    def p1db_amplitude(self):
        return math.sqrt(0.145 * abs(self.g1 / self.g3))


def fit_cubic(amplitude_low, gain_low, amplitude_high, gain_high):
    """The cubic whose fundamental gain (as a ratio) is gain_low and gain_high at two amplitudes."""
    _finite("cubic fit input", amplitude_low, gain_low, amplitude_high, gain_high)
    if not 0 < amplitude_low < amplitude_high:
        raise ModelError(f"amplitudes must rise from a positive value: {amplitude_low}, {amplitude_high}")
    if min(gain_low, gain_high) <= 0:
        raise ModelError(f"gains must be positive ratios: {gain_low}, {gain_high}")
    g3 = (gain_high - gain_low) / (0.75 * (amplitude_high**2 - amplitude_low**2))
    g1 = gain_low - 0.75 * g3 * amplitude_low**2
    if g3 == 0:
        raise ModelError("the two gains are equal, so the cubic term is zero and the intercept is unbounded")
    return Cubic(g1, g3)


def limiter_ratio(ratio):
    """Fundamental of a sine of unit amplitude clipped at +-ratio, over that of the sine."""
    if ratio >= 1:
        return 1.0
    if ratio <= 0:
        return 0.0
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio**2))


@dataclass
class Model:
    """The cubic, then a hard limit of the IF output at v_clip (None where the sweep showed none)."""

    cubic: Cubic
    v_clip: float = None

    def output(self, amplitude):
        level = self.cubic.fundamental(amplitude)
        if self.v_clip is not None and abs(level) > self.v_clip:
            level *= limiter_ratio(self.v_clip / abs(level))
        return level

    def gain_db(self, dbm):
        amplitude = port_amplitude(dbm)
        return db(self.output(amplitude) / amplitude)

    def p1db_dbm(self, low_dbm=-40.0, high_dbm=10.0, step_db=0.05):
        """Input 1 dB compression, from the model's gain on a fine grid of levels.

        The grid stops at the first level past the point, since a compressive cubic alone turns over
        at 4/9 |g1/g3|, three times the square of its 1 dB amplitude.
        """
        levels, gains = [], []
        for level in np.arange(low_dbm, high_dbm + step_db / 2, step_db):
            levels.append(float(level))
            gains.append(self.gain_db(level))
            if gains[-1] <= gains[0] - 1.0:
                break
        return compression_point_dbm(levels, gains)

    def iip3_dbm(self):
        return available_dbm(self.cubic.iip3_amplitude)


def fit_clip(cubic, amplitude, gain):
    """The v_clip at which the model's gain (a ratio) at amplitude equals a measured one, or None.

    None means that the measured gain is not below the cubic's there, so no clipping is seen.
    """
    _finite("clip fit input", amplitude, gain)
    cubic_gain = cubic.fundamental(amplitude) / amplitude
    if gain >= cubic_gain:
        return None
    if gain <= 0:
        raise ModelError(f"measured gain must be a positive ratio, got {gain}")

    # The limited output rises with v_clip, from 0 to the cubic's
    low, high = 0.0, abs(cubic.fundamental(amplitude))
    for _ in range(60):
        middle = (low + high) / 2
        if Model(cubic, middle).output(amplitude) / amplitude < gain:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit(levels_dbm, gains_db, cubic_levels=(-40.0, -22.0), drop_db=1.0):
    """The model from a whole-mixer level sweep: the cubic from two levels, v_clip from the first level
    at which the transistors have compressed drop_db, else from the highest."""
    levels = [float(level) for level in levels_dbm]
    gains = [float(gain) for gain in gains_db]
    if len(levels) != len(gains) or len(levels) < 3:
        raise ModelError(f"need at least three levels with a gain each, got {len(levels)} and {len(gains)}")
    _finite("sweep", *levels, *gains)
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise ModelError(f"levels do not rise strictly: {levels}")
    try:
        low, high = (levels.index(level) for level in cubic_levels)
    except ValueError:
        raise ModelError(f"the sweep {levels} lacks a cubic level of {cubic_levels}") from None

    cubic = fit_cubic(port_amplitude(levels[low]), 10 ** (gains[low] / 20),
                      port_amplitude(levels[high]), 10 ** (gains[high] / 20))
    compressed = [i for i, gain in enumerate(gains) if gain <= gains[0] - drop_db]
    at = compressed[0] if compressed else len(levels) - 1
    v_clip = fit_clip(cubic, port_amplitude(levels[at]), 10 ** (gains[at] / 20))
    return Model(cubic, v_clip)
