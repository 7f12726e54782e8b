"""Waveform measurements"""

import math

import numpy as np

from . import Error

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


class MeasureError(Error):
    """A waveform or a set of figures that the measurement can't be taken from."""


class MissingEdge(MeasureError):
    """No crossing of the level in the asked direction inside the window."""


class UnknownCorner(MeasureError):
    """A corner name that the project does not define."""


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time and value need the same length of at least 2 (got {t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge):
    """Return the times of every crossing of level in the direction edge ('rise' or 'fall')."""
    t, v = _waveform(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        hits = np.flatnonzero((before > level) & (after <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def crossing(t, v, level, edge, after=None, before=None, last=False):
    """Time of the first (or last) crossing of level in the direction edge within [after, before]."""
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    if len(times) == 0:
        start = "the start" if after is None else _ns(after)
        stop = "the end" if before is None else _ns(before)
        raise MissingEdge(f"no {edge} crossing of {level:.4g} between {start} and {stop}")
    return float(times[-1] if last else times[0])


def _ns(time):
    return f"{time * 1e9:.3f} ns"


def value_at(t, v, time):
    """Linearly interpolated value at one time, which must lie inside the waveform."""
    t, v = _waveform(t, v)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {_ns(time)} lies outside the waveform ({_ns(t[0])} to {_ns(t[-1])})")
    return float(np.interp(time, t, v))


def window(t, v, start, stop):
    """Samples between start and stop, with interpolated end points."""
    t, v = _waveform(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {_ns(start)} to {_ns(stop)} lies outside the waveform ({_ns(t[0])} to {_ns(t[-1])})")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def cycle_average(t, i, period, start, stop):
    """Mean of i over the whole number of periods from start that fit before stop."""
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    cycles = math.floor((stop - start) / period * (1 + 1e-9))
    if cycles < 1:
        raise MeasureError(f"no whole period of {_ns(period)} fits between {_ns(start)} and {_ns(stop)}")
    end = start + cycles * period
    times, values = window(t, i, start, end)
    return float(np.trapezoid(values, times) / (end - start))


def worst(values, sense, corners=CORNERS):
    """Return (key, value) of the largest ('max') or smallest ('min') value in {corner: value}.
    Every key must be one of corners, unless corners is None."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")
    if not values:
        raise MeasureError("no corner values given")
    for corner, value in values.items():
        if corners is not None and corner not in corners:
            raise UnknownCorner(f"unknown corner {corner!r} (corners are {', '.join(corners)})")
        if value is None or not math.isfinite(value):
            raise MeasureError(f"corner {corner} has no finite value ({value!r})")
    pick = max if sense == "max" else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
