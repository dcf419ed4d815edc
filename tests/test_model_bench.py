# ============================================================================
# test_model_bench.py    Fits and netlist reading of the model bench
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import model as bench

OMEGA = 2 * math.pi * bench.F_FIT_HZ


@pytest.mark.parametrize("tau", [8e-9, -12e-9, 0.0])
def test_first_pole_recovers_gain_and_pole(tau):
    h = 0.997 / (1 + 1j * OMEGA * tau)
    a, fitted = bench.first_pole(h)
    assert a == pytest.approx(0.997, rel=1e-12)
    assert fitted == pytest.approx(tau, abs=1e-18)


def test_first_pole_sign_follows_the_phase():
    lag = bench.first_pole(complex(1.0, -0.01))[1]
    lead = bench.first_pole(complex(1.0, 0.01))[1]
    assert lag > 0 > lead
    assert lag == pytest.approx(-lead)


def test_cell_code_in_order_and_reversed():
    in_order = (0, 1, 2, 3, 4)
    reversed_bus = (4, 3, 2, 1, 0)
    assert [bench.cell_code(code, in_order) for code in range(32)] == list(range(32))
    assert bench.cell_code(1, reversed_bus) == 16
    assert bench.cell_code(16, reversed_bus) == 1
    assert bench.cell_code(12, reversed_bus) == 6
    assert bench.cell_code(6, reversed_bus) == 12


def test_filter_wiring_is_in_order():
    wiring = bench.trim_wiring()
    assert set(wiring) == set(bench.TOPOLOGY)
    assert all(bits == (0, 1, 2, 3, 4) for bits in wiring.values())


def test_node_capacitors_hold_four_units_and_wire():
    found = bench.node_capacitors()
    for node in ("X1", "X2"):
        units = [part for part in found[node] if isinstance(part, tuple)]
        plain = [part for part in found[node] if not isinstance(part, tuple)]
        assert len(units) == 4
        assert plain == [pytest.approx(20e-15)]


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("5p", 5e-12), ("1.5k", 1.5e3), ("3", 3.0)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "1x"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        bench.spice_number(text)
