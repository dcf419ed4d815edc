# ============================================================================
# test_model.py    Linear model, closed forms and trim of the filter
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from ramuf.model import (
    Ddta,
    Filter,
    ModelDie,
    ModelError,
    UNIT_OHM,
    bp_fo_q,
    denominator,
    natural_frequency_hz,
    quality_factor,
    responses,
    rset_ohm,
    trimmed,
)
from ramuf.response import KINDS, ideal
from ramuf.trim import F_TARGET_HZ

CODE = 12
GRID = np.geomspace(2e3, 2e6, 601)


def with_blocks(filter, **blocks):
    """The filter with some DDTAs replaced, each given as a dict of changes."""
    ddta = dict(filter.ddta)
    for name, changes in blocks.items():
        ddta[name] = replace(ddta[name], **changes)
    return replace(filter, ddta=ddta)


def fo_q(filter, code=CODE):
    return natural_frequency_hz(filter, code), quality_factor(filter, code)


# ============================================================================
# Ideal forms
# ============================================================================


def biquad(kind, w0, q):
    numerators = {
        "lp": [w0 * w0],
        "hp": [1.0, 0.0, 0.0],
        "bp": [w0 / q, 0.0],
        "bs": [1.0, 0.0, w0 * w0],
        "ap": [1.0, -w0 / q, w0 * w0],
    }
    return numerators[kind], [1.0, w0 / q, w0 * w0]


@pytest.mark.parametrize("fo, q", [(80e3, 1.0), (12e3, 3.0)])
@pytest.mark.parametrize("kind", KINDS)
def test_ideal_forms_against_scipy(kind, fo, q):
    f = np.geomspace(fo / 50, fo * 50, 401)
    _, expected = signal.freqs(*biquad(kind, 2 * np.pi * fo, q), worN=2 * np.pi * f)
    np.testing.assert_allclose(ideal(kind, f, fo, q), expected, rtol=1e-9, atol=1e-9)


# ============================================================================
# Error-free filter
# ============================================================================


def test_closed_forms_without_errors():
    filter = Filter.ideal(c1=60e-12, c2=30e-12)
    r = rset_ohm(filter, 5)[0]
    assert r == pytest.approx(42 * UNIT_OHM, rel=1e-15)
    assert natural_frequency_hz(filter, 5) == pytest.approx(1 / (2 * math.pi * r * math.sqrt(60e-12 * 30e-12)), rel=1e-12)
    assert quality_factor(filter, 5) == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("c1, c2, code", [(40e-12, 40e-12, 12), (60e-12, 30e-12, 0), (30e-12, 45e-12, 31)])
def test_responses_without_errors_are_the_ideal_forms(c1, c2, code):
    filter = Filter.ideal(c1=c1, c2=c2)
    fo, q = fo_q(filter, code)
    for kind, h in responses(filter, code, GRID).items():
        np.testing.assert_allclose(h, ideal(kind, GRID, fo, q), rtol=1e-9, atol=1e-12)


def test_nominal_filter_sits_at_80k_on_code_12():
    assert fo_q(Filter.ideal()) == (pytest.approx(F_TARGET_HZ, rel=1e-12), pytest.approx(1.0, rel=1e-12))


# ============================================================================
# Typed-in errors
# ============================================================================


def test_main_loop_tracking_lowers_fo_and_q():
    fo0, q0 = fo_q(Filter.ideal())
    fo, q = fo_q(with_blocks(Filter.ideal(), hp={"a2": 0.98}, bp={"a1": 0.98}))
    assert fo / fo0 == pytest.approx(math.sqrt(0.98 ** 2), rel=1e-12)
    assert q / q0 == pytest.approx(0.98, rel=1e-12)


def test_damping_tracking_raises_q_only():
    fo0, q0 = fo_q(Filter.ideal())
    fo, q = fo_q(with_blocks(Filter.ideal(), hp={"a1": 0.95 / 0.97}, bs={"a2": 0.97}))
    assert fo == pytest.approx(fo0, rel=1e-12)
    assert q / q0 == pytest.approx(1 / 0.95, rel=1e-12)


def test_gamma_of_xhp_moves_fo_up_and_q_down():
    fo0, q0 = fo_q(Filter.ideal())
    fo, q = fo_q(with_blocks(Filter.ideal(), hp={"gamma": 1.02}))
    assert fo / fo0 == pytest.approx(math.sqrt(1.02), rel=1e-12)
    assert q / q0 == pytest.approx(1 / math.sqrt(1.02), rel=1e-12)


def test_finite_ro_lowers_q():
    # ro of xhp = 100 Rset: w0/Q = (1/R + 1/ro)/C1 with w0 = 1/(R C), so Q = 1/1.01
    r = rset_ohm(Filter.ideal(), CODE)[0]
    fo, q = fo_q(with_blocks(Filter.ideal(), hp={"ro": 100 * r}))
    assert fo == pytest.approx(F_TARGET_HZ, rel=1e-12)
    assert q == pytest.approx(0.990099, abs=1e-6)
    assert bp_fo_q(with_blocks(Filter.ideal(), hp={"ro": 100 * r}), CODE)[1] == pytest.approx(q, rel=1e-4)


def test_o_and_input_capacitance_add_to_the_nodes():
    loaded = with_blocks(Filter.ideal(), hp={"co": 0.2e-12, "c_y2": 0.5e-12}, bs={"c_y2": 0.4e-12})
    same = Filter.ideal(c1=40.6e-12, c2=40.5e-12)
    assert fo_q(loaded) == (pytest.approx(fo_q(same)[0], rel=1e-12), pytest.approx(fo_q(same)[1], rel=1e-12))
    np.testing.assert_allclose(responses(loaded, CODE, GRID)["bp"], responses(same, CODE, GRID)["bp"], rtol=1e-12)


# ============================================================================
# Amplifier poles
# ============================================================================


def slow(tau):
    blocks = {name: {"tau": tau, "tau_w": tau, "tau_o": tau} for name in KINDS}
    return with_blocks(Filter.ideal(), **blocks)


@pytest.mark.parametrize("code", [0, 12, 31])
def test_closed_forms_agree_with_the_measured_bp(code):
    filter = slow(10e-9)
    fo, q = bp_fo_q(filter, code)
    assert natural_frequency_hz(filter, code) == pytest.approx(fo, rel=5e-4)
    assert quality_factor(filter, code) == pytest.approx(q, rel=2e-3)


def test_lag_in_the_main_loop_raises_q():
    lagging = with_blocks(Filter.ideal(), bp={"tau_o": 10e-9})
    # d1 = C2/R - tau/R^2 with R C = 1/w0, so Q = 1/(1 - w0 tau)
    assert quality_factor(lagging, CODE) == pytest.approx(1 / (1 - 2 * math.pi * F_TARGET_HZ * 10e-9), rel=1e-12)
    assert bp_fo_q(lagging, CODE)[1] > 1.004


def test_lead_lowers_q():
    leading = with_blocks(Filter.ideal(), hp={"tau": -5e-9})
    assert quality_factor(leading, CODE) < 1.0
    assert bp_fo_q(leading, CODE)[1] < 1.0


# ============================================================================
# Trim
# ============================================================================


def test_die_with_high_r_trims_inside_the_verify_window():
    record, fo, q = trimmed(Filter.ideal(r=1.1 * UNIT_OHM))
    assert not record.clamped and record.verify_ok
    assert record.final_code < CODE
    assert fo == pytest.approx(F_TARGET_HZ, rel=0.015)
    assert q == pytest.approx(1.0, rel=1e-3)


def test_die_far_out_of_range_flags_the_clamp():
    record, fo, _ = trimmed(Filter.ideal(r=1.6 * UNIT_OHM))
    assert record.clamped and record.final_code == 0
    assert fo < 0.9 * F_TARGET_HZ


def test_model_die_starts_at_reset_and_takes_codes():
    die = ModelDie(Filter.ideal())
    assert die.code == 16
    die.set_code(12)
    assert die.ap_crossing() == pytest.approx(F_TARGET_HZ, rel=1e-4)


# ============================================================================
# Bad parameters
# ============================================================================


def test_wrong_keys_fail():
    blocks = {name: Ddta() for name in KINDS}
    rset = Filter.ideal().rset_hp
    with pytest.raises(ModelError, match="missing ap"):
        Filter({k: v for k, v in blocks.items() if k != "ap"}, rset, rset, 40e-12, 40e-12)
    with pytest.raises(ModelError, match="unknown xx"):
        Filter({**blocks, "xx": Ddta()}, rset, rset, 40e-12, 40e-12)


@pytest.mark.parametrize("code", [-1, 32, 2.5, "12", None])
def test_code_outside_range_fails(code):
    with pytest.raises(ModelError, match="code"):
        responses(Filter.ideal(), code, GRID)
    with pytest.raises(ValueError):
        quality_factor(Filter.ideal(), code)


def test_rset_of_wrong_length_fails():
    with pytest.raises(ModelError, match="32 values"):
        replace(Filter.ideal(), rset_bp=Filter.ideal().rset_bp[:31])


@pytest.mark.parametrize("field, value", [("a1", math.nan), ("tau", math.inf), ("ro", math.nan), ("co", -1e-12)])
def test_bad_ddta_parameter_fails(field, value):
    with pytest.raises(ModelError, match=field):
        Ddta(**{field: value})


@pytest.mark.parametrize("field, value", [("c1", math.nan), ("c2", math.inf), ("c1", 0.0)])
def test_bad_capacitance_fails(field, value):
    with pytest.raises(ModelError, match=field):
        replace(Filter.ideal(), **{field: value})


def test_non_finite_rset_fails():
    rset = list(Filter.ideal().rset_hp)
    rset[7] = math.inf
    with pytest.raises(ModelError, match="rset_hp"):
        replace(Filter.ideal(), rset_hp=tuple(rset))


def test_unstable_filter_fails():
    with pytest.raises(ModelError, match="stable"):
        denominator(with_blocks(Filter.ideal(), bp={"tau_o": 5e-6}), CODE)
