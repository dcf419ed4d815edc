# ============================================================================
# response.py    Biquad ideals, BP fo and Q, match rule
# ============================================================================
"""Frequencies are in Hz and responses are complex output/input arrays."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np

__all__ = [
    "ResponseError",
    "KINDS",
    "ideal",
    "bp_fo_q",
    "Match",
    "match",
    "match_all",
    "responses_ok",
    "phase_crossing",
    "ap_crossing",
    "output_delay",
    "level_db_at",
]

KINDS = ("lp", "hp", "bp", "bs", "ap")

# ============================================================================
# Match rule
# ============================================================================

BAND_LOW      = 0.2     # times fo
BAND_HIGH     = 2.0     # times fo
MAG_TOL_DB    = 1.0
PHASE_TOL_DEG = 15.0
FLOOR_DB      = -20.0   # ideal level below which nothing is compared
NOTCH_DB      = -30.0   # BS must reach this
NOTCH_LOW     = 0.9     # times fo
NOTCH_HIGH    = 1.1     # times fo

# Half power rather than 3.000 dB, so that fo over the bandwidth is exactly Q.
HALF_POWER_DB = 10.0 * math.log10(2.0)


class ResponseError(ValueError):
    """A response cannot be measured: no peak, no edge, no crossing, bad input."""


def _arrays(freq, response, what: str):
    f = np.asarray(freq, dtype=float).ravel()
    h = np.asarray(response).ravel()
    if f.size != h.size:
        raise ResponseError(f"{what}: {f.size} frequencies but {h.size} response points")
    if f.size < 3:
        raise ResponseError(f"{what}: need at least 3 points, got {f.size}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ResponseError(f"{what}: frequencies must be positive and finite")
    if np.any(np.diff(f) <= 0):
        raise ResponseError(f"{what}: frequencies must be strictly increasing")
    if not np.all(np.isfinite(h)):
        raise ResponseError(f"{what}: response has NaN or infinite points")
    return f, h


def _db(h) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(h))


def _interp_log(f1, f2, y1, y2, y) -> float:
    """Frequency where y is reached, linear in log f between two samples."""
    t = 0.5 if y2 == y1 else (y - y1) / (y2 - y1)
    return float(math.exp(math.log(f1) + t * (math.log(f2) - math.log(f1))))


# ============================================================================
# Ideals
# ============================================================================


def ideal(kind: str, freq, fo: float, q: float) -> np.ndarray:
    """Ideal response of output `kind` (lp, hp, bp, bs, ap) for fo and Q."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2.0 * np.pi * fo
    denominator = s * s + (w0 / q) * s + w0 * w0
    numerators = {
        "lp": lambda: np.full_like(s, w0 * w0),
        "hp": lambda: s * s,
        "bp": lambda: (w0 / q) * s,
        "bs": lambda: s * s + w0 * w0,
        "ap": lambda: s * s - (w0 / q) * s + w0 * w0,
    }
    key = kind.lower()
    if key not in numerators:
        raise ValueError(f"unknown output kind {kind!r}; expected one of {', '.join(KINDS)}")
    return numerators[key]() / denominator


# ============================================================================
# BP fo and Q
# ============================================================================


def bp_fo_q(freq, h_bp) -> tuple[float, float]:
    """BP fo from a parabola on dB against log f through the three highest
    points; Q as fo over the half-power bandwidth, edges interpolated in log f."""
    f, h = _arrays(freq, h_bp, "bp_fo_q")
    db = _db(h)
    top = int(np.argmax(db))
    if top == 0 or top == f.size - 1:
        end = "lowest" if top == 0 else "highest"
        raise ResponseError(
            f"no BP peak inside the swept band {f[0]:.6g}..{f[-1]:.6g} Hz: "
            f"the magnitude is largest at the {end} frequency"
        )

    # Peak
    x = np.log(f[top - 1 : top + 2]) - math.log(f[top])
    y = db[top - 1 : top + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a < 0:
        vertex = float(np.clip(-b / (2 * a), x[0], x[2]))
        peak_db = a * vertex * vertex + b * vertex + c
        fo = float(f[top] * math.exp(vertex))
    else:
        peak_db = y[1]
        fo = float(f[top])
    level = peak_db - HALF_POWER_DB

    # Lower edge
    index = top
    while index > 0 and db[index] >= level:
        index -= 1
    if db[index] >= level:
        raise ResponseError(
            f"BP lower -3 dB edge below the swept band (starts at {f[0]:.6g} Hz, "
            f"{db[0] - peak_db:.2f} dB from the peak)"
        )
    f_low = _interp_log(f[index], f[index + 1], db[index], db[index + 1], level)

    # Upper edge
    index = top
    while index < f.size - 1 and db[index] >= level:
        index += 1
    if db[index] >= level:
        raise ResponseError(
            f"BP upper -3 dB edge above the swept band (ends at {f[-1]:.6g} Hz, "
            f"{db[-1] - peak_db:.2f} dB from the peak)"
        )
    f_high = _interp_log(f[index - 1], f[index], db[index - 1], db[index], level)

    return fo, fo / (f_high - f_low)


# ============================================================================
# Matching
# ============================================================================


@dataclass
class Match:
    kind: str
    ok: bool
    mag_err_db: float          # worst magnitude error where compared
    phase_err_deg: float       # worst phase error where compared
    bs_depth_db: float | None  # least BS level in 0.9..1.1 fo
    shape_ok: bool
    depth_ok: bool
    points: int                # samples compared
    why: str                   # empty when ok

    def __bool__(self) -> bool:
        return self.ok


def _checked(what: str, kind: str, freq, h, fo: float, q: float):
    """(key, f, h) after the checks that match and output_delay share."""
    key = kind.lower()
    if key not in KINDS:
        raise ValueError(f"unknown output kind {kind!r}; expected one of {', '.join(KINDS)}")
    f, h = _arrays(freq, h, f"{what} {key}")
    if not (math.isfinite(fo) and math.isfinite(q) and fo > 0 and q > 0):
        raise ResponseError(f"{what} {key}: fo and Q must be positive (fo={fo}, Q={q})")
    return key, f, h


def match(kind: str, freq, h, fo: float, q: float) -> Match:
    """Match one output against the ideal built from fo and Q.

    The BS depth is judged on the samples between 0.9 and 1.1 fo, so the
    sweep must be fine there.
    """
    key, f, h = _checked("match", kind, freq, h, fo, q)
    low, high = BAND_LOW * fo, BAND_HIGH * fo
    slack = 1e-9
    if f[0] > low * (1 + slack) or f[-1] < high * (1 - slack):
        raise ResponseError(
            f"match {key}: the sweep {f[0]:.6g}..{f[-1]:.6g} Hz does not cover "
            f"0.2..2 fo = {low:.6g}..{high:.6g} Hz"
        )

    # Magnitude and phase
    target = ideal(key, f, fo, q)
    target_db = _db(target)
    selected = (f >= low * (1 - slack)) & (f <= high * (1 + slack))
    if key != "ap":
        selected &= target_db > FLOOR_DB
    with np.errstate(divide="ignore", invalid="ignore"):
        mag_error = np.abs(_db(h[selected]) - target_db[selected])
    phase_error = np.abs(np.degrees(np.angle(h[selected] / target[selected])))
    worst_mag = float(np.max(mag_error)) if np.all(np.isfinite(mag_error)) else math.inf
    worst_phase = float(np.max(phase_error))
    shape_ok = worst_mag <= MAG_TOL_DB and worst_phase <= PHASE_TOL_DEG
    reasons = []
    if worst_mag > MAG_TOL_DB:
        reasons.append(f"magnitude off by {worst_mag:.2f} dB (> {MAG_TOL_DB} dB)")
    if worst_phase > PHASE_TOL_DEG:
        reasons.append(f"phase off by {worst_phase:.1f} deg (> {PHASE_TOL_DEG} deg)")

    # Notch
    depth = None
    depth_ok = True
    if key == "bs":
        notch = (f >= NOTCH_LOW * fo) & (f <= NOTCH_HIGH * fo)
        if not notch.any():
            raise ResponseError(f"match bs: no sample between 0.9 and 1.1 fo ({fo:.6g} Hz)")
        depth = float(np.min(_db(h[notch])))
        depth_ok = depth <= NOTCH_DB
        if not depth_ok:
            reasons.append(f"notch only {depth:.1f} dB (needs {NOTCH_DB} dB or less in 0.9..1.1 fo)")

    return Match(
        kind=key,
        ok=shape_ok and depth_ok,
        mag_err_db=worst_mag,
        phase_err_deg=worst_phase,
        bs_depth_db=depth,
        shape_ok=shape_ok,
        depth_ok=depth_ok,
        points=int(selected.sum()),
        why="; ".join(reasons),
    )


def match_all(freq, outputs: Mapping[str, np.ndarray]) -> tuple[float, float, dict[str, Match]]:
    """fo and Q from the BP output, then every given output matched: (fo, q, {kind: Match})."""
    responses = {kind.lower(): h for kind, h in outputs.items()}
    unknown = sorted(set(responses) - set(KINDS))
    if unknown:
        raise ValueError(f"unknown output kind(s) {', '.join(unknown)}; expected {', '.join(KINDS)}")
    if "bp" not in responses:
        raise ResponseError("no BP output to measure fo and Q from")
    fo, q = bp_fo_q(freq, responses["bp"])
    results = {kind: match(kind, freq, responses[kind], fo, q) for kind in KINDS if kind in responses}
    return fo, q, results


def responses_ok(freq, outputs: Mapping[str, np.ndarray]) -> int:
    """How many of the five outputs match (0..5); a missing output does not."""
    _, _, results = match_all(freq, outputs)
    return sum(1 for result in results.values() if result.ok)


# ============================================================================
# AP crossing
# ============================================================================


def phase_crossing(freq, phase_deg, target: float = -180.0) -> float:
    """First frequency where the phase, unwrapped from the low-frequency end,
    falls through `target` degrees, interpolated in log f.

    The phase may be wrapped: a step from -179.9 to +179.9 counts as -180.1.
    """
    f, phase = _arrays(freq, phase_deg, "phase_crossing")
    unwrapped = np.degrees(np.unwrap(np.radians(phase.astype(float))))
    above = unwrapped > target
    if not above[0]:
        raise ResponseError(
            f"the phase starts at or below {target:g} deg "
            f"({unwrapped[0]:.1f} deg at {f[0]:.6g} Hz)"
        )
    below = np.nonzero(~above)[0]
    if below.size == 0:
        raise ResponseError(
            f"no {target:g} deg phase crossing in {f[0]:.6g}..{f[-1]:.6g} Hz "
            f"(unwrapped phase ends at {unwrapped[-1]:.1f} deg)"
        )
    index = int(below[0])
    return _interp_log(f[index - 1], f[index], unwrapped[index - 1], unwrapped[index], target)


def ap_crossing(freq, h_ap) -> float:
    """Frequency where the AP phase crosses -180 degrees."""
    f, h = _arrays(freq, h_ap, "ap_crossing")
    return phase_crossing(f, np.degrees(np.angle(h)), -180.0)


# ============================================================================
# Output delay
# ============================================================================


def output_delay(kind: str, freq, h, fo: float, q: float) -> float:
    """Pure delay (s) that best explains the phase of an output against its
    ideal form, by least squares over the compared band of the match rule.

    A lag gives a positive delay. The phase difference is unwrapped from the
    low end of the band, so the lag must stay below 180 degrees there.
    """
    key, f, h = _checked("output_delay", kind, freq, h, fo, q)
    target = ideal(key, f, fo, q)
    selected = (f >= BAND_LOW * fo) & (f <= BAND_HIGH * fo)
    if key != "ap":
        selected &= _db(target) > FLOOR_DB
    if np.count_nonzero(selected) < 3:
        raise ResponseError(f"output_delay {key}: fewer than 3 samples in 0.2..2 fo")
    lag = -np.unwrap(np.angle(h[selected] / target[selected]))
    omega = 2.0 * np.pi * f[selected]
    return float(np.sum(omega * lag) / np.sum(omega * omega))


# ============================================================================
# Level at one frequency
# ============================================================================


def level_db_at(freq, h, at_hz: float, tolerance: float = 1e-6) -> float:
    """20 log10 |h| at the sweep point `at_hz`, which the sweep must hold."""
    f, h = _arrays(freq, h, "level_db_at")
    index = int(np.argmin(np.abs(f - at_hz)))
    if abs(f[index] / at_hz - 1) > tolerance:
        raise ResponseError(f"level_db_at: no point at {at_hz:.6g} Hz, nearest {f[index]:.6g} Hz")
    magnitude = abs(h[index])
    if magnitude == 0:
        raise ResponseError(f"level_db_at: the response is zero at {at_hz:.6g} Hz")
    return float(20.0 * math.log10(magnitude))
