import numpy as np


class MeasureError(ValueError):
    pass


def _inside(time, values, start, stop):
    """The samples in [start, stop], with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError(f"time and values need one matching dimension, got {time.shape} and {values.shape}")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty or lies outside the data [{time[0]:g}, {time[-1]:g}]")
    keep = (time > start) & (time < stop)
    points = np.concatenate(([start], time[keep], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[keep], [np.interp(stop, time, values)]))
    if not np.all(np.isfinite(samples)):
        raise MeasureError("non-finite values in the window")
    return points, samples


def average(time, values, start, stop):
    """Mean of the piecewise-linear waveform over [start, stop]."""
    points, samples = _inside(time, values, start, stop)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def minimum(time, values, start, stop):
    return float(np.min(_inside(time, values, start, stop)[1]))


def maximum(time, values, start, stop):
    return float(np.max(_inside(time, values, start, stop)[1]))


def crossings(time, values, start, stop):
    """Instants in [start, stop] where the waveform passes through zero, by linear interpolation."""
    points, samples = _inside(time, values, start, stop)
    sign = np.signbit(samples)
    edges = np.nonzero(sign[1:] != sign[:-1])[0]
    before, after = samples[edges], samples[edges + 1]
    return points[edges] + (points[edges + 1] - points[edges]) * before / (before - after)
