# ============================================================================
# test_response.py    BP fo and Q, match rule, AP crossing
# ============================================================================

import csv
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from ramuf.response import (
    ResponseError,
    ap_crossing,
    bp_fo_q,
    ideal,
    level_db_at,
    match,
    match_all,
    output_delay,
    phase_crossing,
    responses_ok,
)
from ramuf.trim import fo_estimate, k_ap_from

CASES = Path(__file__).parent / "cases"


def load_biquads():
    rows = []
    with open(CASES / "biquads.csv") as fh:
        for row in csv.reader(ln for ln in fh if not ln.startswith("#")):
            rows.append((row[0].strip(), float(row[1]), float(row[2])))
    return rows


BIQUADS = load_biquads()


def sweep(fo, lo=0.1, hi=10.0, per_decade=200):
    n = int(round(np.log10(hi / lo) * per_decade)) + 1
    return np.logspace(np.log10(lo * fo), np.log10(hi * fo), n)


def biquad(kind, f, fo, q, extra_poles_hz=()):
    """The biquad from scipy.signal.freqs, independent of ramuf.ideal."""
    w0 = 2 * np.pi * fo
    num = {
        "lp": [w0 * w0],
        "hp": [1, 0, 0],
        "bp": [w0 / q, 0],
        "bs": [1, 0, w0 * w0],
        "ap": [1, -w0 / q, w0 * w0],
    }[kind]
    den = [1, w0 / q, w0 * w0]
    for p in extra_poles_hz:
        den = np.polymul(den, [1 / (2 * np.pi * p), 1])
    _, h = signal.freqs(num, den, worN=2 * np.pi * f)
    return h


def outputs(f, fo, q):
    return {k: biquad(k, f, fo, q) for k in ("lp", "hp", "bp", "bs", "ap")}


# ============================================================================
# Ideals
# ============================================================================


@pytest.mark.parametrize("kind", ["lp", "hp", "bp", "bs", "ap"])
def test_ideal_is_the_textbook_biquad(kind):
    f = sweep(80e3)
    np.testing.assert_allclose(ideal(kind, f, 80e3, 1.3), biquad(kind, f, 80e3, 1.3), rtol=1e-9, atol=1e-12)


# ============================================================================
# BP fo and Q
# ============================================================================


@pytest.mark.parametrize("name, fo, q", BIQUADS)
def test_bp_fo_q_known_answer(name, fo, q):
    f = sweep(fo, per_decade=100)
    got_fo, got_q = bp_fo_q(f, biquad("bp", f, fo, q))
    assert got_fo == pytest.approx(fo, rel=2e-4)
    assert got_q == pytest.approx(q, rel=2e-3)


def test_bp_fo_q_off_grid_coarse_sweep():
    f = np.sort(np.r_[sweep(80e3, per_decade=20)[::2], 79e3])
    got_fo, got_q = bp_fo_q(f, biquad("bp", f, 80e3, 1.0))
    assert got_fo == pytest.approx(80e3, rel=3e-3)
    assert got_q == pytest.approx(1.0, rel=2e-2)


def test_bp_without_peak_in_band_raises():
    f = np.logspace(np.log10(160e3), np.log10(1.6e6), 101)
    with pytest.raises(ResponseError, match="no BP peak inside the swept band"):
        bp_fo_q(f, biquad("bp", f, 80e3, 1.0))
    f = np.logspace(np.log10(4e3), np.log10(40e3), 101)
    with pytest.raises(ResponseError, match="no BP peak inside the swept band"):
        bp_fo_q(f, biquad("bp", f, 80e3, 1.0))


def test_bp_edge_outside_band_raises():
    f = np.logspace(np.log10(60e3), np.log10(800e3), 201)
    with pytest.raises(ResponseError, match="lower -3 dB edge below the swept band"):
        bp_fo_q(f, biquad("bp", f, 80e3, 1.0))
    f = np.logspace(np.log10(8e3), np.log10(110e3), 201)
    with pytest.raises(ResponseError, match="upper -3 dB edge above the swept band"):
        bp_fo_q(f, biquad("bp", f, 80e3, 1.0))


# ============================================================================
# Match rule
# ============================================================================


NEAR_UNITY_Q = [row for row in BIQUADS if 0.9 <= row[2] <= 1.1]


@pytest.mark.parametrize("off", [1.003, 1 / 1.003])
@pytest.mark.parametrize("name, fo, q", NEAR_UNITY_Q)
def test_perfect_biquad_with_fo_estimate_off_by_0p3pct_matches(name, fo, q, off):
    f = sweep(fo, per_decade=400)
    outs = outputs(f, fo, q)
    for kind, h in outs.items():
        m = match(kind, f, h, fo * off, q)
        assert m.ok, f"{kind}: {m.why}"


def test_fo_allowance_narrows_with_q():
    # At Q = 2.5 the BS skirt near -20 dB is steep enough that 0.3 % of fo costs 1.4 dB
    f = sweep(80e3, per_decade=400)
    result = match("bs", f, biquad("bs", f, 80e3, 2.5), 80e3 * 1.003, 2.5)
    assert not result.ok and result.depth_ok
    assert result.mag_err_db == pytest.approx(1.38, abs=0.05)


@pytest.mark.parametrize("name, fo, q", BIQUADS)
def test_perfect_biquad_responses_ok_is_5(name, fo, q):
    f = sweep(fo, per_decade=400)
    assert responses_ok(f, outputs(f, fo, q)) == 5


def _bs_with_notch(f, fo, q, depth_db):
    """BS with numerator s^2 + e (w0/Q) s + w0^2, so that |H(fo)| = e."""
    w0 = 2 * np.pi * fo
    e = 10 ** (depth_db / 20)
    _, h = signal.freqs([1, e * w0 / q, w0 * w0], [1, w0 / q, w0 * w0], worN=2 * np.pi * f)
    return h


def test_bs_notch_of_only_20db_fails():
    f = sweep(80e3, per_decade=400)
    h = _bs_with_notch(f, 80e3, 1.0, -20.0)
    m = match("bs", f, h, 80e3, 1.0)
    assert not m.ok and not m.depth_ok
    assert m.bs_depth_db == pytest.approx(-20.0, abs=0.05)
    assert "notch only -20.0 dB" in m.why
    outs = outputs(f, 80e3, 1.0)
    outs["bs"] = h
    assert responses_ok(f, outs) == 4


def test_bs_notch_of_35db_passes():
    f = sweep(80e3, per_decade=400)
    m = match("bs", f, _bs_with_notch(f, 80e3, 1.0, -35.0), 80e3, 1.0)
    assert m.ok and m.bs_depth_db == pytest.approx(-35.0, abs=0.1)


@pytest.mark.parametrize(
    "kind, change, ok",
    [
        ("lp", lambda h: h * 10 ** (0.9 / 20), True),
        ("lp", lambda h: h * 10 ** (1.1 / 20), False),
        ("hp", lambda h: h * np.exp(-1j * np.radians(14)), True),
        ("hp", lambda h: h * np.exp(-1j * np.radians(16)), False),
        ("bp", lambda h: -h, False),
        ("bp", np.conj, False),
        ("ap", np.conj, False),
        ("ap", lambda h: h * 10 ** (1.1 / 20), False),
    ],
)
def test_match_tolerances(kind, change, ok):
    f = sweep(80e3, per_decade=400)
    assert match(kind, f, change(biquad(kind, f, 80e3, 1.0)), 80e3, 1.0).ok is ok


def test_match_ignores_where_ideal_is_below_minus_20db():
    # HP is under -20 dB from 0.2 fo to about 0.31 fo: a 6 dB error confined
    # there passes HP, and the same error fails AP, which is judged throughout.
    fo = 80e3
    f = sweep(fo, per_decade=400)
    h = biquad("hp", f, fo, 1.0)
    low = 20 * np.log10(np.abs(ideal("hp", f, fo, 1.0))) < -21
    assert low[(f >= 0.2 * fo) & (f <= 2 * fo)].any()
    assert match("hp", f, np.where(low, h * 2, h), fo, 1.0).ok
    a = biquad("ap", f, fo, 1.0)
    assert not match("ap", f, np.where(low, a * 2, a), fo, 1.0).ok


@pytest.mark.parametrize("kind", ["lp", "hp", "bp", "bs", "ap"])
def test_factor_of_two_in_fo_fails(kind):
    f = sweep(80e3, per_decade=400)
    assert not match(kind, f, biquad(kind, f, 160e3, 1.0), 80e3, 1.0).ok


def test_swapped_outputs_fail():
    f = sweep(80e3, per_decade=400)
    outs = outputs(f, 80e3, 1.0)
    outs["lp"], outs["hp"] = outs["hp"], outs["lp"]
    fo, q, res = match_all(f, outs)
    assert fo == pytest.approx(80e3, rel=1e-4) and q == pytest.approx(1.0, rel=1e-3)
    assert not res["lp"].ok and not res["hp"].ok
    assert responses_ok(f, outs) == 3


def test_match_needs_the_whole_band():
    f = np.logspace(np.log10(20e3), np.log10(800e3), 300)
    with pytest.raises(ResponseError, match="does not cover"):
        match("lp", f, biquad("lp", f, 80e3, 1.0), 80e3, 1.0)


# ============================================================================
# AP crossing
# ============================================================================


@pytest.mark.parametrize("name, fo, q", BIQUADS)
def test_ap_crossing_of_ideal_is_fo(name, fo, q):
    f = sweep(fo, per_decade=50)
    assert ap_crossing(f, biquad("ap", f, fo, q)) == pytest.approx(fo, rel=2e-4)


def test_ap_crossing_phase_sign_swapped_has_no_crossing():
    f = sweep(80e3)
    with pytest.raises(ResponseError, match="no -180 deg phase crossing"):
        ap_crossing(f, np.conj(biquad("ap", f, 80e3, 1.0)))


def test_wrapped_phase_crossing_is_found():
    # One sample at -179.9 deg, the next at -180.1 deg written wrapped as +179.9
    f = np.array([10e3, 20e3, 40e3, 60e3, 61e3, 70e3, 100e3, 200e3])
    ph = np.array([-20.0, -60.0, -120.0, -170.0, -179.9, -180.1 + 360.0, -250.0, -340.0])
    assert ph[5] == pytest.approx(179.9)
    want = float(np.exp(np.log(61e3) + 0.5 * (np.log(70e3) - np.log(61e3))))
    assert phase_crossing(f, ph) == pytest.approx(want, rel=1e-12)
    assert ap_crossing(f, 0.98 * np.exp(1j * np.radians(ph))) == pytest.approx(want, rel=1e-9)


def test_wrapped_phase_from_a_real_ap_sweep():
    f = sweep(80e3, per_decade=40)
    h = biquad("ap", f, 80e3, 1.0)
    ph = np.degrees(np.angle(h))
    assert np.any(np.diff(ph) > 300)
    assert phase_crossing(f, ph) == pytest.approx(80e3, rel=5e-4)


def test_ap_with_two_poles_at_5mhz_k_ap_converts_to_bp_fo():
    poles = (5e6, 5e6)

    def die(fo):
        f = sweep(fo, per_decade=400)
        fo_bp, _ = bp_fo_q(f, biquad("bp", f, fo, 1.0))
        return fo_bp, ap_crossing(f, biquad("ap", f, fo, 1.0, poles))

    fo_bp, f_ap = die(80e3)
    assert f_ap < fo_bp * 0.995
    k_ap = k_ap_from(fo_bp, f_ap)
    assert 1.005 < k_ap < 1.012
    assert fo_estimate(f_ap, k_ap) == pytest.approx(fo_bp, rel=1e-3)
    for fo in (57.7e3, 70e3, 90e3, 103e3):
        fo_bp, f_ap = die(fo)
        assert f_ap < fo_bp
        assert fo_estimate(f_ap, k_ap) == pytest.approx(fo_bp, rel=1e-3)

    # Fixed k_ap on the slow die
    fo_bp, f_ap = die(57.7e3)
    assert abs(k_ap * f_ap / fo_bp - 1) > 1.5e-3


# ============================================================================
# Output delay
# ============================================================================


@pytest.mark.parametrize("kind", ["lp", "hp", "bp", "bs", "ap"])
@pytest.mark.parametrize("delay", [40e-9, 160e-9])
def test_output_delay_finds_a_pure_delay(kind, delay):
    f = sweep(80e3)
    h = biquad(kind, f, 80e3, 1.0) * np.exp(-2j * np.pi * f * delay)
    assert output_delay(kind, f, h, 80e3, 1.0) == pytest.approx(delay, rel=1e-6)


def test_output_delay_of_a_lead_is_negative():
    f = sweep(80e3)
    h = biquad("lp", f, 80e3, 1.0) * np.exp(2j * np.pi * f * 50e-9)
    assert output_delay("lp", f, h, 80e3, 1.0) == pytest.approx(-50e-9, rel=1e-6)


def test_output_delay_of_an_ideal_output_is_zero():
    f = sweep(80e3)
    assert abs(output_delay("hp", f, biquad("hp", f, 80e3, 1.0), 80e3, 1.0)) < 1e-15


def test_output_delay_of_a_pole_is_its_time_constant():
    # a 10 MHz pole lags by about 1/(2 pi 10 MHz) = 15.9 ns at low frequency
    f = sweep(80e3)
    h = biquad("bp", f, 80e3, 1.0, extra_poles_hz=(10e6,))
    assert output_delay("bp", f, h, 80e3, 1.0) == pytest.approx(15.9e-9, rel=0.01)


def test_output_delay_refuses_a_band_outside_the_sweep():
    f = sweep(80e3, lo=3.0, hi=10.0)
    with pytest.raises(ResponseError):
        output_delay("lp", f, biquad("lp", f, 80e3, 1.0), 80e3, 1.0)


def test_output_delay_refuses_nan():
    f = sweep(80e3)
    h = biquad("lp", f, 80e3, 1.0)
    h[10] = np.nan
    with pytest.raises(ResponseError):
        output_delay("lp", f, h, 80e3, 1.0)


# ============================================================================
# Level at one frequency
# ============================================================================


def test_level_at_a_sweep_point():
    freq = np.linspace(1e3, 80e3, 80)
    h = 0.01 / (1 + 1j * freq / 10e3)
    assert level_db_at(freq, h, 1e3) == pytest.approx(-40.0 - 10 * np.log10(1.01), abs=1e-9)
    assert level_db_at(freq, h, 80e3) == pytest.approx(-40.0 - 10 * np.log10(65.0), abs=1e-9)
    assert level_db_at(freq, 1 / h, 10e3) == pytest.approx(40.0 + 10 * np.log10(2.0), abs=1e-9)


def test_level_refuses_a_missing_point_or_a_bad_response():
    freq = np.linspace(1e3, 80e3, 80)
    h = np.full(freq.shape, 0.1 + 0j)
    with pytest.raises(ResponseError, match="no point at 80500"):
        level_db_at(freq, h, 80.5e3)
    with pytest.raises(ResponseError, match="zero"):
        level_db_at(freq, np.zeros_like(h), 1e3)
    h[3] = np.nan
    with pytest.raises(ResponseError, match="NaN"):
        level_db_at(freq, h, 1e3)
