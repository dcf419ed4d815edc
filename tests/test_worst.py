# ============================================================================
# test_worst.py    Worst figure against bounds
# ============================================================================

import pytest

from ramuf.worst import highest, lowest, margin, worst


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


# ============================================================================
# Lowest and highest
# ============================================================================


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_and_highest_in_both_orders(order):
    figures = [("xbs", 64.4), ("xhp", 61.2), ("xbp", 69.8), ("xlp", -3.0), ("xap", 70.1)][::order]
    assert (lowest(figures).name, lowest(figures).value) == ("xlp", -3.0)
    assert (highest(figures).name, highest(figures).value) == ("xap", 70.1)
    assert lowest(dict(figures)).name == "xlp"
    assert highest(dict(figures)).name == "xap"


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_and_highest_of_two(order):
    figures = [("vcm_first", 4.5), ("vcm_with", 4.6)][::order]
    assert lowest(figures).name == "vcm_first"
    assert highest(figures).name == "vcm_with"


def test_lowest_and_highest_refuse_bad_figures():
    for pick in (lowest, highest):
        with pytest.raises(ValueError, match="no figures"):
            pick({})
        with pytest.raises(ValueError, match="not a finite number"):
            pick({"a": 1.0, "b": float("inf")})
        with pytest.raises(ValueError, match="not a number"):
            pick([("a", 1.0), ("b", None)])
