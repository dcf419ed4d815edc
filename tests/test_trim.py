# ============================================================================
# test_trim.py    Production trim procedure
# ============================================================================

import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from ramuf.response import ap_crossing, bp_fo_q
from ramuf.trim import (
    AP_POINTS_PER_DECADE,
    F_TARGET_HZ,
    K_AP,
    RESET_CODE,
    ap_sweep,
    code_for,
    fo_estimate,
    k_ap_from,
    k_factor,
    trim,
)

CASES = Path(__file__).parent / "cases"
SLOW = tomllib.loads((CASES / "slow_die.toml").read_text())


# ============================================================================
# Dies
# ============================================================================


class FormulaDie:
    """fo(code) = fo16 * 53 / (37 + code), crossing = fo / (1 + excess * fo / 80 kHz)."""

    def __init__(self, fo16_hz, excess_at_80k):
        self.fo16_hz = fo16_hz
        self.excess = excess_at_80k
        self.code = None
        self.codes = []

    def fo(self, code):
        return self.fo16_hz * 53 / (37 + code)

    def set_code(self, code):
        assert isinstance(code, int) and 0 <= code <= 31
        self.code = code
        self.codes.append(code)

    def ap_crossing(self):
        fo = self.fo(self.code)
        return fo / (1 + self.excess * fo / F_TARGET_HZ)


class TableDie:
    """Crossings typed in by code, for paths the formula die never takes."""

    def __init__(self, crossings):
        self.crossings = crossings
        self.codes = []

    def set_code(self, code):
        self.codes.append(code)

    def ap_crossing(self):
        return self.crossings[self.codes[-1]]


class BiquadDie:
    """AP path of a biquad with two amplifier poles, swept and measured like a bench."""

    def __init__(self, fo16_hz, pole_hz=5e6, q=1.0):
        self.fo16_hz = fo16_hz
        self.pole_hz = pole_hz
        self.q = q
        self.code = None

    def fo(self, code):
        return self.fo16_hz * 53 / (37 + code)

    def set_code(self, code):
        self.code = code

    def response(self, kind):
        fo = self.fo(self.code)
        w0 = 2 * np.pi * fo
        f = np.logspace(np.log10(fo / 10), np.log10(fo * 10), 801)
        numerator = {"ap": [1, -w0 / self.q, w0 * w0], "bp": [w0 / self.q, 0]}[kind]
        denominator = [1, w0 / self.q, w0 * w0]
        if kind == "ap":
            pole = [1 / (2 * np.pi * self.pole_hz), 1]
            denominator = np.polymul(denominator, np.polymul(pole, pole))
        _, h = signal.freqs(numerator, denominator, worN=2 * np.pi * f)
        return f, h

    def ap_crossing(self):
        return ap_crossing(*self.response("ap"))

    def bp_fo(self):
        return bp_fo_q(*self.response("bp"))[0]


# ============================================================================
# Code formula
# ============================================================================


def test_k_factor_scales_with_frequency():
    assert k_factor(F_TARGET_HZ, 1.03) == pytest.approx(1.03)
    assert k_factor(40e3, 1.03) == pytest.approx(1.015)
    assert k_factor(0.0, 1.03) == 1.0
    assert fo_estimate(56.5e3, 1.03) == pytest.approx(56.5e3 * (1 + 0.03 * 56.5 / 80))


def test_code_at_target_keeps_the_code():
    assert code_for(80.0, 16) == (16, pytest.approx(16.0), False)
    assert code_for(80.0, 3).code == 3


def test_code_rounds_half_up():
    # requested = 53 fo / 80 - 37 = 12.5 exactly
    choice = code_for(80 * 49.5 / 53, 16)
    assert choice.requested == pytest.approx(12.5)
    assert choice.code == 13 and not choice.clamped


@pytest.mark.parametrize(
    "fo_mid_khz, code",
    [
        (103.0, 31),
        (55.0, 0),
    ],
)
def test_fo_mid_beyond_the_range_flags_a_clamp(fo_mid_khz, code):
    choice = code_for(fo_mid_khz, RESET_CODE)
    assert choice.code == code
    assert choice.clamped
    # 103 kHz asks for 31.24 and 55 kHz for -0.56: both round back into range
    assert choice.requested == pytest.approx((53 * fo_mid_khz / 80) - 37)


@pytest.mark.parametrize("fo_khz, code", [(101.0, 30), (102.26, 31), (56.0, 0), (57.0, 1)])
def test_inside_the_range_no_clamp(fo_khz, code):
    choice = code_for(fo_khz, RESET_CODE)
    assert choice.code == code and not choice.clamped


def test_code_for_rejects_nonsense():
    with pytest.raises(ValueError):
        code_for(0.0, 16)
    with pytest.raises(ValueError):
        code_for(80.0, 32)


# ============================================================================
# Slow die
# ============================================================================


def test_slow_die_model_matches_the_case():
    die = FormulaDie(SLOW["fo_code16_hz"], SLOW["excess_at_80k"])
    die.set_code(16)
    crossing = die.ap_crossing()
    assert crossing == pytest.approx(SLOW["crossing_code16_hz"], abs=50)
    assert die.fo(16) / crossing == pytest.approx(SLOW["ratio_code16"], abs=5e-4)
    assert SLOW["fo_code16_hz"] * (1 + SLOW["rc_high_pct"] / 100) == pytest.approx(73.9e3, rel=1e-3)


def test_slow_die_fixed_k_ap_fails_verify():
    die = FormulaDie(SLOW["fo_code16_hz"], SLOW["excess_at_80k"])
    die.set_code(16)
    choice = code_for(SLOW["k_ap"] * die.ap_crossing() / 1e3, 16)
    assert choice.code == SLOW["fixed_k"]["code"]
    die.set_code(choice.code)
    estimate = SLOW["k_ap"] * die.ap_crossing()
    error = (estimate / F_TARGET_HZ - 1) * 100
    assert estimate / 1e3 == pytest.approx(SLOW["fixed_k"]["fo_est_khz"], abs=0.1)
    assert error == pytest.approx(SLOW["fixed_k"]["error_pct"], abs=0.1)
    assert (abs(error) <= 1.5) is SLOW["fixed_k"]["verify_ok"]


def test_slow_die_scaled_k_ap_passes_verify():
    die = FormulaDie(SLOW["fo_code16_hz"], SLOW["excess_at_80k"])
    record = trim(die, k_ap=SLOW["k_ap"])
    assert record.first_code == SLOW["scaled_k"]["code"]
    assert record.final_code == SLOW["scaled_k"]["code"]
    assert record.verify_ok is SLOW["scaled_k"]["verify_ok"]
    assert not record.clamped
    assert die.codes == [16, 1]
    assert [step.code for step in record.steps] == [16, 1]
    assert record.steps[0].f_ap_hz == pytest.approx(56478, abs=1)
    assert record.steps[0].fo_est_hz == pytest.approx(57674, abs=1)
    assert record.requested[0] == pytest.approx(1.209, abs=1e-3)
    assert record.requested[1] == pytest.approx(1.193, abs=1e-3)
    # The estimate lands at +0.51 %; the die's true fo at code 1 is +0.60 %
    assert record.error_pct == pytest.approx(0.509, abs=0.005)
    assert (die.fo(1) / F_TARGET_HZ - 1) * 100 == pytest.approx(0.595, abs=0.005)
    assert record.fo_khz == pytest.approx(80.407, abs=0.005)


# ============================================================================
# Procedure paths
# ============================================================================


def test_recomputed_code_is_applied_and_measured():
    # Code 16 reads 60 kHz (code 3); code 3 reads 84 kHz, so the procedure moves to 5
    crossings = {16: 60e3, 3: 84e3, 5: 80e3}
    die = TableDie(crossings)
    record = trim(die, k_ap=1.0)
    assert die.codes == [16, 3, 5]
    assert record.first_code == 3 and record.final_code == 5
    assert [step.f_ap_hz for step in record.steps] == [60e3, 84e3, 80e3]
    assert record.fo_est_hz == 80e3 and record.error_pct == 0.0 and record.verify_ok


def test_final_estimate_outside_tolerance_fails_the_die():
    die = TableDie({16: 80e3})
    record = trim(die, k_ap=1.0)
    assert record.verify_ok and die.codes == [16, 16]

    die = TableDie({16: 60e3, 3: 84e3, 5: 81.3e3})
    record = trim(die, k_ap=1.0)
    assert record.error_pct == pytest.approx(1.625)
    assert not record.verify_ok


@pytest.mark.parametrize("fo16_hz, code", [(45e3, 0), (120e3, 31)])
def test_die_beyond_the_range_is_clamped_and_fails(fo16_hz, code):
    die = FormulaDie(fo16_hz, 0.0)
    record = trim(die, k_ap=1.0)
    assert record.clamped
    assert record.final_code == code
    assert not record.verify_ok
    assert len(record.steps) == 2


def test_record_as_dict():
    record = trim(FormulaDie(70e3, 0.03))
    data = record.as_dict()
    assert data["final_code"] == record.final_code
    assert data["fo_khz"] == pytest.approx(record.fo_est_hz / 1e3)
    assert data["steps"][0]["code"] == 16
    assert record.k_ap == K_AP


# ============================================================================
# Swept biquad dies
# ============================================================================


def test_trim_of_swept_biquad_dies():
    typical_fo16 = 80e3 * 49 / 53
    typical = BiquadDie(typical_fo16)
    typical.set_code(12)
    k_ap = k_ap_from(typical.bp_fo(), typical.ap_crossing())
    for rc_scale in (0.75, 0.90, 1.0, 1.10, 1.281):
        die = BiquadDie(typical_fo16 / rc_scale)
        record = trim(die, k_ap=k_ap)
        assert record.verify_ok, record
        assert not record.clamped
        die.set_code(record.final_code)
        true_error = (die.bp_fo() / F_TARGET_HZ - 1) * 100
        assert abs(true_error) <= 1.5
        assert record.error_pct == pytest.approx(true_error, abs=0.1)


# ============================================================================
# Tester's AC sweep
# ============================================================================


def delayed_all_pass(freq, fo, q, pole_hz=5e6):
    w0 = 2 * np.pi * fo
    pole = [1 / (2 * np.pi * pole_hz), 1]
    denominator = np.polymul([1, w0 / q, w0 * w0], np.polymul(pole, pole))
    _, h = signal.freqs([1, -w0 / q, w0 * w0], denominator, worN=2 * np.pi * np.asarray(freq))
    return h


def exact_crossing(fo, q):
    """-180 degrees, where the delayed all-pass response turns real and negative."""
    dense = np.geomspace(0.5 * fo, 2 * fo, 20001)
    phase = np.degrees(np.unwrap(np.angle(delayed_all_pass(dense, fo, q))))
    index = int(np.nonzero(phase <= -180)[0][0])
    return brentq(lambda f: delayed_all_pass([f], fo, q)[0].imag, dense[index - 1], dense[index])


def worst_crossing_error_pct(points_per_decade):
    freq = ap_sweep(points_per_decade)
    errors = [
        abs(ap_crossing(freq, delayed_all_pass(freq, fo, q)) / exact_crossing(fo, q) - 1)
        for q in (0.9, 1.0, 1.1)
        for fo in np.linspace(55e3, 105e3, 41)
    ]
    return 100 * max(errors)


def test_ap_sweep_is_ngspice_dec_grid():
    freq = ap_sweep()
    assert len(freq) == 25
    assert freq[0] == pytest.approx(20e3)
    assert freq[-1] == pytest.approx(20e3 * 10 ** (24 / 20)) and freq[-1] < 320e3
    assert np.allclose(np.diff(np.log10(freq)), 1 / 20)
    assert len(ap_sweep(200)) == 241


def test_tester_sweep_finds_the_crossing_within_0p05_pct():
    assert AP_POINTS_PER_DECADE == 20
    assert worst_crossing_error_pct(AP_POINTS_PER_DECADE) < 0.05


def test_half_the_points_miss_0p05_pct():
    assert worst_crossing_error_pct(AP_POINTS_PER_DECADE // 2) > 0.05


@pytest.mark.parametrize("points", [0, 2.5, -20])
def test_ap_sweep_refuses_nonsense(points):
    with pytest.raises(ValueError):
        ap_sweep(points)
