# ============================================================================
# loop.py    Loop gain by double injection and phase margin
# ============================================================================

from __future__ import annotations

import math

import numpy as np

__all__ = ["LoopError", "double_injection", "phase_margin"]


class LoopError(ValueError):
    pass


def double_injection(vb, ip) -> np.ndarray:
    """Return ratio T from a voltage run and a current run at one break.

    vb: pin-side voltage with a 1 V series probe from the driving net to the
    pin. ip: current through that probe, from pin to driver, with 1 A
    injected on the pin side. T is positive real at DC for negative feedback.
    """
    vb = np.asarray(vb, dtype=complex)
    ip = np.asarray(ip, dtype=complex)
    if vb.shape != ip.shape or vb.ndim != 1 or vb.size == 0:
        raise LoopError(f"vb and ip must be 1-D of one length, got {vb.shape} and {ip.shape}")
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = (1 - vb) / vb
        current_ratio = ip / (1 - ip)
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is not finite at every frequency")
    return gain


def phase_margin(freq, gain, min_dc_db: float = 6.0) -> tuple[float, float]:
    """(margin in degrees, unity-gain frequency) where |T| falls through 1.

    The loop must have min_dc_db of gain and a phase within 90 degrees of
    zero at the first frequency, and exactly one unity crossing.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise LoopError("freq must rise strictly and match gain in length")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] < min_dc_db:
        raise LoopError(f"|T| is {magnitude_db[0]:.1f} dB at {freq[0]:g} Hz, no loop to judge")
    if abs(phase[0]) > 90:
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
