# ------------------------------------------------------------------
# power.py   average source power over whole clock cycles
# ------------------------------------------------------------------

import numpy as np


class PowerError(ValueError):
    """Currents or a window that can't be measured."""


def whole_cycles(edges, t_from, t_to):
    """The first rising edge at or after t_from and the last at or before t_to: (t0, t1, cycles)."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise PowerError("clock edges must be increasing finite times")
    inside = e[(e >= t_from) & (e <= t_to)]
    if inside.size < 2:
        raise PowerError(f"fewer than one whole clock cycle between {t_from:g} s and {t_to:g} s")
    return float(inside[0]), float(inside[-1]), int(inside.size - 1)


def _integral(t, y, t0, t1):
    """Trapezoidal integral of y(t) from t0 to t1, the ends interpolated."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2.0))


# i(V) flows into the + terminal through the source, so a source delivers -v x i: positive from
# vdd and vrefh, negative at vrefl, which takes the ladder current back.
def average_power(t, sources, t0, t1):
    """Average of -sum(v x i) over [t0, t1]; sources is a list of (v, i) arrays on the time grid t."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise PowerError("a time axis of fewer than two finite points")
    if np.any(np.diff(t) < 0):
        raise PowerError("time runs backwards")
    if not sources:
        raise PowerError("no source to measure")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise PowerError(f"the window {t0:g} s to {t1:g} s is not inside the record {t[0]:g} s to {t[-1]:g} s")
    total = np.zeros_like(t)
    for n, (v, i) in enumerate(sources):
        v = np.broadcast_to(np.asarray(v, dtype=float), t.shape) if np.ndim(v) == 0 else np.asarray(v, dtype=float)
        i = np.asarray(i, dtype=float)
        if v.shape != t.shape or i.shape != t.shape:
            raise PowerError(f"source {n}: its voltage or current is not on the time axis")
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
            raise PowerError(f"source {n}: a value that is not a finite number")
        total -= v * i
    return _integral(t, total, t0, t1) / (t1 - t0)
