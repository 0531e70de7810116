"""Edge times and intervals between named signals, by linear interpolation of a threshold crossing."""
import numpy as np


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, rising or falling, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if direction == "rise":
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif direction == "fall":
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def intervals(t, start, stop, level, direction="rise"):
    """STOP edge k minus START edge k, for every k both signals have: the sign follows the order."""
    a = crossings(t, start, level, direction)
    b = crossings(t, stop, level, direction)
    n = min(len(a), len(b))
    return b[:n] - a[:n]


def last_before(edges, when):
    """For each time in when, the latest edge at or before it (NaN where none is)."""
    edges = np.asarray(edges, dtype=float)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    idx = np.searchsorted(edges, when, side="right") - 1
    out = np.full(when.shape, np.nan)
    ok = idx >= 0
    out[ok] = edges[idx[ok]]
    return out


def level_at(t, v, when, vth):
    """Logic value (0/1) of v at the times in when, against the threshold vth."""
    return (np.interp(np.atleast_1d(when), t, v) > vth).astype(int)
