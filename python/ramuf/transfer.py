# ============================================================================
# transfer.py    Level and linearity figures of transients
# ============================================================================

from __future__ import annotations

import math

import numpy as np

__all__ = ["TransferError", "level_error_db", "linearity_error"]

# a level of the wrong sign, or 60 dB down, reads as -60 dB
FLOOR_DB = -60.0


class TransferError(ValueError):
    pass


def level_error_db(response: float, level: float) -> float:
    """Response over the level it should reach, in dB."""
    if not (math.isfinite(response) and math.isfinite(level)):
        raise TransferError(f"response {response} and level {level} must be finite")
    if level == 0:
        raise TransferError("the level must not be zero")
    ratio = response / level
    if ratio <= 10 ** (FLOOR_DB / 20):
        return FLOOR_DB
    return 20 * math.log10(ratio)


def linearity_error(x, y, fit_span: float, judge_span: float,
                    fitted=None) -> tuple[np.ndarray, np.ndarray]:
    """Error of y from the straight line fitted within |x| <= fit_span, in % of the line's own
    swing from its intercept, at every sample within |x| <= judge_span but the fit's
    inner fifth. Only the samples that the mask `fitted` marks enter the fit, all of them
    when it is None. Returns the judged samples' x and errors."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise TransferError(f"x and y must be 1-D of one length, got {x.shape} and {y.shape}")
    fitted = np.ones(x.shape, dtype=bool) if fitted is None else np.asarray(fitted, dtype=bool)
    if fitted.shape != x.shape:
        raise TransferError(f"the fit mask must match x, got {fitted.shape} and {x.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise TransferError("x and y must be finite")
    if not 0 < fit_span <= judge_span:
        raise TransferError(f"need 0 < fit_span <= judge_span, got {fit_span} and {judge_span}")
    fit = fitted & (np.abs(x) <= fit_span)
    if np.count_nonzero(fit) < 3 or np.ptp(x[fit]) < fit_span:
        raise TransferError(f"too few samples within +-{fit_span:g} to fit a line")
    slope, intercept = np.polyfit(x[fit], y[fit], 1)
    if slope == 0:
        raise TransferError("the fitted line is flat")
    judged = (np.abs(x) <= judge_span) & (np.abs(x) >= fit_span / 5)
    if not np.any(judged):
        raise TransferError(f"no samples within +-{judge_span:g} to judge")
    line = slope * x[judged]
    errors = 100 * (y[judged] - intercept - line) / np.abs(line)
    return x[judged], errors
