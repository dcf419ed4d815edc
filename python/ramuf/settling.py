# ============================================================================
# settling.py    Window means and settling times of transients
# ============================================================================

from __future__ import annotations

import numpy as np

__all__ = ["SettlingError", "window_mean", "settle_time"]


class SettlingError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise SettlingError(f"time and value must be 1-D of one length, got {time.shape} and {value.shape}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise SettlingError("time must hold two or more strictly rising points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettlingError("time and value must be finite")
    return time, value


def window_mean(time, value, start: float, stop: float) -> float:
    """Time average of value over start..stop, from the samples inside it."""
    time, value = _arrays(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SettlingError(f"fewer than two samples in {start:g}..{stop:g} s")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(value[inside], time[inside]) / span)


def settle_time(time, value, final: float, start: float, band: float, stop: float | None = None):
    """First time in start..stop from which value stays within band of final.

    Returns start when it never leaves the band, and None when it is still
    outside at the last sample before stop. The re-entry is interpolated.
    """
    time, value = _arrays(time, value)
    if band <= 0:
        raise SettlingError(f"band must be positive, got {band}")
    stop = time[-1] if stop is None else stop
    error = np.abs(value - final) - band
    inside = (time >= start) & (time <= stop)
    outside = (error > 0) & inside
    if not outside.any():
        return float(start)
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= time.size or not inside[last + 1]:
        return None
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))
