# ---------------------------------------------------------------------------
# measure.py  frequency, amplitude and worst-value measurements
# ---------------------------------------------------------------------------

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def window(t, v, t_from=None, t_to=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    keep = np.ones(t.size, dtype=bool)
    if t_from is not None:
        keep &= t >= t_from
    if t_to is not None:
        keep &= t <= t_to
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two points between {t_from} and {t_to}")
    return t[keep], v[keep]


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    below = v[:-1] < 0
    above = v[1:] >= 0
    if rising:
        index = np.nonzero(below & above)[0]
    else:
        index = np.nonzero(~below & ~above)[0]
    v0 = v[index]
    v1 = v[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def frequency(t, v, t_from=None, t_to=None, level=None, least=4):
    """Mean frequency from rising crossings of level (default: window mean)."""
    t, v = window(t, v, t_from, t_to)
    if level is None:
        level = float(np.mean(v))
    edges = crossings(t, v, level, rising=True)
    if edges.size < least:
        raise MeasureError(f"{edges.size} rising crossings, at least {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_amplitudes(t, v, t_from=None, t_to=None, least=3):
    """Half the peak-to-peak swing of each whole cycle."""
    t, v = window(t, v, t_from, t_to)
    edges = crossings(t, v, float(np.mean(v)), rising=True)
    if edges.size < least + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole cycles, at least {least} needed")
    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        if inside.sum() < 2:
            raise MeasureError("a cycle holds fewer than two points")
        segment = v[inside]
        amplitudes.append(0.5 * (segment.max() - segment.min()))
    return np.array(amplitudes)


def reach_time(t, v, level, t_from=None, t_to=None):
    """End of the first whole cycle whose amplitude reaches level."""
    t, v = window(t, v, t_from, t_to)
    edges = crossings(t, v, float(np.mean(v)), rising=True)
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        if inside.sum() < 2:
            raise MeasureError("a cycle holds fewer than two points")
        segment = v[inside]
        if 0.5 * (segment.max() - segment.min()) >= level:
            return float(stop)
    raise MeasureError(f"no whole cycle reaches {level:.4g} in {max(edges.size - 1, 0)} cycles")


def amplitude(t, v, t_from=None, t_to=None, least=3):
    """Steady amplitude, the median of the cycle amplitudes."""
    return float(np.median(cycle_amplitudes(t, v, t_from, t_to, least)))


def mean(t, v, t_from=None, t_to=None):
    """Time-weighted mean over a window, for supply currents of a transient."""
    t, v = window(t, v, t_from, t_to)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def half_span(t, v, t_from=None, t_to=None):
    """Half the peak-to-peak range: the amplitude bound of a signal that may not cycle."""
    _, v = window(t, v, t_from, t_to)
    return float(0.5 * (v.max() - v.min()))


def peak(t, v, t_from=None, t_to=None):
    _, v = window(t, v, t_from, t_to)
    return float(v.max())


def worst(values, sense):
    """Worst of several values: the largest for sense 'max', the smallest for 'min'."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is not a number")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense}")


def emit(name, value, stream=None):
    """Print one figure as 'name = value', refusing values that are not finite."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", file=stream or sys.stdout, flush=True)
