import math

import numpy as np

IF_HZ = 264e6
RF_HZ = 13 * IF_HZ
LO_HZ = 14 * IF_HZ
IF_LOW_HZ = IF_HZ / 4  # band 1's edges: RF at 3.630 and 3.168 GHz
IF_HIGH_HZ = 2 * IF_HZ

POINTS_PER_PERIOD = 64
MINIMUM_POINTS = 16384
MINIMUM_RAW_PER_PERIOD = 8  # raw simulator samples per period of the asked tone, on average


class ToneError(ValueError):
    pass


def window(end, periods, base=IF_HZ):
    """The last `periods` whole base periods of a run ending at `end`."""
    if int(periods) != periods or periods < 1:
        raise ToneError(f"window needs a positive whole number of periods, got {periods}")
    return end - periods / base, end


def _whole_multiple(value, unit, tolerance, what):
    count = value / unit
    whole = round(count)
    if whole < 1 or abs(count - whole) > tolerance * count:
        raise ToneError(f"{what} is {count:.9g} base periods, not a whole number")
    return whole


def phasor(time, values, frequency, start, stop, base=IF_HZ):
    """Peak-amplitude phasor of `frequency` in `values` over [start, stop], referred to time zero."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ToneError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ToneError("time must hold at least two strictly increasing points")

    # Window and tone on the base grid
    span = stop - start
    if not span > 0:
        raise ToneError(f"empty window [{start:g}, {stop:g}]")
    periods = _whole_multiple(span, 1 / base, 1e-6, f"window [{start:g}, {stop:g}]")
    harmonic = _whole_multiple(frequency, base, 1e-9, f"frequency {frequency:g} Hz")
    slack = 1e-9 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ToneError(f"window [{start:g}, {stop:g}] lies outside the data [{time[0]:g}, {time[-1]:g}]")

    # Refuse a tone the simulator barely sampled, since interpolation would shrink it
    cycles = harmonic * periods
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MINIMUM_RAW_PER_PERIOD * cycles:
        raise ToneError(
            f"{inside} samples in the window for {cycles} cycles of {frequency:g} Hz, "
            f"need {MINIMUM_RAW_PER_PERIOD} a cycle"
        )
    if not np.all(np.isfinite(values[(time >= start) & (time <= stop)])):
        raise ToneError("non-finite values in the window")

    # Uniform grid and single-bin DFT
    count = max(MINIMUM_POINTS, POINTS_PER_PERIOD * cycles, inside)
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, values)
    exact_frequency = harmonic * base
    return complex(2 / count * np.sum(samples * np.exp(-2j * math.pi * exact_frequency * grid)))
