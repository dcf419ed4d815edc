# ============================================================================
# worst.py    Worst figure against its bounds
# ============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable, Mapping

__all__ = ["Worst", "margin", "worst", "lowest", "highest"]


@dataclass(frozen=True)
class Worst:
    name: str
    value: float
    margin: float   # to the nearer bound, in the figure's unit; negative fails
    bound: str      # "min" or "max"
    ok: bool


def margin(value: float, low: float | None = None, high: float | None = None) -> tuple[float, str]:
    """Signed distance to the nearer bound, and which bound it is."""
    if low is None and high is None:
        raise ValueError("need a min or a max bound")
    candidates = []
    if low is not None:
        candidates.append((value - low, "min"))
    if high is not None:
        candidates.append((high - value, "max"))
    return min(candidates, key=lambda candidate: candidate[0])


def worst(
    figures: Mapping[str, float] | Iterable[tuple[str, float]],
    min: float | None = None,
    max: float | None = None,
) -> Worst:
    """The figure with the least margin; the first one on a tie."""
    items = list(figures.items()) if isinstance(figures, Mapping) else list(figures)
    if not items:
        raise ValueError("no figures to pick the worst of")
    if min is None and max is None:
        raise ValueError("need a min or a max bound")
    chosen: Worst | None = None
    for name, value in items:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"figure {name!r} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name!r} is not a finite number: {value!r}")
        distance, bound = margin(number, min, max)
        if chosen is None or distance < chosen.margin:
            chosen = Worst(name=str(name), value=number, margin=distance, bound=bound, ok=distance >= 0)
    return chosen


def lowest(figures: Mapping[str, float] | Iterable[tuple[str, float]]) -> Worst:
    """The smallest figure, such as the least phase margin; the first one on a tie."""
    return worst(figures, min=0.0)


def highest(figures: Mapping[str, float] | Iterable[tuple[str, float]]) -> Worst:
    """The largest figure, such as the latest settling; the first one on a tie."""
    return worst(figures, max=0.0)
