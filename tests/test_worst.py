# ============================================================================
# test_worst.py    Worst figure against bounds
# ============================================================================

import pytest

from ramuf.worst import margin, worst


@pytest.mark.parametrize(
    "figures",
    [
        {"tt": 79.4, "ss": 77.9, "ff": 81.0},
        {"ff": 81.0, "tt": 79.4, "ss": 77.9},
        [("ss", 77.9), ("ff", 81.0), ("tt", 79.4)],
    ],
)
def test_least_margin_in_any_order(figures):
    low = worst(figures, min=77.6)
    assert (low.name, low.value, low.bound, low.ok) == ("ss", 77.9, "min", True)
    assert low.margin == pytest.approx(0.3)

    high = worst(figures, max=82.4)
    assert (high.name, high.bound) == ("ff", "max")
    assert high.margin == pytest.approx(1.4)

    both = worst(figures, min=77.6, max=82.4)
    assert (both.name, both.bound) == ("ss", "min")


@pytest.mark.parametrize("order", [1, -1])
def test_both_bounds_pick_the_nearer_edge(order):
    figures = [("cold", 0.93), ("hot", 1.08), ("room", 1.0)][::order]
    chosen = worst(figures, min=0.9, max=1.1)
    assert chosen.name == "hot" and chosen.bound == "max"
    assert chosen.margin == pytest.approx(0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_failing_figure_is_worst(order):
    figures = [("a", 0.2), ("b", 1.3), ("c", 0.9)][::order]
    chosen = worst(figures, max=1.0)
    assert chosen.name == "b" and not chosen.ok
    assert chosen.margin == pytest.approx(-0.3)


def test_errors():
    with pytest.raises(ValueError, match="need a min or a max"):
        worst({"a": 1.0})
    with pytest.raises(ValueError, match="no figures"):
        worst({}, min=0)
    with pytest.raises(ValueError, match="figure 'b' is not a finite number"):
        worst({"a": 1.0, "b": float("nan")}, min=0)
    with pytest.raises(ValueError, match="figure 'b' is not a number"):
        worst({"a": 1.0, "b": "failed"}, min=0)
    assert margin(5.0, 4.0, 5.5) == (pytest.approx(0.5), "max")
