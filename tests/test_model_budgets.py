# ============================================================================
# test_model_budgets.py    Model noise, distortion and trim yield
# ============================================================================

import math

import numpy as np
import pytest
from scipy.integrate import quad

from ramuf.model import (
    Filter,
    GateLeak,
    ModelError,
    NoiseSources,
    Nonlinearity,
    Spreads,
    lp_noise_density,
    lp_noise_parts_uvrms,
    lp_noise_uvrms,
    lp_thd_pct,
    rset_ohm,
    thd_sweep,
    trim_yield,
    draw,
)

CODE = 12
FREQ = np.geomspace(100.0, 1e6, 81)


def flat(e_z=0.0, e_w=0.0, i_o=0.0, freq=FREQ):
    return NoiseSources(
        freq=freq,
        e_z=np.full(len(freq), e_z),
        e_w=np.full(len(freq), e_w),
        i_o=np.full(len(freq), i_o),
    )


# ============================================================================
# Noise
# ============================================================================


def test_white_follower_noise_alone():
    total = lp_noise_uvrms(Filter.ideal(), CODE, flat(e_w=10e-9))
    assert total == pytest.approx(10e-9 * math.sqrt(99e3) * 1e6, rel=1e-9)


def test_current_into_x2_against_its_integral():
    filter = Filter.ideal(c1=50e-12, c2=30e-12)
    r = rset_ohm(filter, CODE)[0]
    i_o = 1e-12

    def z_squared(f):
        s = 2j * math.pi * f
        z = (s * 50e-12 + 1 / r) / (s * s * 50e-12 * 30e-12 + s * 30e-12 / r + 1 / r ** 2)
        return abs(z) ** 2 * i_o ** 2

    power, _ = quad(z_squared, 1e3, 100e3, points=[70e3, 80e3, 90e3], limit=200, epsabs=0)
    sources = {"bs": flat(), "hp": flat(), "bp": flat(i_o=i_o), "lp": flat()}
    assert lp_noise_uvrms(filter, CODE, sources) == pytest.approx(1e6 * math.sqrt(power), rel=1e-5)


def test_parts_add_in_power_to_the_density_total():
    sources = flat(e_z=20e-9, e_w=15e-9, i_o=0.5e-12)
    parts = lp_noise_parts_uvrms(Filter.ideal(), CODE, sources)
    assert set(parts) == {"xbs.e_z", "xhp.i_o", "xbp.i_o", "xlp.e_w"}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    assert lp_noise_uvrms(Filter.ideal(), CODE, sources) == pytest.approx(total, rel=1e-12)

    # z noise of xbs reaches LP as an input would, well below fo
    density = lp_noise_density(Filter.ideal(), CODE, flat(e_z=20e-9), [1e3])
    assert density[0] == pytest.approx(20e-9, rel=1e-3)


def test_densities_are_interpolated_in_log_frequency():
    sources = flat(freq=[1e3, 100e3])
    sources = NoiseSources(sources.freq, sources.e_z, [10e-9, 30e-9], sources.i_o)
    density = lp_noise_density(Filter.ideal(), CODE, sources, [10e3])
    assert density[0] == pytest.approx(20e-9, rel=1e-12)


@pytest.mark.parametrize(
    "freq, e_z",
    [
        (None, [1e-9, 1e-9]),
        ([], []),
        ([1e3, 1e3], [1e-9, 1e-9]),
        ([2e3, 1e3], [1e-9, 1e-9]),
        ([1e3, 2e3], [math.nan, 1e-9]),
        ([1e3, 2e3], [1e-9, -1e-9]),
        ([1e3, 2e3], [1e-9]),
    ],
)
def test_bad_noise_sources_fail(freq, e_z):
    with pytest.raises(ModelError):
        NoiseSources(freq=freq, e_z=e_z, e_w=np.zeros(2), i_o=np.zeros(2))


def test_densities_short_of_the_band_fail():
    with pytest.raises(ModelError, match="cover"):
        lp_noise_uvrms(Filter.ideal(), CODE, flat(freq=np.geomspace(2e3, 1e6, 11)))
    with pytest.raises(ModelError, match="xlp"):
        lp_noise_uvrms(Filter.ideal(), CODE, {"bs": flat(), "hp": flat(), "bp": flat()})


# ============================================================================
# Distortion
# ============================================================================

LINEAR = Nonlinearity(dda=(0.0, 1.0), vtoi=(0.0, 1.0), follower=(0.0, 1.0))


def test_linear_polynomials_give_no_distortion():
    assert lp_thd_pct(Filter.ideal(), CODE, LINEAR, 0.2, 10e3) < 1e-3


def test_follower_cubic_gives_the_textbook_hd3():
    k1, k3, amplitude = 0.98, 0.1, 0.2
    cubic = Nonlinearity(dda=(0.0, 1.0), vtoi=(0.0, 1.0), follower=(0.0, k1, 0.0, k3))
    expected = 100 * k3 * amplitude ** 2 / 4 / k1
    assert lp_thd_pct(Filter.ideal(), CODE, cubic, amplitude, 1e3) == pytest.approx(expected, rel=0.02)


def test_offsets_are_dropped():
    shifted = Nonlinearity(dda=(5e-3, 1.0), vtoi=(-2e-3, 1.0), follower=(1e-3, 1.0))
    assert lp_thd_pct(Filter.ideal(), CODE, shifted, 0.2, 10e3) < 1e-3


def test_thd_rises_with_amplitude():
    cubic = Nonlinearity(dda=(0.0, 1.0, 0.02, -0.3), vtoi=(0.0, 1.0, 0.0, -0.1), follower=(0.0, 1.0))
    sweep = thd_sweep(Filter.ideal(), CODE, cubic, [0.05, 0.1, 0.2], [10e3, 40e3])
    assert sweep.thd_pct.shape == (3, 2)
    assert np.all(np.diff(sweep.thd_pct, axis=0) > 0)


@pytest.mark.parametrize(
    "polynomials",
    [
        {"dda": ()},
        {"dda": (0.0,)},
        {"vtoi": (0.0, math.nan)},
        {"follower": (0.0, 1.0, math.inf)},
        {"follower": ("zero", 1.0)},
        {"dda": (0.0, -1.0)},
        {"vtoi": None},
    ],
)
def test_garbled_polynomials_fail(polynomials):
    with pytest.raises(ModelError):
        Nonlinearity(**{"dda": (0.0, 1.0), "vtoi": (0.0, 1.0), "follower": (0.0, 1.0), **polynomials})


def test_flat_common_mode_keeps_the_difference_transfer():
    cubic = Nonlinearity(dda=(0.0, 1.0, 0.02, -0.3), vtoi=(0.0, 1.0), follower=(0.0, 1.0))
    flat = Nonlinearity(dda=cubic.dda, vtoi=cubic.vtoi, follower=cubic.follower, dda_cm=(0.0, 0.0))
    assert lp_thd_pct(Filter.ideal(), CODE, flat, 0.2, 10e3) == pytest.approx(
        lp_thd_pct(Filter.ideal(), CODE, cubic, 0.2, 10e3), rel=1e-6)


def test_common_mode_curvature_distorts_through_xhp():
    results = []
    for curvature in (0.01, 0.04):
        shapes = Nonlinearity(dda=(0.0, 1.0, curvature), vtoi=(0.0, 1.0), follower=(0.0, 1.0),
                              dda_cm=(0.0, 0.0, curvature))
        results.append(lp_thd_pct(Filter.ideal(), CODE, shapes, 0.2, 10e3))
    difference_only = Nonlinearity(dda=(0.0, 1.0, 0.04), vtoi=(0.0, 1.0), follower=(0.0, 1.0))
    assert results[1] == pytest.approx(4 * results[0], rel=0.1)
    assert results[1] > 1.5 * lp_thd_pct(Filter.ideal(), CODE, difference_only, 0.2, 10e3)


def test_garbled_common_mode_polynomial_fails():
    with pytest.raises(ModelError):
        Nonlinearity(dda=(0.0, 1.0), vtoi=(0.0, 1.0), follower=(0.0, 1.0), dda_cm=(0.0, math.nan))


@pytest.mark.parametrize("amplitude, freq", [(0.0, 10e3), (-0.1, 10e3), (0.2, 0.0), (0.2, math.nan)])
def test_bad_drive_fails(amplitude, freq):
    with pytest.raises(ModelError):
        lp_thd_pct(Filter.ideal(), CODE, LINEAR, amplitude, freq)


# ============================================================================
# Yield
# ============================================================================

NO_SPREAD = Spreads(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
WIDE_R = Spreads(0.3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
TYPICAL = Spreads(0.08, 0.05, 0.003, 0.002, 0.003, 2e-9, 0.01)


def test_nominal_die_without_spread_always_passes():
    result = trim_yield(Filter.ideal(), NO_SPREAD)
    assert result.yield_pct == 100.0
    assert np.all(result.codes == CODE)
    assert result.clamped == result.verify_failures == result.unmeasured == 0
    np.testing.assert_allclose(result.fo_hz, 80e3, rtol=1e-9)


def test_wide_rset_spread_clamps_and_loses_dies():
    result = trim_yield(Filter.ideal(), WIDE_R)
    assert result.clamped > 0
    assert result.yield_pct < 100.0
    assert len(result.fo_hz) == len(result.codes) == 200


def test_same_seed_same_result():
    first = trim_yield(Filter.ideal(), TYPICAL, draws=50, seed=7)
    again = trim_yield(Filter.ideal(), TYPICAL, draws=50, seed=7)
    other = trim_yield(Filter.ideal(), TYPICAL, draws=50, seed=8)
    np.testing.assert_array_equal(first.fo_hz, again.fo_hz)
    np.testing.assert_array_equal(first.codes, again.codes)
    assert not np.array_equal(first.fo_hz, other.fo_hz)


@pytest.mark.parametrize("field", ["rset_process", "tau"])
def test_bad_spread_fails(field):
    values = dict(NO_SPREAD.__dict__)
    values[field] = -0.1
    with pytest.raises(ModelError, match=field):
        Spreads(**values)


def test_process_draw_moves_every_ddta_together():
    shifted = Spreads(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, process_a=-0.01, process_tau=2e-9, process_gamma=0.02)
    die = draw(Filter.ideal(), shifted, np.random.default_rng(3))
    offsets = [die.ddta[name].a1 - 1.0 for name in ("bs", "hp", "bp", "lp", "ap")]
    delays = [die.ddta[name].tau for name in ("bs", "hp", "bp", "lp", "ap")]
    assert offsets[0] != 0.0
    np.testing.assert_allclose(offsets, offsets[0], rtol=1e-12)
    np.testing.assert_allclose(delays, -offsets[0] * 2e-7, rtol=1e-12)
    assert die.ddta["hp"].gamma == pytest.approx(die.ddta["bp"].gamma, rel=1e-12)
    assert die.ddta["hp"].gamma - 1.0 == pytest.approx(-2.0 * offsets[0], rel=1e-9)


def test_process_shift_may_be_negative_but_not_nan():
    Spreads(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, process_a=-0.01)
    with pytest.raises(ModelError, match="process_tau"):
        Spreads(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, process_tau=math.nan)


# ============================================================================
# Floating gates' conduction
# ============================================================================

LEAK_VOLTS = tuple(np.linspace(-0.4, 0.4, 161))


def leak(amps, c_in=0.5e-12, c_gate=1.1e-12):
    return GateLeak(volts=LEAK_VOLTS, amps=tuple(amps), c_in=c_in, c_gate=c_gate)


def test_linear_gate_conduction_adds_no_distortion():
    ohmic = leak(np.array(LEAK_VOLTS) / 1e9)
    linear = Nonlinearity(dda=(0.0, 1.0), vtoi=(0.0, 1.0), follower=(0.0, 1.0), gates=ohmic)
    assert lp_thd_pct(Filter.ideal(), CODE, linear, 0.2, 10e3) < 1e-3


def test_diode_like_conduction_distorts_and_grows_with_current():
    volts = np.array(LEAK_VOLTS)
    results = []
    for scale in (1e-12, 4e-12):
        diode = leak(scale * np.expm1(volts / 0.033))
        shapes = Nonlinearity(dda=(0.0, 1.0), vtoi=(0.0, 1.0), follower=(0.0, 1.0), gates=diode)
        results.append(lp_thd_pct(Filter.ideal(), CODE, shapes, 0.2, 10e3))
    assert results[0] > 1e-3
    assert results[1] == pytest.approx(4 * results[0], rel=0.25)


@pytest.mark.parametrize("change", [
    {"volts": (0.1, 0.2, 0.3), "amps": (0.0, 1e-12, 2e-12)},
    {"volts": (-0.1, 0.1, 0.0), "amps": (0.0, 1e-12, 2e-12)},
    {"amps": (0.0, math.nan, 1e-12)},
    {"c_gate": 0.4e-12},
])
def test_garbled_gate_conduction_fails(change):
    values = {"volts": (-0.1, 0.0, 0.1), "amps": (-1e-12, 0.0, 1e-12), "c_in": 0.5e-12, "c_gate": 1.1e-12, **change}
    with pytest.raises(ModelError):
        GateLeak(**values)


def test_gates_left_at_their_operating_point_drift_and_read_higher():
    diode = leak(1e-12 * np.expm1(np.array(LEAK_VOLTS) / 0.033))
    shapes = Nonlinearity(dda=(0.0, 1.0), vtoi=(0.0, 1.0), follower=(0.0, 1.0), gates=diode)
    balanced = lp_thd_pct(Filter.ideal(), CODE, shapes, 0.2, 10e3)
    transient = lp_thd_pct(Filter.ideal(), CODE, shapes, 0.2, 10e3, window=(100e-6, 4))
    assert transient > 1.5 * balanced
    ohmic = Nonlinearity(dda=(0.0, 1.0), vtoi=(0.0, 1.0), follower=(0.0, 1.0),
                         gates=leak(np.array(LEAK_VOLTS) / 1e9))
    assert lp_thd_pct(Filter.ideal(), CODE, ohmic, 0.2, 10e3, window=(100e-6, 4)) < 1e-3
