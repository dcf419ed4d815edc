# ============================================================================
# loop.py    Loop gain and phase margin
# ============================================================================

from __future__ import annotations

import math

import numpy as np

__all__ = ["LoopError", "follower_loop_gain", "phase_margin", "vtoi_closed_loop"]


class LoopError(ValueError):
    pass


def follower_loop_gain(h) -> np.ndarray:
    """Return ratio T of a unity-gain loop from its closed-loop response H = T / (1 + T)."""
    h = np.asarray(h, dtype=complex)
    if h.ndim != 1 or h.size == 0:
        raise LoopError(f"h must be 1-D and not empty, got shape {h.shape}")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = h / (1 - h)
    if not np.all(np.isfinite(gain)):
        raise LoopError("closed-loop response is not finite, or exactly 1, somewhere")
    return gain


def vtoi_closed_loop(f, z, sense=None, vcm=None) -> np.ndarray:
    """Closed-loop response H of the V-to-I loop from AC node voltages.

    The loop forces V(F) - V(sense) = V(z) - V(VCM) where the cell has a sense
    node, and V(F) = V(z) where it has none.
    """
    if (sense is None) != (vcm is None):
        raise LoopError("the sense node and VCM go together")
    f = np.asarray(f, dtype=complex)
    z = np.asarray(z, dtype=complex)
    if sense is None:
        numerator, denominator = f, z
    else:
        numerator = f - np.asarray(sense, dtype=complex)
        denominator = z - np.asarray(vcm, dtype=complex)
    if numerator.shape != denominator.shape or numerator.ndim != 1 or numerator.size == 0:
        raise LoopError("node responses must be 1-D, of one length and not empty")
    with np.errstate(divide="ignore", invalid="ignore"):
        closed = numerator / denominator
    if not np.all(np.isfinite(closed)):
        raise LoopError("V-to-I closed-loop response is not finite somewhere")
    return closed


def phase_margin(freq, gain, min_dc_db: float = 6.0, max_start_lag_deg: float = 90.0) -> tuple[float, float]:
    """(margin in degrees, unity-gain frequency) where |T| falls through 1.

    The loop must have min_dc_db of gain and a phase within max_start_lag_deg
    of zero at the first frequency, and exactly one unity crossing.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise LoopError("freq must rise strictly and match gain in length")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] < min_dc_db:
        raise LoopError(f"|T| is {magnitude_db[0]:.1f} dB at {freq[0]:g} Hz, no loop to judge")
    if abs(phase[0]) > max_start_lag_deg:
        raise LoopError(f"T has {phase[0]:.0f} deg at {freq[0]:g} Hz, the loop is not negative feedback")

    above = magnitude_db > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise LoopError(f"|T| never crosses 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    if len(crossings) > 1:
        where = ", ".join(f"{freq[i]:.4g}" for i in crossings)
        raise LoopError(f"|T| crosses 1 {len(crossings)} times, near {where} Hz")

    # Interpolation in log f
    i = int(crossings[0])
    fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    log_f = math.log10(freq[i]) + fraction * (math.log10(freq[i + 1]) - math.log10(freq[i]))
    phase_at = phase[i] + fraction * (phase[i + 1] - phase[i])
    return float(180 + phase_at), float(10**log_f)
