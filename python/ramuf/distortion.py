# ============================================================================
# distortion.py    THD of a transient waveform
# ============================================================================

from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import CubicSpline

__all__ = ["DistortionError", "harmonics", "thd_pct"]


class DistortionError(ValueError):
    """The waveform cannot give the distortion asked for."""


def harmonics(
    t,
    y,
    f0: float,
    settle: float = 0.0,
    periods: int | None = None,
    n_harm: int = 10,
    points_per_period: int = 256,
) -> np.ndarray:
    """Amplitudes of harmonics 1..n_harm of f0, index 0 being the fundamental.

    Takes `periods` whole periods from t = settle (every whole period left
    when None), resamples them uniformly and reads a coherent FFT with no
    window, so harmonic k sits in bin k * periods.
    """
    t = np.asarray(t, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if t.size != y.size:
        raise DistortionError(f"{t.size} time points but {y.size} values")
    if t.size < 4:
        raise DistortionError(f"need at least 4 time points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise DistortionError("waveform has NaN or infinite points")
    if not (math.isfinite(f0) and f0 > 0):
        raise DistortionError(f"fundamental frequency must be positive, got {f0}")
    if n_harm < 2:
        raise DistortionError(f"n_harm must be at least 2, got {n_harm}")
    if points_per_period <= 2 * n_harm:
        raise DistortionError(
            f"{points_per_period} points per period are too few for {n_harm} harmonics"
        )

    # Repeated breakpoints
    step = np.diff(t)
    if np.any(step < 0):
        raise DistortionError("time points are not in increasing order")
    keep = np.append(step > 0, True)
    t, y = t[keep], y[keep]

    # Window
    period = 1.0 / f0
    start = max(float(settle), float(t[0]))
    # Allow for rounding of the stop time, which ngspice hits exactly.
    left = int(math.floor((t[-1] - start) / period + 1e-9))
    if periods is None:
        periods = left
        if periods < 1:
            raise DistortionError(
                f"no whole period of {period:.6g} s after t = {start:.6g} s (data ends at {t[-1]:.6g} s)"
            )
    elif periods < 1:
        raise DistortionError(f"periods must be at least 1, got {periods}")
    elif left < periods:
        raise DistortionError(
            f"asked for {periods} whole periods after t = {start:.6g} s but only {left} remain "
            f"(data ends at {t[-1]:.6g} s, period {period:.6g} s)"
        )

    # Uniform resampling
    count = periods * points_per_period
    uniform = start + np.arange(count) * (period / points_per_period)
    first = max(int(np.searchsorted(t, start, side="right")) - 3, 0)
    last = min(int(np.searchsorted(t, uniform[-1], side="left")) + 3, t.size)
    if last - first < 4:
        raise DistortionError("too few time points in the window to resample")
    samples = CubicSpline(t[first:last], y[first:last])(uniform)

    # Coherent FFT
    spectrum = np.fft.rfft(samples) * (2.0 / count)
    bins = periods * np.arange(1, n_harm + 1)
    return np.abs(spectrum[bins])


def thd_pct(
    t,
    y,
    f0: float,
    settle: float = 0.0,
    periods: int | None = None,
    n_harm: int = 10,
    points_per_period: int = 256,
) -> float:
    """THD in percent: harmonics 2..n_harm over the fundamental."""
    amplitudes = harmonics(t, y, f0, settle, periods, n_harm, points_per_period)
    if amplitudes[0] <= 0:
        raise DistortionError("fundamental amplitude is zero")
    return float(100.0 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0])
