"""Edge and phase measurements on sampled waveforms."""

import resource

import numpy as np


class MeasureError(ValueError):
    pass


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times where v crosses level; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _checked(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    return t0 + share * (t1 - t0)


def edges_after(times, start):
    """First edge of times at or after start."""
    times = np.asarray(times, dtype=float)
    later = times[times >= start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start:g} s")
    return later[0]
