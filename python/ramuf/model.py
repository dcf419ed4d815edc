# ============================================================================
# model.py    Errors, noise and distortion of the filter
# ============================================================================
"""The filter solved from its DDTAs' measured errors, voltages about VCM.

Block parameters come from the transistor-level benches; nothing here runs
a simulator or reads a file.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, fields, replace
from types import MappingProxyType, SimpleNamespace
from typing import Mapping, NamedTuple

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from . import distortion, response
from .response import KINDS, ResponseError
from .trim import CODE_MAX, CODE_MIN, F_TARGET_HZ, R_OFFSET, RESET_CODE, TrimRecord, trim

__all__ = [
    "ModelError",
    "C_NODE_F",
    "TYPICAL_CODE",
    "UNIT_OHM",
    "YIELD_SEED",
    "Ddta",
    "Filter",
    "NodeAdmittances",
    "node_admittances",
    "rset_ohm",
    "responses",
    "Denominator",
    "denominator",
    "natural_frequency_hz",
    "quality_factor",
    "bp_fo_q",
    "ap_crossing",
    "ModelDie",
    "trimmed",
    "NoiseSources",
    "lp_noise_density",
    "lp_noise_uvrms",
    "lp_noise_parts_uvrms",
    "GateLeak",
    "Nonlinearity",
    "lp_thd_pct",
    "ThdSweep",
    "thd_sweep",
    "Spreads",
    "YieldResult",
    "draw",
    "trim_yield",
]

# ============================================================================
# Constants
# ============================================================================

C_NODE_F     = 40e-12     # each cap node with its DDTA loads, typical
TYPICAL_CODE = 12
CODES        = CODE_MAX - CODE_MIN + 1

# Ru that puts an error-free filter of 40 pF nodes at 80 kHz on code 12
UNIT_OHM     = 1.0 / (2.0 * math.pi * F_TARGET_HZ * C_NODE_F * (R_OFFSET + TYPICAL_CODE))

SWEEP_LOW_HZ         = 20e3
SWEEP_HIGH_HZ        = 320e3
BP_POINTS_PER_DECADE = 1000
AP_POINTS_PER_DECADE = 200

NOISE_POINTS_PER_DECADE = 2000

THD_POINTS_PER_PERIOD   = 256
THD_HARMONICS           = 10
THD_RECORD_PERIODS      = 1
SETTLE_TIME_CONSTANTS   = 25
ODE_RTOL                = 1e-9
ODE_ATOL_V              = 1e-12

YIELD_SEED   = 80


class ModelError(ValueError):
    """A parameter, code or input that the model cannot use."""


def _number(owner: str, name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{owner}.{name} must be a number, got {value!r}") from None
    if math.isnan(number):
        raise ModelError(f"{owner}.{name} is NaN")
    return number


def _code(code) -> int:
    try:
        whole = int(code)
    except (TypeError, ValueError):
        raise ModelError(f"code must be a whole number in {CODE_MIN}..{CODE_MAX}, got {code!r}") from None
    if whole != code or not CODE_MIN <= whole <= CODE_MAX:
        raise ModelError(f"code must be a whole number in {CODE_MIN}..{CODE_MAX}, got {code!r}")
    return whole


def _log_grid(low_hz: float, high_hz: float, per_decade: int) -> np.ndarray:
    count = int(round(math.log10(high_hz / low_hz) * per_decade)) + 1
    return np.geomspace(low_hz, high_hz, count)


BP_GRID_HZ = _log_grid(SWEEP_LOW_HZ, SWEEP_HIGH_HZ, BP_POINTS_PER_DECADE)
AP_GRID_HZ = _log_grid(SWEEP_LOW_HZ, SWEEP_HIGH_HZ, AP_POINTS_PER_DECADE)

# ============================================================================
# Parameters
# ============================================================================

# Input conductances may read slightly negative at 80 kHz, where the gate
# follows its input with a lag, so only capacitances are held non-negative.
NONNEGATIVE = ("co", "c_y1", "c_y2")


@dataclass(frozen=True)
class Ddta:
    """One DDTA as its block benches measure it."""

    a1: float = 1.0              # z over y1 at low frequency
    a2: float = 1.0              # z over -y2
    a3: float = 1.0              # z over y3
    tau: float = 0.0             # DDA first pole, s (z/y = a/(1 + s tau))
    b: float = 1.0               # w over z
    tau_w: float = 0.0           # follower first pole, s
    gamma: float = 1.0           # o current over (z - VCM)/Rset at low frequency
    tau_o: float = 0.0           # V-to-I first pole, s
    ro: float = math.inf         # o terminal, ohm
    co: float = 0.0              # o terminal, F
    c_y1: float = 0.0            # input admittance of y1 (capacitance F, conductance S)
    g_y1: float = 0.0
    c_y2: float = 0.0            # input admittance of y2
    g_y2: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = _number("Ddta", field.name, getattr(self, field.name))
            if field.name == "ro":
                if not value > 0:
                    raise ModelError(f"Ddta.ro must be positive (inf for none), got {value}")
            elif not math.isfinite(value):
                raise ModelError(f"Ddta.{field.name} must be finite, got {value}")
            elif field.name in NONNEGATIVE and value < 0:
                raise ModelError(f"Ddta.{field.name} must not be negative, got {value}")


@dataclass(frozen=True)
class Filter:
    """Five DDTAs keyed by output, Rset of xhp and xbp at every code, C1 and C2."""

    ddta: Mapping[str, Ddta]     # keys "bs", "hp", "bp", "lp", "ap"
    rset_hp: tuple[float, ...]   # ohm, codes 0..31
    rset_bp: tuple[float, ...]
    c1: float                    # F on x1 besides the DDTAs
    c2: float

    def __post_init__(self):
        if not isinstance(self.ddta, Mapping):
            raise ModelError(f"Filter.ddta must map instance names to Ddta, got {type(self.ddta).__name__}")
        names = set(self.ddta)
        if names != set(KINDS):
            missing = ", ".join(sorted(set(KINDS) - names)) or "none"
            unknown = ", ".join(sorted(map(str, names - set(KINDS)))) or "none"
            raise ModelError(f"Filter.ddta needs exactly {', '.join(KINDS)}; missing {missing}, unknown {unknown}")
        for name, block in self.ddta.items():
            if not isinstance(block, Ddta):
                raise ModelError(f"Filter.ddta[{name!r}] is a {type(block).__name__}, not a Ddta")
        object.__setattr__(self, "ddta", MappingProxyType(dict(self.ddta)))

        for name in ("rset_hp", "rset_bp"):
            values = tuple(getattr(self, name))
            if len(values) != CODES:
                raise ModelError(f"Filter.{name} needs {CODES} values (codes {CODE_MIN}..{CODE_MAX}), got {len(values)}")
            checked = tuple(_number("Filter", name, value) for value in values)
            if not all(math.isfinite(value) and value > 0 for value in checked):
                raise ModelError(f"Filter.{name} must hold positive finite resistances")
            object.__setattr__(self, name, checked)

        for name in ("c1", "c2"):
            value = _number("Filter", name, getattr(self, name))
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"Filter.{name} must be a positive finite capacitance, got {value}")
            object.__setattr__(self, name, value)

    @classmethod
    def ideal(cls, r: float = UNIT_OHM, c1: float = C_NODE_F, c2: float = C_NODE_F) -> "Filter":
        """Error-free DDTAs with Rset = (37 + code) r for both xhp and xbp."""
        rset = tuple((R_OFFSET + code) * r for code in range(CODE_MIN, CODE_MAX + 1))
        return cls(ddta={name: Ddta() for name in KINDS}, rset_hp=rset, rset_bp=rset, c1=c1, c2=c2)


class NodeAdmittances(NamedTuple):
    cx1: float
    gx1: float
    cx2: float
    gx2: float


def node_admittances(filter: Filter) -> NodeAdmittances:
    """Y1 = s Cx1 + Gx1 on x1 and Y2 = s Cx2 + Gx2 on x2."""
    bs, hp, bp, lp = (filter.ddta[name] for name in ("bs", "hp", "bp", "lp"))
    cx1 = filter.c1 + hp.co + bs.c_y2 + bp.c_y1
    gx1 = 1.0 / hp.ro + bs.g_y2 + bp.g_y1
    cx2 = filter.c2 + bp.co + hp.c_y2 + lp.c_y1
    gx2 = 1.0 / bp.ro + hp.g_y2 + lp.g_y1
    return NodeAdmittances(cx1, gx1, cx2, gx2)


def rset_ohm(filter: Filter, code: int) -> tuple[float, float]:
    """Rset of xhp and of xbp at a filter code."""
    index = _code(code) - CODE_MIN
    return filter.rset_hp[index], filter.rset_bp[index]


# ============================================================================
# Linear model
# ============================================================================


def _paths(filter: Filter, code: int, s) -> SimpleNamespace:
    """A_kj, B_k, G_hp, G_bp, Y1 and Y2 at the Laplace values s."""
    rset_hp, rset_bp = rset_ohm(filter, code)
    cx1, gx1, cx2, gx2 = node_admittances(filter)
    hp, bp = filter.ddta["hp"], filter.ddta["bp"]

    paths = {}
    for name, block in filter.ddta.items():
        paths[f"a_{name}1"] = block.a1 / (1.0 + s * block.tau)
        paths[f"a_{name}2"] = block.a2 / (1.0 + s * block.tau)
        paths[f"b_{name}"] = block.b / (1.0 + s * block.tau_w)
    paths["g_hp"] = hp.gamma / (rset_hp * (1.0 + s * hp.tau_o))
    paths["g_bp"] = bp.gamma / (rset_bp * (1.0 + s * bp.tau_o))
    paths["y1"] = s * cx1 + gx1
    paths["y2"] = s * cx2 + gx2
    return SimpleNamespace(**paths)


def _nodes(p: SimpleNamespace, source_bs, i1, i2):
    """x1 and x2 from a source at z_bs (A_bs1 vin, or noise there) and the currents i1, i2.

    Y1 x1 = G_hp (A_hp1 (source_bs - A_bs2 x1) - A_hp2 x2) + i1 and
    Y2 x2 = G_bp A_bp1 x1 + i2, solved with
    D = Y1 Y2 + G_hp A_hp1 A_bs2 Y2 + G_hp G_bp A_hp2 A_bp1.
    """
    d = p.y1 * p.y2 + p.g_hp * p.a_hp1 * p.a_bs2 * p.y2 + p.g_hp * p.g_bp * p.a_hp2 * p.a_bp1
    into_x1 = p.g_hp * p.a_hp1 * source_bs + i1
    x1 = (p.y2 * into_x1 - p.g_hp * p.a_hp2 * i2) / d
    x2 = (p.g_bp * p.a_bp1 * into_x1 + (p.y1 + p.g_hp * p.a_hp1 * p.a_bs2) * i2) / d
    return x1, x2


def _frequencies(freq, what: str) -> np.ndarray:
    f = np.asarray(freq, dtype=float).ravel()
    if f.size == 0:
        raise ModelError(f"{what}: no frequencies given")
    if not (np.all(np.isfinite(f)) and np.all(f > 0)):
        raise ModelError(f"{what}: frequencies must be positive and finite")
    return f


def responses(filter: Filter, code: int, freq) -> dict[str, np.ndarray]:
    """LP, HP, BP, BS and AP pins over VIN at `freq` (Hz), complex."""
    s = 2j * np.pi * _frequencies(freq, "responses")
    p = _paths(filter, code, s)
    vin = 1.0

    x1, x2 = _nodes(p, p.a_bs1 * vin, 0.0, 0.0)
    z_bs = p.a_bs1 * vin - p.a_bs2 * x1
    z_hp = p.a_hp1 * z_bs - p.a_hp2 * x2
    z_bp = p.a_bp1 * x1
    z_lp = p.a_lp1 * x2
    z_ap = p.a_ap1 * z_bs - p.a_ap2 * z_bp

    return {
        "lp": p.b_lp * z_lp,
        "hp": p.b_hp * z_hp,
        "bp": p.b_bp * z_bp,
        "bs": p.b_bs * z_bs,
        "ap": p.b_ap * z_ap,
    }


class Denominator(NamedTuple):
    d0: float    # s^0
    d1: float    # s^1
    d2: float    # s^2


def denominator(filter: Filter, code: int) -> Denominator:
    """D(s) ~ d2 s^2 + d1 s + d0, to second order in s and first order in the taus.

    The approach follows "Mixed-Mode Universal Filter Using Differential
    Difference Transconductance Amplifiers" (M. Kumngern et al.), section 2.2,
    Non-Ideality Analysis: the voltage tracking errors of each DDTA, the
    first-order pole of its transconductance and the Ro//Co of its o terminal.
    The expressions are this filter's. With g = gamma/Rset,

        D = Y1 Y2 + G_hp A_hp1 A_bs2 Y2 + G_hp G_bp A_hp2 A_bp1
        k_damp = g_hp a_hp1 a_bs2          t_damp = tau_o,hp + tau_hp + tau_bs
        k_loop = g_hp g_bp a_hp2 a_bp1     t_loop = tau_o,hp + tau_o,bp + tau_hp + tau_bp

    and each product of lags 1/((1 + s t_a)(1 + s t_b)...) taken as
    1 - s (t_a + t_b + ...):

        d2 = Cx1 Cx2 - k_damp t_damp Cx2
        d1 = Cx1 Gx2 + Cx2 Gx1 + k_damp Cx2 - k_damp t_damp Gx2 - k_loop t_loop
        d0 = Gx1 Gx2 + k_damp Gx2 + k_loop
    """
    rset_hp, rset_bp = rset_ohm(filter, code)
    cx1, gx1, cx2, gx2 = node_admittances(filter)
    bs, hp, bp = filter.ddta["bs"], filter.ddta["hp"], filter.ddta["bp"]
    g_hp = hp.gamma / rset_hp
    g_bp = bp.gamma / rset_bp

    k_damp = g_hp * hp.a1 * bs.a2
    k_loop = g_hp * g_bp * hp.a2 * bp.a1
    t_damp = hp.tau_o + hp.tau + bs.tau
    t_loop = hp.tau_o + bp.tau_o + hp.tau + bp.tau

    d2 = cx1 * cx2 - k_damp * t_damp * cx2
    d1 = cx1 * gx2 + cx2 * gx1 + k_damp * cx2 - k_damp * t_damp * gx2 - k_loop * t_loop
    d0 = gx1 * gx2 + k_damp * gx2 + k_loop
    if not (d0 > 0 and d1 > 0 and d2 > 0):
        raise ModelError(f"no stable resonance at code {code}: d0={d0:.4g}, d1={d1:.4g}, d2={d2:.4g}")
    return Denominator(d0, d1, d2)


def natural_frequency_hz(filter: Filter, code: int) -> float:
    """fo = w0/2pi with w0^2 = d0/d2."""
    d0, _, d2 = denominator(filter, code)
    return math.sqrt(d0 / d2) / (2.0 * math.pi)


def quality_factor(filter: Filter, code: int) -> float:
    """Q = w0 / (d1/d2) = sqrt(d0 d2) / d1."""
    d0, d1, d2 = denominator(filter, code)
    return math.sqrt(d0 * d2) / d1


def bp_fo_q(filter: Filter, code: int) -> tuple[float, float]:
    """BP fo (Hz) and Q, measured on the model's BP response as the benches do."""
    return response.bp_fo_q(BP_GRID_HZ, responses(filter, code, BP_GRID_HZ)["bp"])


def ap_crossing(filter: Filter, code: int) -> float:
    """AP -180 degree crossing (Hz) on the trim bench's sweep."""
    return response.ap_crossing(AP_GRID_HZ, responses(filter, code, AP_GRID_HZ)["ap"])


class ModelDie:
    """A modelled filter that the trim procedure drives like a die."""

    def __init__(self, filter: Filter):
        self.filter = filter
        self.code = RESET_CODE

    def set_code(self, code: int) -> None:
        self.code = _code(code)

    def ap_crossing(self) -> float:
        return ap_crossing(self.filter, self.code)


def trimmed(filter: Filter) -> tuple[TrimRecord, float, float]:
    """Production trim of the model, then BP fo (Hz) and Q at the final code."""
    record = trim(ModelDie(filter))
    fo_hz, q = bp_fo_q(filter, record.final_code)
    return record, fo_hz, q


# ============================================================================
# Noise
# ============================================================================

LP_SOURCES = ("xbs.e_z", "xhp.i_o", "xbp.i_o", "xlp.e_w")


def _density(name: str, values, shape) -> np.ndarray:
    array = np.array(values, dtype=float)
    if array.shape != shape:
        raise ModelError(f"NoiseSources.{name} has shape {array.shape}, the grid {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"NoiseSources.{name} holds NaN or infinite values")
    if np.any(array < 0):
        raise ModelError(f"NoiseSources.{name} holds a negative density")
    array.setflags(write=False)
    return array


@dataclass(frozen=True)
class NoiseSources:
    """One-sided densities of one DDTA, y inputs at AC ground."""

    freq: np.ndarray              # Hz, increasing
    e_z: np.ndarray               # V/rtHz at z
    e_w: np.ndarray               # V/rtHz at w, z noise through the follower included
    i_o: np.ndarray               # A/rtHz out of o at the bench's code

    def __post_init__(self):
        if self.freq is None:
            raise ModelError("NoiseSources.freq is missing")
        freq = np.array(self.freq, dtype=float)
        if freq.ndim != 1 or freq.size < 2:
            raise ModelError(f"NoiseSources.freq needs at least 2 points in one row, got shape {freq.shape}")
        if not (np.all(np.isfinite(freq)) and np.all(freq > 0)):
            raise ModelError("NoiseSources.freq must be positive and finite")
        if np.any(np.diff(freq) <= 0):
            raise ModelError("NoiseSources.freq must be strictly increasing")
        freq.setflags(write=False)
        object.__setattr__(self, "freq", freq)
        for name in ("e_z", "e_w", "i_o"):
            object.__setattr__(self, name, _density(name, getattr(self, name), freq.shape))

    def at(self, name: str, freq: np.ndarray) -> np.ndarray:
        """Density `name` at `freq`, linear in log f; no extrapolation."""
        slack = 1e-9
        if freq[0] < self.freq[0] * (1 - slack) or freq[-1] > self.freq[-1] * (1 + slack):
            raise ModelError(
                f"noise densities cover {self.freq[0]:.6g}..{self.freq[-1]:.6g} Hz, "
                f"not {freq[0]:.6g}..{freq[-1]:.6g} Hz"
            )
        return np.interp(np.log(freq), np.log(self.freq), getattr(self, name))


def _source(sources, name: str) -> NoiseSources:
    if isinstance(sources, NoiseSources):
        return sources
    if isinstance(sources, Mapping) and isinstance(sources.get(name), NoiseSources):
        return sources[name]
    raise ModelError(f"no NoiseSources for x{name}: give one for every DDTA or a map by instance")


def _lp_noise_powers(filter: Filter, code: int, sources, freq) -> dict[str, np.ndarray]:
    """V^2/Hz at LP from each source."""
    f = _frequencies(freq, "lp noise")
    if np.any(np.diff(f) <= 0):
        raise ModelError("lp noise: frequencies must be strictly increasing")
    s = 2j * np.pi * f
    p = _paths(filter, code, s)
    zero, one = np.zeros_like(s), np.ones_like(s)

    def to_lp(source_bs, i1, i2):
        _, x2 = _nodes(p, source_bs, i1, i2)
        return p.b_lp * p.a_lp1 * x2

    # Transfers to LP
    gains = {
        "xbs.e_z": to_lp(one, zero, zero),
        "xhp.i_o": to_lp(zero, one, zero),
        "xbp.i_o": to_lp(zero, zero, one),
        "xlp.e_w": one,
    }

    # Densities
    densities = {
        "xbs.e_z": _source(sources, "bs").at("e_z", f),
        "xhp.i_o": _source(sources, "hp").at("i_o", f),
        "xbp.i_o": _source(sources, "bp").at("i_o", f),
        "xlp.e_w": _source(sources, "lp").at("e_w", f),
    }
    return {name: np.abs(gains[name]) ** 2 * densities[name] ** 2 for name in LP_SOURCES}


def lp_noise_density(filter: Filter, code: int, sources, freq) -> np.ndarray:
    """V/rtHz at the LP pin at `freq`.

    `sources` is one NoiseSources for every DDTA, or a map from instance
    name ("bs", "hp", "bp", "lp") to its own.
    """
    powers = _lp_noise_powers(filter, code, sources, freq)
    return np.sqrt(sum(powers.values()))


def lp_noise_parts_uvrms(
    filter: Filter, code: int, sources, f_low: float = 1e3, f_high: float = 100e3
) -> dict[str, float]:
    """uVrms at LP over f_low..f_high from each source, keyed as LP_SOURCES."""
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise ModelError(f"noise band must satisfy 0 < f_low < f_high, got {f_low}..{f_high}")
    f = _log_grid(f_low, f_high, NOISE_POINTS_PER_DECADE)
    powers = _lp_noise_powers(filter, code, sources, f)
    return {name: 1e6 * math.sqrt(float(np.trapezoid(power, f))) for name, power in powers.items()}


def lp_noise_uvrms(filter: Filter, code: int, sources, f_low: float = 1e3, f_high: float = 100e3) -> float:
    """uVrms at LP over f_low..f_high, every source added in power."""
    parts = lp_noise_parts_uvrms(filter, code, sources, f_low, f_high)
    return math.sqrt(sum(value * value for value in parts.values()))


# ============================================================================
# Distortion
# ============================================================================


def _coefficients(name: str, values, gain: bool = True) -> tuple[float, ...]:
    try:
        checked = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise ModelError(f"Nonlinearity.{name} must be a sequence of numbers, got {values!r}") from None
    if len(checked) < 2:
        raise ModelError(f"Nonlinearity.{name} needs at least the k = 0 and k = 1 terms, got {len(checked)}")
    if not all(math.isfinite(value) for value in checked):
        raise ModelError(f"Nonlinearity.{name} holds NaN or infinite coefficients")
    if gain and not checked[1] > 0:
        raise ModelError(f"Nonlinearity.{name}[1] must be a positive gain, got {checked[1]}")
    return checked


@dataclass(frozen=True)
class GateLeak:
    """Conduction of one MI-MOST input (pseudo-resistor and reset switch) and the gate's capacitances.

    `amps` is the current out of the floating gate through one input's
    element at v = gate - input, tabulated on rising `volts`.
    """

    volts: tuple[float, ...]
    amps: tuple[float, ...]
    c_in: float                   # one input capacitor, F
    c_gate: float                 # whole floating gate, F

    def __post_init__(self):
        volts = np.asarray(self.volts, dtype=float)
        amps = np.asarray(self.amps, dtype=float)
        if volts.ndim != 1 or volts.size < 3 or volts.shape != amps.shape:
            raise ModelError("GateLeak needs one row of at least 3 voltages and as many currents")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
            raise ModelError("GateLeak holds NaN or infinite points")
        if np.any(np.diff(volts) <= 0):
            raise ModelError("GateLeak voltages must rise")
        if not volts[0] < 0 < volts[-1]:
            raise ModelError("GateLeak voltages must span 0 V")
        for name in ("c_in", "c_gate"):
            value = _number("GateLeak", name, getattr(self, name))
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"GateLeak.{name} must be a positive capacitance, got {value}")
        if not self.c_gate > self.c_in:
            raise ModelError("GateLeak.c_gate must exceed one input's capacitance")
        object.__setattr__(self, "volts", tuple(volts))
        object.__setattr__(self, "amps", tuple(amps))

    def current(self, v):
        """Current out of the gate at v = gate - input; outside the table it holds the end values."""
        return np.interp(v, self.volts, self.amps)


@dataclass(frozen=True)
class Nonlinearity:
    """Static transfer of one DDTA about VCM, and its floating gates' conduction when given."""

    dda: tuple[float, ...]        # z = sum dda[k] v^k, v = y1 - y2 + y3
    vtoi: tuple[float, ...]       # Rset x o current = sum vtoi[k] z^k
    follower: tuple[float, ...]   # w = sum follower[k] z^k
    gates: GateLeak | None = None
    dda_cm: tuple[float, ...] | None = None   # z against y1 = y2 on a common ramp

    def __post_init__(self):
        for name in ("dda", "vtoi", "follower"):
            object.__setattr__(self, name, _coefficients(name, getattr(self, name)))
        if self.dda_cm is not None:
            object.__setattr__(self, "dda_cm", _coefficients("dda_cm", self.dda_cm, gain=False))
        if self.gates is not None and not isinstance(self.gates, GateLeak):
            raise ModelError(f"Nonlinearity.gates must be a GateLeak, got {type(self.gates).__name__}")


def _without_offset(coefficients: tuple[float, ...], x):
    """sum_{k>=1} c[k] x^k by Horner."""
    total = 0.0
    for coefficient in reversed(coefficients[1:]):
        total = total * x + coefficient
    return total * x


def _dda(nonlinearity: Nonlinearity, y1, v):
    """z of one DDTA, less its offset, from its y1 and its input difference v.

    Gate 2 is held on gate 1, so the pair's common mode follows y1 + y3 and
    not v. A ramp of y1 reads the difference and the common mode together as
    P(y1), and a common ramp of y1 and y2 the common mode alone as B(y1), so
    z = P(v) - B(v) + B(y1).
    """
    if nonlinearity.dda_cm is None:
        return _without_offset(nonlinearity.dda, v)
    common = nonlinearity.dda_cm
    return (_without_offset(nonlinearity.dda, v) - _without_offset(common, v)
            + _without_offset(common, y1))


# DDTAs on the LP path and their (y1, y2) as functions of vin, x1, x2 and z_bs
LP_PATH = ("bs", "hp", "bp", "lp")
LEAK_HARMONICS = 12


def _check_drive(nonlinearity, amplitude_v, freq_hz) -> tuple[float, float]:
    if not isinstance(nonlinearity, Nonlinearity):
        raise ModelError(f"need a Nonlinearity, got {type(nonlinearity).__name__}")
    amplitude = _number("lp_thd", "amplitude_v", amplitude_v)
    freq = _number("lp_thd", "freq_hz", freq_hz)
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"amplitude must be positive and finite, got {amplitude}")
    if not (math.isfinite(freq) and freq > 0):
        raise ModelError(f"frequency must be positive and finite, got {freq}")
    return amplitude, freq


class _Periodic:
    """A periodic waveform from its Fourier coefficients, cheap to evaluate inside the ODE."""

    def __init__(self, samples: np.ndarray, freq: float, harmonics: int = LEAK_HARMONICS):
        spectrum = np.fft.rfft(samples) / samples.size
        self.mean = spectrum[0].real
        self.coefficients = 2.0 * spectrum[1:harmonics + 1]
        self.omegas = 2.0 * math.pi * freq * np.arange(1, harmonics + 1)

    def __call__(self, t: float) -> float:
        phase = np.exp(1j * self.omegas * t)
        return self.mean + float(np.dot(self.coefficients, phase).real)


def _solve(filter: Filter, code: int, nonlinearity: Nonlinearity, amplitude: float, freq: float,
           shifts: Mapping[str, _Periodic] | None = None, window: tuple[float, int] | None = None):
    """(t, vin, x1, x2, z) with z keyed by DDTA, on the recorded periods' uniform grid.

    The record starts once the filter has settled, or at window = (start s, periods).

    `shifts` adds a periodic term to a DDTA's input difference, the floating
    gates' charge over an input capacitor.
    """
    rset_hp, rset_bp = rset_ohm(filter, code)
    cx1, gx1, cx2, gx2 = node_admittances(filter)
    dda, vtoi = nonlinearity.dda, nonlinearity.vtoi
    omega = 2.0 * math.pi * freq
    shifts = shifts or {}
    zero = lambda t: 0.0
    shift = {name: shifts.get(name, zero) for name in LP_PATH}

    def outputs(t, x1, x2):
        vin = amplitude * np.sin(omega * t)
        z_bs = _dda(nonlinearity, vin, vin - x1 + shift["bs"](t))
        z_hp = _dda(nonlinearity, z_bs, z_bs - x2 + shift["hp"](t))
        z_bp = _dda(nonlinearity, x1, x1 + shift["bp"](t))
        z_lp = _dda(nonlinearity, x2, x2 + shift["lp"](t))
        return vin, {"bs": z_bs, "hp": z_hp, "bp": z_bp, "lp": z_lp}

    def slope(t, x):
        x1, x2 = x
        _, z = outputs(t, x1, x2)
        return [
            (_without_offset(vtoi, z["hp"]) / rset_hp - gx1 * x1) / cx1,
            (_without_offset(vtoi, z["bp"]) / rset_bp - gx2 * x2) / cx2,
        ]

    # Small-signal system
    d1, v1 = dda[1], vtoi[1]
    jacobian = np.array([
        [-(v1 * d1 * d1 / rset_hp + gx1) / cx1, -v1 * d1 / (rset_hp * cx1)],
        [v1 * d1 / (rset_bp * cx2), -gx2 / cx2],
    ])
    drive = np.array([v1 * d1 * d1 / (rset_hp * cx1), 0.0])
    decay = float(np.min(-np.linalg.eigvals(jacobian).real))
    if not decay > 0:
        raise ModelError("the small-signal filter is not stable")

    # Start on the linear steady state so that only the distortion has to settle.
    phasor = np.linalg.solve(1j * omega * np.eye(2) - jacobian, drive * amplitude)
    start = phasor.imag

    # Time grid
    period = 1.0 / freq
    step = period / THD_POINTS_PER_PERIOD
    if window is None:
        settle_periods = max(1, math.ceil(SETTLE_TIME_CONSTANTS / decay / period))
        t = (settle_periods * THD_POINTS_PER_PERIOD + np.arange(THD_RECORD_PERIODS * THD_POINTS_PER_PERIOD + 1)) * step
    else:
        t = window[0] + np.arange(window[1] * THD_POINTS_PER_PERIOD + 1) * step

    solution = solve_ivp(
        slope, (0.0, t[-1]), start, method="DOP853", t_eval=t, rtol=ODE_RTOL, atol=ODE_ATOL_V
    )
    if not solution.success or not np.all(np.isfinite(solution.y)):
        raise ModelError(f"the transient did not finish: {solution.message}")
    x1, x2 = solution.y
    vin = amplitude * np.sin(omega * t)
    z = {}
    for index in range(t.size):
        _, values = outputs(t[index], x1[index], x2[index])
        for name, value in values.items():
            z.setdefault(name, np.empty(t.size))[index] = value
    return t, vin, x1, x2, z


def _balance(mean_current) -> float:
    """The DC shift, within 0.3 V, at which a rising mean current passes zero."""
    low, high = -0.3, 0.3
    if mean_current(low) > 0 or mean_current(high) < 0:
        raise ModelError("a floating gate's conduction has no DC balance within 0.3 V")
    return brentq(mean_current, low, high, xtol=1e-9)


def _gate_shifts(gates: GateLeak, freq: float, t: np.ndarray, vin, x1, x2, z) -> dict[str, _Periodic]:
    """Each DDTA's input shift (q1 - q2)/C_in in the steady state, from one period of the
    waveforms without it.

    Gate 1 sits at C_in (y1 + y3)/C_gate and finds its DC where its two
    elements pass no mean current, and the DDA holds gate 2 on gate 1, so z's
    DC moves until gate 2 balances. This is the state some tens of
    milliseconds after reset when hot.
    """
    record = slice(0, THD_POINTS_PER_PERIOD)
    step = t[1] - t[0]
    current = gates.current
    shifts = {}
    for name in LP_PATH:
        y1, y2 = (np.asarray(part)[record] for part in _gate_inputs(name, vin, x1, x2, z))
        y3 = 0.0 * y1
        output = z[name][record]

        # Gate 1 and its charge
        gate = gates.c_in / gates.c_gate * (y1 + y3)
        gate = gate + _balance(lambda shift: np.mean(current(gate + shift - y1) + current(gate + shift - y3)))
        charge_1 = np.cumsum(-(current(gate - y1) + current(gate - y3))) * step
        charge_1 -= charge_1.mean()
        gate = gate + charge_1 / gates.c_gate

        # Gate 2 held on gate 1
        output = output + _balance(lambda shift: -np.mean(current(gate - y2) + current(gate - output - shift)))
        charge_2 = np.cumsum(-(current(gate - y2) + current(gate - output))) * step
        charge_2 -= charge_2.mean()

        shifts[name] = _Periodic((charge_1 - charge_2) / gates.c_in, freq)
    return shifts


def _gate_inputs(name: str, vin, x1, x2, z) -> tuple:
    """y1 and y2 of a DDTA on the LP path; every y3 is on VCM."""
    return {"bs": (vin, x1), "hp": (z["bs"], x2), "bp": (x1, 0.0 * x1), "lp": (x2, 0.0 * x2)}[name]


def _solve_from_rest(filter: Filter, code: int, nonlinearity: Nonlinearity, amplitude: float, freq: float,
                     window: tuple[float, int]):
    """(t, z_lp) from the operating point at t = 0, with each gate's charge as a state.

    As in a transient bench, the filter starts at rest with vin = 0 and the
    gates at the charge of the operating point.
    """
    rset_hp, rset_bp = rset_ohm(filter, code)
    cx1, gx1, cx2, gx2 = node_admittances(filter)
    vtoi, gates = nonlinearity.vtoi, nonlinearity.gates
    current = gates.current
    attenuation = gates.c_in / gates.c_gate
    omega = 2.0 * math.pi * freq

    # states: x1, x2, then q1/C_in and q2/C_in of bs, hp, bp, lp
    def slope(t, x):
        x1, x2 = x[0], x[1]
        vin = amplitude * math.sin(omega * t)
        shift = {name: x[2 + 2 * index] - x[3 + 2 * index] for index, name in enumerate(LP_PATH)}
        z = {"bs": _dda(nonlinearity, vin, vin - x1 + shift["bs"])}
        z["hp"] = _dda(nonlinearity, z["bs"], z["bs"] - x2 + shift["hp"])
        z["bp"] = _dda(nonlinearity, x1, x1 + shift["bp"])
        z["lp"] = _dda(nonlinearity, x2, x2 + shift["lp"])
        rates = [
            (_without_offset(vtoi, z["hp"]) / rset_hp - gx1 * x1) / cx1,
            (_without_offset(vtoi, z["bp"]) / rset_bp - gx2 * x2) / cx2,
        ]
        for index, name in enumerate(LP_PATH):
            y1, y2 = _gate_inputs(name, vin, x1, x2, z)
            gate = attenuation * (y1 + x[2 + 2 * index])
            rates.append(-float(current(gate - y1) + current(gate)) / gates.c_in)
            rates.append(-float(current(gate - y2) + current(gate - z[name])) / gates.c_in)
        return rates

    period = 1.0 / freq
    t = window[0] + np.arange(window[1] * THD_POINTS_PER_PERIOD + 1) * (period / THD_POINTS_PER_PERIOD)
    # From rest the first steps see the whole input at once, so the step is capped.
    solution = solve_ivp(slope, (0.0, t[-1]), np.zeros(2 + 2 * len(LP_PATH)), method="DOP853",
                         t_eval=t, rtol=ODE_RTOL, atol=ODE_ATOL_V, max_step=period / 64)
    if not solution.success or not np.all(np.isfinite(solution.y)):
        raise ModelError(f"the transient did not finish: {solution.message}")
    x2, q1_lp, q2_lp = solution.y[1], solution.y[-2], solution.y[-1]
    return t, _dda(nonlinearity, x2, x2 + q1_lp - q2_lp)


def _lp_waveform(filter: Filter, code: int, nonlinearity: Nonlinearity, amplitude_v: float, freq_hz: float,
                 window: tuple[float, int] | None = None):
    """(t, LP, settle, periods) with the recorded periods on a uniform grid."""
    amplitude, freq = _check_drive(nonlinearity, amplitude_v, freq_hz)
    if window is not None:
        if nonlinearity.gates is None:
            t, _, _, _, z = _solve(filter, code, nonlinearity, amplitude, freq, window=window)
            z_lp = z["lp"]
        else:
            t, z_lp = _solve_from_rest(filter, code, nonlinearity, amplitude, freq, window)
        return t, _without_offset(nonlinearity.follower, z_lp), t[0], window[1]
    t, vin, x1, x2, z = _solve(filter, code, nonlinearity, amplitude, freq)
    if nonlinearity.gates is not None:
        shifts = _gate_shifts(nonlinearity.gates, freq, t, vin, x1, x2, z)
        t, vin, x1, x2, z = _solve(filter, code, nonlinearity, amplitude, freq, shifts)
    return t, _without_offset(nonlinearity.follower, z["lp"]), t[0], THD_RECORD_PERIODS


def lp_thd_pct(filter: Filter, code: int, nonlinearity: Nonlinearity, amplitude_v: float, freq_hz: float,
               window: tuple[float, int] | None = None) -> float:
    """THD (%) at the LP pin, harmonics 2 to 10, for vin = amplitude sin(2 pi f t).

    The same static polynomials stand for every DDTA; the node admittances
    and Rset stay linear and the taus are left out. With `gates`, the floating
    gates' conduction enters once, from the waveforms without it, balanced as
    in the steady state. With window = (start s, periods) the filter starts
    at rest at t = 0, its gates at the operating point's charge, and is read
    over that window as a transient bench reads it.
    """
    t, lp, settle, periods = _lp_waveform(filter, code, nonlinearity, amplitude_v, freq_hz, window)
    return distortion.thd_pct(
        t, lp, freq_hz, settle=settle, periods=periods,
        n_harm=THD_HARMONICS, points_per_period=THD_POINTS_PER_PERIOD,
    )


class ThdSweep(NamedTuple):
    amplitude_v: np.ndarray
    freq_hz: np.ndarray
    thd_pct: np.ndarray           # rows by amplitude, columns by frequency


def thd_sweep(filter: Filter, code: int, nonlinearity: Nonlinearity, amplitudes_v, freqs_hz) -> ThdSweep:
    """LP THD over every amplitude and frequency."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes_v, dtype=float))
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    if amplitudes.ndim != 1 or freqs.ndim != 1 or amplitudes.size == 0 or freqs.size == 0:
        raise ModelError("thd_sweep needs one row of amplitudes and one of frequencies")
    thd = np.array([
        [lp_thd_pct(filter, code, nonlinearity, amplitude, freq) for freq in freqs]
        for amplitude in amplitudes
    ])
    return ThdSweep(amplitudes, freqs, thd)


# ============================================================================
# Yield
# ============================================================================


@dataclass(frozen=True)
class Spreads:
    """One-sigma spreads of a draw."""

    rset_process: float           # relative, one factor on every Rset of the die
    cap_process: float            # relative, one factor on c1 and c2 together
    rset_mismatch: float          # relative, xhp and xbp Rset each on its own
    cap_mismatch: float           # relative, c1 and c2 each on its own
    tracking: float               # absolute, each a1, a2 of each DDTA on its own
    tau: float                    # absolute, s, each DDTA's tau on its own
    gamma: float                  # relative, gamma of xhp and xbp each on its own
    process_a: float = 0.0        # MOS process, one die-wide draw: a1 and a2 shift, toward ff
    process_tau: float = 0.0      # tau shift, s, toward ff
    process_gamma: float = 0.0    # relative gamma shift, toward ff

    def __post_init__(self):
        for field in fields(self):
            value = _number("Spreads", field.name, getattr(self, field.name))
            if not math.isfinite(value):
                raise ModelError(f"Spreads.{field.name} must be finite, got {value}")
            if not field.name.startswith("process_") and value < 0:
                raise ModelError(f"Spreads.{field.name} must not be negative, got {value}")


@dataclass(frozen=True)
class YieldResult:
    yield_pct: float
    fo_hz: np.ndarray             # trimmed BP fo of every draw, NaN where not measurable
    codes: np.ndarray             # final code of every draw, -1 where the trim stopped
    clamped: int                  # draws whose trim flagged a clamp
    verify_failures: int          # draws whose trim failed its own verify
    unmeasured: int               # draws with no AP crossing or BP peak in the sweep


def draw(nominal: Filter, spreads: Spreads, rng: np.random.Generator) -> Filter:
    """One die around `nominal`.

    Relative spreads are drawn log-normal, so that a wide spread never gives
    a negative part; to first order they are the relative sigma as given.
    """
    def factor(sigma: float) -> float:
        return math.exp(sigma * rng.standard_normal())

    # Passives
    rset_common = factor(spreads.rset_process)
    cap_common = factor(spreads.cap_process)
    rset_hp = rset_common * factor(spreads.rset_mismatch)
    rset_bp = rset_common * factor(spreads.rset_mismatch)
    c1 = nominal.c1 * cap_common * factor(spreads.cap_mismatch)
    c2 = nominal.c2 * cap_common * factor(spreads.cap_mismatch)

    # MOS process, common to the five DDTAs
    process = rng.standard_normal()

    # DDTAs
    blocks = {}
    for name in KINDS:
        block = nominal.ddta[name]
        changes = {
            "a1": block.a1 + spreads.process_a * process + spreads.tracking * rng.standard_normal(),
            "a2": block.a2 + spreads.process_a * process + spreads.tracking * rng.standard_normal(),
            "tau": block.tau + spreads.process_tau * process + spreads.tau * rng.standard_normal(),
        }
        if name in ("hp", "bp"):
            changes["gamma"] = block.gamma * (1.0 + spreads.process_gamma * process) * factor(spreads.gamma)
        blocks[name] = replace(block, **changes)

    return Filter(
        ddta=blocks,
        rset_hp=tuple(value * rset_hp for value in nominal.rset_hp),
        rset_bp=tuple(value * rset_bp for value in nominal.rset_bp),
        c1=c1,
        c2=c2,
    )


def trim_yield(
    nominal: Filter,
    spreads: Spreads,
    draws: int = 200,
    seed: int = YIELD_SEED,
    tolerance_pct: float = 3.0,
) -> YieldResult:
    """Share of drawn dies whose BP fo, at the code the trim procedure leaves, is within tolerance of 80 kHz."""
    if int(draws) != draws or draws < 1:
        raise ModelError(f"draws must be a positive whole number, got {draws!r}")
    if not (math.isfinite(tolerance_pct) and tolerance_pct > 0):
        raise ModelError(f"tolerance must be a positive percentage, got {tolerance_pct}")
    rng = np.random.default_rng(seed)
    fo_hz = np.full(int(draws), np.nan)
    codes = np.full(int(draws), -1)
    clamped = verify_failures = unmeasured = 0

    for index in range(int(draws)):
        die = draw(nominal, spreads, rng)

        # Trim
        try:
            record = trim(ModelDie(die))
        except ResponseError:
            unmeasured += 1
            continue
        codes[index] = record.final_code
        clamped += record.clamped
        verify_failures += not record.verify_ok

        # Trimmed fo
        try:
            fo_hz[index], _ = bp_fo_q(die, record.final_code)
        except ResponseError:
            unmeasured += 1

    with np.errstate(invalid="ignore"):
        passed = np.abs(fo_hz / F_TARGET_HZ - 1.0) * 100.0 <= tolerance_pct
    return YieldResult(
        yield_pct=100.0 * float(np.count_nonzero(passed)) / int(draws),
        fo_hz=fo_hz,
        codes=codes,
        clamped=clamped,
        verify_failures=verify_failures,
        unmeasured=unmeasured,
    )
