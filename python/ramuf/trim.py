# ============================================================================
# trim.py    Production trim of fo at 27 C
# ============================================================================
"""The procedure reaches the die only through `set_code(code)` and
`ap_crossing()` (Hz), so one procedure drives a model or a simulator."""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from typing import NamedTuple, Protocol

import numpy as np

__all__ = [
    "F_TARGET_HZ",
    "R_OFFSET",
    "RESET_CODE",
    "CODE_MIN",
    "CODE_MAX",
    "K_AP",
    "VERIFY_TOL_PCT",
    "TRIM_TEMP_C",
    "TRIM_VDD",
    "AP_START_HZ",
    "AP_STOP_HZ",
    "AP_POINTS_PER_DECADE",
    "ap_sweep",
    "Die",
    "CodeChoice",
    "Step",
    "TrimRecord",
    "k_factor",
    "fo_estimate",
    "k_ap_from",
    "code_for",
    "trim",
]

# ============================================================================
# Constants
# ============================================================================

F_TARGET_HZ    = 80e3
R_OFFSET       = 37      # Rset = (37 + code) units
RESET_CODE     = 16
CODE_MIN       = 0
CODE_MAX       = 31
VERIFY_TOL_PCT = 1.5
TRIM_TEMP_C    = 27.0
TRIM_VDD       = 1.8

# Tester's AC sweep for the AP crossing. Linear interpolation in log f between
# 20 points a decade finds the crossing of a biquad with Q from 0.9 to 1.1 and
# two 5 MHz poles within 0.03 %, under the 0.05 % that the trim budget leaves.
AP_START_HZ          = 20e3
AP_STOP_HZ           = 320e3
AP_POINTS_PER_DECADE = 20

# BP fo over AP crossing of the filter with the extracted DDTA at 27 C, at
# each corner's trimmed code and supply (trim bench): 1.00609 at tt, 1.01109 at
# ss and 1.00274 at ff. k_ap sits in the middle of the three, because the typical
# die's own ratio would leave ss 0.50 % off; the closed trim switches' gate
# capacitance adds a lead that grows as the code falls.
K_AP           = 1.0069


class Die(Protocol):
    def set_code(self, code: int) -> None: ...

    def ap_crossing(self) -> float: ...


class CodeChoice(NamedTuple):
    code: int
    requested: float   # before rounding and clamping
    clamped: bool


@dataclass
class Step:
    code: int
    f_ap_hz: float
    fo_est_hz: float


@dataclass
class TrimRecord:
    k_ap: float
    steps: list[Step]          # every measurement, in order
    first_code: int
    final_code: int
    requested: list[float]     # unrounded codes, first then recomputed
    clamped: bool
    fo_est_hz: float
    error_pct: float
    verify_ok: bool

    @property
    def fo_khz(self) -> float:
        return self.fo_est_hz / 1e3

    def as_dict(self) -> dict:
        record = asdict(self)
        record["fo_khz"] = self.fo_khz
        return record


# ============================================================================
# Estimate and code
# ============================================================================


def ap_sweep(points_per_decade: int = AP_POINTS_PER_DECADE) -> np.ndarray:
    """Frequencies of `ac dec N 20k 320k`, as ngspice steps them."""
    if int(points_per_decade) != points_per_decade or points_per_decade < 1:
        raise ValueError(f"points a decade must be a whole number of 1 or more, got {points_per_decade}")
    steps = math.floor(points_per_decade * math.log10(AP_STOP_HZ / AP_START_HZ) + 1e-9)
    return AP_START_HZ * 10.0 ** (np.arange(steps + 1) / points_per_decade)


def k_factor(f_hz: float, k_ap: float = K_AP) -> float:
    """k(f) = 1 + (k_ap - 1) f / 80 kHz: the excess is amplifier delay, so it grows with f."""
    return 1.0 + (k_ap - 1.0) * f_hz / F_TARGET_HZ


def fo_estimate(f_ap_hz: float, k_ap: float = K_AP) -> float:
    return k_factor(f_ap_hz, k_ap) * f_ap_hz


def k_ap_from(fo_bp_hz: float, f_ap_hz: float) -> float:
    return fo_bp_hz / f_ap_hz


def code_for(fo_khz: float, code_now: int = RESET_CODE) -> CodeChoice:
    """The code that brings an fo of `fo_khz`, measured at `code_now`, to 80 kHz.

    Rounds half up; a requested value outside 0..31 is clamped and flagged
    even when it would round back into range.
    """
    if not (math.isfinite(fo_khz) and fo_khz > 0):
        raise ValueError(f"fo must be a positive number of kHz, got {fo_khz}")
    if int(code_now) != code_now or not CODE_MIN <= code_now <= CODE_MAX:
        raise ValueError(f"code_now must be a whole number in {CODE_MIN}..{CODE_MAX}, got {code_now}")
    requested = (R_OFFSET + code_now) * fo_khz / (F_TARGET_HZ / 1e3) - R_OFFSET
    clamped = requested < CODE_MIN or requested > CODE_MAX
    code = min(max(int(math.floor(requested + 0.5)), CODE_MIN), CODE_MAX)
    return CodeChoice(code=code, requested=requested, clamped=clamped)


# ============================================================================
# Procedure
# ============================================================================


def _measure(die: Die, code: int, k_ap: float, steps: list[Step]) -> Step:
    die.set_code(code)
    f_ap = float(die.ap_crossing())
    if not (math.isfinite(f_ap) and f_ap > 0):
        raise ValueError(f"AP crossing at code {code} is not a positive frequency: {f_ap}")
    step = Step(code=code, f_ap_hz=f_ap, fo_est_hz=fo_estimate(f_ap, k_ap))
    steps.append(step)
    return step


def trim(die: Die, k_ap: float = K_AP) -> TrimRecord:
    """Trim from reset, recompute once from the applied code, and verify."""
    steps: list[Step] = []

    # Reset code
    reset = _measure(die, RESET_CODE, k_ap, steps)
    first = code_for(reset.fo_est_hz / 1e3, RESET_CODE)

    # First code
    applied = _measure(die, first.code, k_ap, steps)
    second = code_for(applied.fo_est_hz / 1e3, first.code)

    # Recomputed code
    final = applied
    if second.code != first.code:
        final = _measure(die, second.code, k_ap, steps)

    # Verify
    error = (final.fo_est_hz / F_TARGET_HZ - 1.0) * 100.0
    return TrimRecord(
        k_ap=k_ap,
        steps=steps,
        first_code=first.code,
        final_code=final.code,
        requested=[first.requested, second.requested],
        clamped=first.clamped or second.clamped,
        fo_est_hz=final.fo_est_hz,
        error_pct=error,
        verify_ok=abs(error) <= VERIFY_TOL_PCT,
    )
