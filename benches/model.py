# ============================================================================
# model.py    Filter model from block benches, against the transistors
# ============================================================================
import json
import math
import sys
from dataclasses import asdict
from pathlib import Path
from typing import NamedTuple

import numpy as np

from command import ROOT, environment, filter_instances, netlist_names

sys.path.insert(0, str(ROOT / "python"))

from ramuf import model
from ramuf.ngspice import run_ngspice
from ramuf.spicedata import read_log_values, read_wrdata
from ramuf.trim import TRIM_TEMP_C, TRIM_VDD
from ramuf.worst import highest
from trimmed import ROW, SimulatedDie, trim_die

CODES          = range(32)
REFERENCE_CODE = 12          # code at which gamma and the o transfer are normalised
F_FIT_HZ       = 80e3        # frequency at which each first pole is fitted
F_GM_HZ        = 1e3         # frequency at which the o transconductance is read per code
THD_AMPLITUDE  = 0.2
THD_FREQ_HZ    = 10e3
THD_TEMPS      = (-40.0, 27.0, 105.0)
THD_WINDOW     = (100e-6, 4)  # the thd bench's settling time and periods
NOISE_TEMP     = 105.0
SWEEP_V        = 0.30        # ramp of y1 about VCM, as model_ddta.inc shapes it
RAMP_RISE_S    = (30e-6, 80e-6)
RAMP_STEP_S    = 0.1e-6
RAMP_END_S     = 105e-6
FIT_V          = 0.28        # span of the polynomial fit
FIT_ORDER      = 7

# Yield study
YIELD_DRAWS      = 200
MISMATCH_STRINGS = 40        # Rset strings and C arrays drawn for their mismatch
MISMATCH_DDTAS   = 8         # DDTA copies drawn for theirs
KIT_SIGMAS       = 3.0       # the kit's res and cap corners, taken as three sigma

# Filter as the model represents it: (y1, y2, y3, o) nets and whether the V-to-I is on
TOPOLOGY = {
    "xbs": ("VIN",  "X1",   "VCM", "VCM", False),
    "xhp": ("Z_BS", "X2",   "VCM", "X1",  True),
    "xbp": ("X1",   "VCM",  "VCM", "X2",  True),
    "xlp": ("X2",   "VCM",  "VCM", "VCM", False),
    "xap": ("Z_BS", "Z_BP", "VCM", "VCM", False),
}


class ModelBenchError(RuntimeError):
    pass


class Conditions(NamedTuple):
    temp: float
    vdd: float
    tag: str

    def lines(self) -> str:
        return f".temp {self.temp:g}\n.param vdd={self.vdd:g}"


# ============================================================================
# Filter netlist
# ============================================================================


def trim_wiring() -> dict[str, tuple[int, ...]]:
    """For xhp and xbp, the filter trim bit that drives each of T0..T4."""
    wiring = {}
    for instance, pins in filter_instances():
        expected = TOPOLOGY.get(instance)
        if expected is None:
            raise ModelBenchError(f"spice/ramuf.spice: the model has no DDTA named {instance}")
        found = (pins["Y1"], pins["Y2"], pins["Y3"], pins["O"], pins["EN"] == "VDD")
        if found != expected:
            raise ModelBenchError(f"spice/ramuf.spice: {instance} is wired {found}, the model "
                                  f"represents {expected}")
        bits = []
        for pin in ("T0", "T1", "T2", "T3", "T4"):
            net = pins[pin]
            if not (net.startswith("TRIM") and net[4:].isdigit() and int(net[4:]) < 5):
                raise ModelBenchError(f"spice/ramuf.spice: {instance} {pin} on {net}, not a TRIM pin")
            bits.append(int(net[4:]))
        wiring[instance] = tuple(bits)
    return wiring


def cell_code(filter_code: int, bits: tuple[int, ...]) -> int:
    """The code that a DDTA sees at its T pins when the filter pins carry filter_code."""
    return sum(((filter_code >> bit) & 1) << pin for pin, bit in enumerate(bits))


def node_capacitors() -> dict[str, list[tuple[str, float, float] | float]]:
    """MIM units (device, W, L) and plain capacitors on the integrating nodes."""
    found = {"X1": [], "X2": []}
    for line in (ROOT / "spice" / "ramuf.spice").read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[0].startswith("*") or words[1] not in found:
            continue
        if words[2] != "VSS":
            raise ModelBenchError(f"spice/ramuf.spice: {words[0]} is not grounded")
        if words[0][0].lower() == "x" and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            sizes = dict(word.split("=") for word in words[4:])
            found[words[1]].append((words[3], float(sizes["W"]), float(sizes["L"])))
        elif words[0][0].lower() == "c":
            found[words[1]].append(spice_number(words[3]))
    for node, parts in found.items():
        if not any(isinstance(part, tuple) for part in parts):
            raise ModelBenchError(f"spice/ramuf.spice: no MIM capacitor on {node}")
    return found


def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def rset_unit() -> tuple[str, float]:
    """Device and length of the Rset unit, from the V-to-I cell."""
    for line in (ROOT / "cells" / "ramuf_ddta_vtoi.cir").read_text().splitlines():
        words = line.split()
        if len(words) == 6 and words[0].upper() == "XR1" and words[1] == "F":
            return words[4], float(words[5].split("=")[1])
    raise ModelBenchError("cells/ramuf_ddta_vtoi.cir: no first Rset unit XR1 from F")


# ============================================================================
# Block decks
# ============================================================================

DDTA_DECK = """\
* {name}.sp    One DDTA for the model, {what}
.include {header}
{conditions}
.include {netlist}
{loads}
{parameters}
.control
{control}
.endc
.end
"""

PASSIVE_DECK = """\
* {name}.sp    {what}
.include {header}
{conditions}
{setup}
VB  top 0    dc 0.95 ac 1
VL  low 0    dc 0.9
{devices}
.control
op
{dc_prints}
ac lin 1 {freq} {freq}
{ac_prints}
.endc
.end
"""


def passive_deck(name: str, what: str, conditions: Conditions, setup: str, devices: list[str],
                 dc_prints: list[str], ac_prints: list[str]) -> str:
    return PASSIVE_DECK.format(name=name, what=what, header=environment("SIGNOFF_HEADER"),
                               conditions=conditions.lines(), setup=setup, devices="\n".join(devices),
                               dc_prints="\n".join(dc_prints), ac_prints="\n".join(ac_prints),
                               freq=f"{F_FIT_HZ:g}")


def unit_devices(suffix: str, top: str, unit_size) -> tuple[list[str], list[str], list[str]]:
    """One Rset unit and one MIM unit from `top`, with the prints that read them."""
    device, length = rset_unit()
    devices = [f"VR{suffix} {top} ru{suffix} 0", f"XRU{suffix} ru{suffix} low 0 {device} L={length:g}",
               f"VC{suffix} {top} cu{suffix} 0",
               f"XCU{suffix} cu{suffix} 0 sky130_fd_pr__cap_mim_m3_1 W={unit_size[0]:g} L={unit_size[1]:g}"]
    dc_prints = [f"let ru{suffix} = 0.05/i(vr{suffix})", f'echo "ru{suffix} = $&ru{suffix}"']
    ac_prints = [f"let cu{suffix} = imag(i(vc{suffix}))/(2*pi*{F_FIT_HZ:g})", f'echo "cu{suffix} = $&cu{suffix}"']
    return devices, dc_prints, ac_prints


def run_deck(folder: Path, name: str, text: str) -> Path:
    result = run_ngspice(netlist_names(text), folder, deck_name=f"{name}.sp", log_name=f"{name}.log",
                         raw_files=[])
    return result.log


def ddta_deck(name: str, what: str, conditions: Conditions, control: str, parameters: str = "",
              header: str | None = None) -> str:
    return DDTA_DECK.format(name=name, what=what, header=header or environment("SIGNOFF_HEADER"),
                            conditions=conditions.lines(), netlist=environment("SIGNOFF_NETLIST"),
                            loads=(ROOT / "benches" / "model_ddta.inc").read_text(),
                            parameters=parameters, control=control)


def first_pole(h: complex) -> tuple[float, float]:
    """a and tau of a / (1 + s tau) through one complex point at F_FIT_HZ."""
    inverse = 1.0 / h
    a = 1.0 / inverse.real
    return a, inverse.imag * a / (2 * math.pi * F_FIT_HZ)


def measure_ddta(folder: Path, conditions: Conditions, header: str | None = None) -> tuple[dict, list[float], complex]:
    """Small-signal parameters at F_FIT_HZ, and o over z at F_GM_HZ for every code."""
    name = f"ddta_ac_{conditions.tag}"
    lines = ["op"]
    runs = (("y1", "VY1"), ("y2", "VY2"), ("y3", "VY3"), ("o", "VO"))
    for label, source in runs:
        lines += [f"alter {source} ac = 1",
                  f"ac lin 1 {F_FIT_HZ:g} {F_FIT_HZ:g}",
                  f"let z_{label} = v(z) - v(vcm)",
                  f"let w_{label} = v(w) - v(vcm)",
                  f"let io_{label} = v(io)",
                  f"let in_{label} = -i({source.lower()})"]
        for part, function in (("re", "real"), ("im", "imag")):
            for quantity in ("z", "w", "io", "in"):
                lines += [f"let {quantity}_{label}_{part} = {function}({quantity}_{label})",
                          f'echo "{quantity}_{label}_{part} = $&{quantity}_{label}_{part}"']
        lines.append(f"alter {source} ac = 0")

    # o current per code at a low frequency
    lines.append("alter VY1 ac = 1")
    for code in CODES:
        for bit in range(5):
            lines.append(f"alter VT{bit} dc = {conditions.vdd * ((code >> bit) & 1):g}")
        lines += [f"ac lin 1 {F_GM_HZ:g} {F_GM_HZ:g}",
                  f"let gm_{code} = real(v(io)/(v(z) - v(vcm)))",
                  f'echo "gm_{code} = $&gm_{code}"']
    log = run_deck(folder, name, ddta_deck(name, "small signal and every code", conditions,
                                           "\n".join(lines), header=header))

    keys = [f"{q}_{label}_{part}" for label, _ in runs for q in ("z", "w", "io", "in")
            for part in ("re", "im")]
    values = read_log_values(log, keys + [f"gm_{code}" for code in CODES])
    point = {key[:-3]: complex(values[key[:-3] + "_re"], values[key[:-3] + "_im"])
             for key in keys if key.endswith("_re")}

    omega = 2 * math.pi * F_FIT_HZ
    a1, tau = first_pole(point["z_y1"])
    a2, _ = first_pole(-point["z_y2"])
    a3, _ = first_pole(point["z_y3"])
    b, tau_w = first_pole(point["w_y1"] / point["z_y1"])
    gm_code = [values[f"gm_{code}"] for code in CODES]
    y_in1 = point["in_y1"]
    y_in2 = point["in_y2"]
    y_out = -point["io_o"]
    gm_fit = point["io_y1"] / point["z_y1"]
    ddta = {
        "a1": a1, "a2": a2, "a3": a3, "tau": tau, "b": b, "tau_w": tau_w,
        "c_y1": y_in1.imag / omega, "g_y1": y_in1.real,
        "c_y2": y_in2.imag / omega, "g_y2": y_in2.real,
        "ro": 1.0 / y_out.real if y_out.real > 0 else math.inf, "co": y_out.imag / omega,
    }
    return ddta, gm_code, gm_fit


def measure_passives(folder: Path, conditions: Conditions, capacitors) -> tuple[float, dict]:
    """Rset unit resistance and the capacitance of each MIM unit size."""
    name = f"passives_{conditions.tag}"
    sizes = sorted({part[1:] for parts in capacitors.values() for part in parts if isinstance(part, tuple)})
    devices, dc_prints, ac_prints = [], [], []
    for index, size in enumerate(sizes):
        parts = unit_devices(str(index), "top", size)
        for collected, part in zip((devices, dc_prints, ac_prints), parts):
            collected.extend(part)
    text = passive_deck(name, "Rset unit and capacitor units for the model", conditions, "",
                        devices, dc_prints, ac_prints)
    keys = [f"{kind}{index}" for index in range(len(sizes)) for kind in ("ru", "cu")]
    values = read_log_values(run_deck(folder, name, text), keys)
    unit = values["ru0"]
    if not unit > 0:
        raise ModelBenchError(f"{name}: Rset unit reads {unit} ohm")
    return unit, {size: values[f"cu{index}"] for index, size in enumerate(sizes)}


def measure_noise(folder: Path, conditions: Conditions) -> model.NoiseSources:
    """Noise densities at z, w and out of o, every y input at AC ground."""
    name = f"ddta_noise_{conditions.tag}"
    lines = []
    for label, output in (("z", "v(z, vcm)"), ("w", "v(w, vcm)"), ("o", "v(io)")):
        lines += [f"noise {output} VY1 dec 20 500 200k",
                  "setplot previous",
                  f"wrdata noise_{label}_{conditions.tag}.txt onoise_spectrum",
                  "setplot const"]
    # KLU gives wrong .noise results, so this deck keeps SPARSE 1.3
    run_deck(folder, name, ddta_deck(name, "noise", conditions, "\n".join(lines),
                                     parameters=".options sparse"))
    spectra = {}
    for label in ("z", "w", "o"):
        table = read_wrdata(folder / f"noise_{label}_{conditions.tag}.txt", ["onoise_spectrum"])
        spectra[label] = (table.scale, table["onoise_spectrum"])
    freq = spectra["z"][0]
    for label, (scale, _) in spectra.items():
        if scale.shape != freq.shape or not np.allclose(scale, freq):
            raise ModelBenchError(f"{name}: noise grids of z and {label} differ")
    return model.NoiseSources(freq=freq, e_z=spectra["z"][1], e_w=spectra["w"][1], i_o=spectra["o"][1])


def measure_transfer(folder: Path, conditions: Conditions, rset_reference: float) -> model.Nonlinearity:
    """Polynomials of the DDTA's static transfer, read on a slow ramp of y1, and of y1 and y2
    together for the pair's common mode.

    A DC sweep would read the floating gates where the pseudo-resistors'
    leakage divides the inputs, which bends the transfer when hot (7.5 mV at
    +0.21 V at ss and 105 C); the signal sees the capacitive division. The
    ramp is slow against the DDTA and fast against the gates' hold time.
    """
    columns = ["vy", "dz", "dw", "io_ramp", "gate"]
    tables = {}
    for label, common in (("ramp", 0), ("common", 1)):
        name = f"ddta_{label}_{conditions.tag}"
        table_name = f"{label}_{conditions.tag}.txt"
        control = "\n".join([
            f"tran {RAMP_STEP_S:g} {RAMP_END_S:g}",
            "let vy = v(y1) - v(vcm)",
            "let dz = v(z) - v(vcm)",
            "let dw = v(w) - v(vcm)",
            "let io_ramp = v(io)",
            "let gate = v(xdut.xin_g1) - v(vcm)",
            f"wrdata {table_name} {' '.join(columns)}",
        ])
        run_deck(folder, name, ddta_deck(name, f"transfer on a ramp, common mode {common}", conditions,
                                         control, parameters=f".param ramp={SWEEP_V:g} cm={common}"))
        table = read_wrdata(folder / table_name, columns)
        rising = (table.scale >= RAMP_RISE_S[0]) & (table.scale <= RAMP_RISE_S[1])
        inside = rising & (np.abs(table["vy"]) <= FIT_V)
        if np.count_nonzero(inside) < 4 * FIT_ORDER:
            raise ModelBenchError(f"{name}: only {np.count_nonzero(inside)} ramp points inside the fit")
        tables[label] = {column: table[column][inside] for column in columns}

    fit = np.polynomial.polynomial.polyfit
    ramp, common = tables["ramp"], tables["common"]
    attenuation = fit(ramp["vy"], ramp["gate"], 1)[1]
    return model.Nonlinearity(
        dda=tuple(fit(ramp["vy"], ramp["dz"], FIT_ORDER)),
        vtoi=tuple(fit(ramp["dz"], rset_reference * ramp["io_ramp"], FIT_ORDER)),
        follower=tuple(fit(ramp["dz"], ramp["dw"], FIT_ORDER)),
        gates=measure_gate_leak(folder, conditions, attenuation),
        dda_cm=tuple(fit(common["vy"], common["dz"], FIT_ORDER)),
    )


def input_element() -> tuple[list[str], tuple[float, float]]:
    """The y1 input's pseudo-resistor and reset switch, renamed onto the leak deck's
    nets, and its capacitor's W and L, from the input cell."""
    nets = {"Y1": "y", "G1": "g", "MY1": "m", "RSTN": "rstn"}
    devices, size = [], None
    for line in (ROOT / "cells" / "ramuf_ddta_input.cir").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].upper()
        if name in ("XMRY1A", "XMRY1B", "XMSY1"):
            devices.append(" ".join([words[0]] + [nets.get(word, word) for word in words[1:5]] + words[5:]))
        elif name == "XCY1":
            sizes = dict(word.split("=") for word in words[4:])
            size = (float(sizes["W"]), float(sizes["L"]))
    if len(devices) != 3 or size is None:
        raise ModelBenchError("cells/ramuf_ddta_input.cir: no XMRY1A, XMRY1B, XMSY1 and XCY1 to model the y1 input")
    return devices, size


LEAK_DECK = """* {name}.sp    One MI-MOST input's conduction and capacitor
.include {header}
{conditions}
.param vcm=0.9
VY   y    0 dc {{vcm}} ac 1
VG   g    0 {{vcm}}
VR   rstn 0 {{vdd}}
{devices}
VC   y    cu 0
XCU  cu   0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}
.control
dc VG {low:g} {high:g} {step:g}
let v_gate = v(g) - {vcm:g}
let out_of_gate = -i(vg)
wrdata {table} v_gate out_of_gate
reset
ac lin 1 {freq:g} {freq:g}
let c_in = imag(i(vc))/(2*pi*{freq:g})
echo "c_in = $&c_in"
.endc
.end
"""

LEAK_SPAN_V = 0.45
LEAK_STEP_V = 0.005


def measure_gate_leak(folder: Path, conditions: Conditions, attenuation: float) -> model.GateLeak:
    """Current out of a floating gate through one input's element against gate - input,
    with the well on the input as in the cell; the gate's whole capacitance from the
    ramp's attenuation of y1 onto it."""
    name = f"gate_leak_{conditions.tag}"
    table = f"gate_leak_{conditions.tag}.txt"
    devices, (width, length) = input_element()
    text = LEAK_DECK.format(name=name, header=environment("SIGNOFF_HEADER"), conditions=conditions.lines(),
                            devices="\n".join(devices), width=width, length=length,
                            low=0.9 - LEAK_SPAN_V, high=0.9 + LEAK_SPAN_V, step=LEAK_STEP_V, vcm=0.9,
                            table=table, freq=F_FIT_HZ)
    c_in = read_log_values(run_deck(folder, name, text), ["c_in"])["c_in"]
    data = read_wrdata(folder / table, ["v_gate", "out_of_gate"])
    if not (0.2 < attenuation < 0.5):
        raise ModelBenchError(f"{name}: y1 reaches the gate with {attenuation:.3f}, not near C_in/(2 C_in + C_pair)")
    print(f"# {conditions.tag}: gate leak {1e12 * np.interp(0.1, data['v_gate'], data['out_of_gate']):.3g} pA "
          f"at +0.1 V and {1e12 * np.interp(-0.1, data['v_gate'], data['out_of_gate']):.3g} pA at -0.1 V, "
          f"C_in {1e15 * c_in:.0f} fF, y1 to gate {attenuation:.4f}")
    return model.GateLeak(volts=tuple(data["v_gate"]), amps=tuple(data["out_of_gate"]),
                          c_in=c_in, c_gate=c_in / attenuation)


# ============================================================================
# Model at one set of conditions
# ============================================================================


class Measured(NamedTuple):
    filter: model.Filter
    noise: model.NoiseSources | None
    nonlinearity: model.Nonlinearity | None
    unit_ohm: float


def measure(folder: Path, conditions: Conditions, linear_only: bool = False) -> Measured:
    capacitors = node_capacitors()
    wiring = trim_wiring()
    unit, mim = measure_passives(folder, conditions, capacitors)
    fields, gm_code, gm_fit = measure_ddta(folder, conditions)

    # gamma against the unit string at the reference code; the switches' share
    # at every other code stays in the Rset table
    reference = (37 + REFERENCE_CODE) * unit
    gamma = gm_code[REFERENCE_CODE] * reference
    _, tau_o = first_pole(gm_fit / gm_code[REFERENCE_CODE])
    on = model.Ddta(**fields, gamma=gamma, tau_o=tau_o)
    off = model.Ddta(**{**fields, "ro": math.inf, "co": 0.0})
    ddtas = {name[1:]: (on if TOPOLOGY[name][4] else off) for name in TOPOLOGY}

    def node(parts) -> float:
        return sum(mim[part[1:]] if isinstance(part, tuple) else part for part in parts)

    def table(instance: str) -> tuple[float, ...]:
        return tuple(gamma / gm_code[cell_code(code, wiring[instance])] for code in CODES)

    built = model.Filter(ddta=ddtas, rset_hp=table("xhp"), rset_bp=table("xbp"),
                         c1=node(capacitors["X1"]), c2=node(capacitors["X2"]))
    print(f"# {conditions.tag}: Ru {unit:.2f} ohm, gamma {gamma:.4f}, tau {fields['tau'] * 1e9:+.2f} ns, "
          f"tau_w {fields['tau_w'] * 1e9:+.2f} ns, tau_o {tau_o * 1e9:+.2f} ns, "
          f"C1 {built.c1 * 1e12:.2f} pF, C2 {built.c2 * 1e12:.2f} pF, "
          f"co {fields['co'] * 1e15:.0f} fF, c_y1 {fields['c_y1'] * 1e15:.0f} fF, "
          f"c_y2 {fields['c_y2'] * 1e15:.0f} fF, ro {fields['ro'] / 1e6:.0f} Mohm")
    if linear_only:
        return Measured(built, None, None, unit)
    return Measured(built, measure_noise(folder, conditions),
                    measure_transfer(folder, conditions, reference), unit)


# ============================================================================
# Spreads of the yield study
# ============================================================================

COPIES_DECK = """\
* {name}.sp    DDTA copies under mismatch
.include {header}
{conditions}
.include {netlist}
.param MC_MM_SWITCH=1
.param code={code} vcm=0.9 ibias=5u
VDD  vdd   0 {{vdd}}
VCMS vcm   0 {{vcm}}
VRST rst_n 0 {{vdd}}
VY1  y1 vcm dc 0 ac 0
VY2  y2 vcm dc 0 ac 0
{trims}
{copies}
* KLU, as in model_ddta.inc
.options klu
.control
{control}
.endc
.end
"""


def kit_corner_files(corner: str) -> str:
    """The kit's res and cap parameter files of one corner; read after the
    header's own, so that their parameters take the place of the typical ones."""
    base = Path(environment("PDK_ROOT")) / "sky130A" / "libs.tech" / "combined"
    files = [base / "continuous" / f"parameters_res_{corner}.spice",
             base / "continuous" / f"parameters_cap_{corner}.spice",
             base / "rescap" / f"res_{corner}__cap_{corner}.spice",
             base / "rescap" / f"res_{corner}__cap_{corner}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise ModelBenchError(f"the kit has no {path}")
    return "\n".join(f".include {path}" for path in files)


def passive_process(folder: Path, conditions: Conditions, unit_size) -> tuple[float, float]:
    """Relative one-sigma process spreads of the Rset unit and the MIM unit."""
    values = {}
    for corner in ("low", "high"):
        name = f"passives_{corner}"
        text = passive_deck(name, f"Rset unit and capacitor unit at the kit's {corner} passives",
                            conditions, kit_corner_files(corner), *unit_devices("", "top", unit_size))
        values[corner] = read_log_values(run_deck(folder, name, text), ["ru", "cu"])
    spreads = []
    for key in ("ru", "cu"):
        low, high = values["low"][key], values["high"][key]
        if not (0 < low < high):
            raise ModelBenchError(f"the kit's {key} corners read {low:g} (low) and {high:g} (high)")
        spreads.append((high - low) / (high + low) / KIT_SIGMAS)
    return spreads[0], spreads[1]


def passive_mismatch(folder: Path, conditions: Conditions, unit_size, units_per_node: int) -> tuple[float, float]:
    """Relative one-sigma mismatch of a whole Rset string at the reference code
    and of a whole integrating capacitor, from copies drawn in one run."""
    device, length = rset_unit()
    units = 37 + REFERENCE_CODE
    devices, dc_prints, ac_prints = [], [], []
    for copy in range(MISMATCH_STRINGS):
        devices.append(f"VR{copy} top s{copy}_0 0")
        for unit in range(units):
            end = "low" if unit == units - 1 else f"s{copy}_{unit + 1}"
            devices.append(f"XR{copy}_{unit} s{copy}_{unit} {end} 0 {device} L={length:g}")
        devices.append(f"VC{copy} top c{copy} 0")
        for unit in range(units_per_node):
            devices.append(f"XC{copy}_{unit} c{copy} 0 sky130_fd_pr__cap_mim_m3_1 "
                           f"W={unit_size[0]:g} L={unit_size[1]:g}")
        dc_prints += [f"let r{copy} = 0.05/i(vr{copy})", f'echo "r{copy} = $&r{copy}"']
        ac_prints += [f"let c{copy} = imag(i(vc{copy}))/(2*pi*{F_FIT_HZ:g})", f'echo "c{copy} = $&c{copy}"']
    name = "passives_mismatch"
    text = passive_deck(name, "Rset strings and capacitor arrays under mismatch", conditions,
                        ".param MC_MM_SWITCH=1", devices, dc_prints, ac_prints)
    keys = [f"{kind}{copy}" for copy in range(MISMATCH_STRINGS) for kind in ("r", "c")]
    values = read_log_values(run_deck(folder, name, text), keys)
    spreads = []
    for kind in ("r", "c"):
        sample = np.array([values[f"{kind}{copy}"] for copy in range(MISMATCH_STRINGS)])
        spreads.append(float(np.std(sample, ddof=1) / np.mean(sample)))
    return spreads[0], spreads[1]


def ddta_mismatch(folder: Path, conditions: Conditions) -> dict[str, np.ndarray]:
    """a1, a2, tau and o over z at F_FIT_HZ of DDTA copies drawn in one run."""
    trims = "\n".join(f"VT{bit} t{bit} 0 {{vdd*(floor(code/{2 ** bit})%2)}}" for bit in range(5))
    copies, lines = [], []
    for copy in range(MISMATCH_DDTAS):
        copies += [f"IIB{copy} vdd ibias{copy} {{ibias}}",
                   f"XB{copy} vdd 0 ibias{copy} rst_n rstn{copy} ib{copy} u2_{copy} u3_{copy} u4_{copy} u5_{copy} ramuf_bias"]
        copies += [f"VU{index}_{copy} vdd u{index}_{copy} 0.9" for index in range(2, 6)]
        copies += [f"XDUT{copy} vdd 0 ib{copy} rstn{copy} vcm vdd y1 y2 vcm z{copy} w{copy} o{copy} t0 t1 t2 t3 t4 ramuf_ddta",
                   f"CZ{copy} z{copy} 0 1p",
                   f"CW{copy} w{copy} 0 5p",
                   f"RW{copy} w{copy} vcm 1meg",
                   f"VO{copy} o{copy} vcm dc 0",
                   f".nodeset v(xdut{copy}.xin_g1)={{vcm}} v(xdut{copy}.xin_g2)={{vcm}} v(z{copy})={{vcm}}"]
    for label, source in (("y1", "VY1"), ("y2", "VY2")):
        lines += [f"alter {source} ac = 1", f"ac lin 1 {F_FIT_HZ:g} {F_FIT_HZ:g}"]
        for copy in range(MISMATCH_DDTAS):
            for part, function in (("re", "real"), ("im", "imag")):
                lines += [f"let z{copy}_{label}_{part} = {function}(v(z{copy}) - v(vcm))",
                          f'echo "z{copy}_{label}_{part} = $&z{copy}_{label}_{part}"',
                          f"let io{copy}_{label}_{part} = {function}(i(vo{copy}))",
                          f'echo "io{copy}_{label}_{part} = $&io{copy}_{label}_{part}"']
        lines.append(f"alter {source} ac = 0")
    name = "ddta_mismatch"
    text = COPIES_DECK.format(name=name, header=environment("SIGNOFF_HEADER"),
                              conditions=conditions.lines(), netlist=environment("SIGNOFF_NETLIST"),
                              code=REFERENCE_CODE, trims=trims, copies="\n".join(copies),
                              control="\n".join(lines))
    keys = [f"{quantity}{copy}_{label}_{part}" for copy in range(MISMATCH_DDTAS)
            for quantity in ("z", "io") for label in ("y1", "y2") for part in ("re", "im")]
    values = read_log_values(run_deck(folder, name, text), keys)

    def point(key: str) -> complex:
        return complex(values[key + "_re"], values[key + "_im"])

    found = {"a1": [], "a2": [], "tau": [], "gm": []}
    for copy in range(MISMATCH_DDTAS):
        a1, tau = first_pole(point(f"z{copy}_y1"))
        a2, _ = first_pole(-point(f"z{copy}_y2"))
        found["a1"].append(a1)
        found["a2"].append(a2)
        found["tau"].append(tau)
        found["gm"].append(abs(point(f"io{copy}_y1") / point(f"z{copy}_y1")))
    return {key: np.array(value) for key, value in found.items()}


def mos_corner_header(folder: Path, corner: str) -> Path:
    """This run's header with the kit's MOS files of another process corner in place of the
    typical ones; passives, temperature and supply stay as they are."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    for typical, other in (("parameters_fet_tt.spice", f"parameters_fet_{corner}.spice"),
                           ("corners/tt.spice", f"corners/{corner}.spice"),
                           ("corners/tt/", f"corners/{corner}/")):
        if text.count(typical) != 1:
            raise ModelBenchError(f"the header names {typical} {text.count(typical)} times, not once")
        text = text.replace(typical, other)
    path = folder / f"header_mos_{corner}.spice"
    path.write_text(text)
    return path


def mos_process(folder: Path, conditions: Conditions) -> dict[str, float]:
    """Shifts of a, tau and gamma at one sigma toward ff, the kit's ss and ff MOS corners read as
    three sigma either side."""
    found = {}
    for corner in ("ss", "ff"):
        tagged = Conditions(conditions.temp, conditions.vdd, f"{conditions.tag}_mos_{corner}")
        fields, gm_code, _ = measure_ddta(folder, tagged, header=str(mos_corner_header(folder, corner)))
        found[corner] = {"a": (fields["a1"] + fields["a2"]) / 2, "tau": fields["tau"],
                         "gm": gm_code[REFERENCE_CODE]}
    slow, fast = found["ss"], found["ff"]
    return {"process_a": (fast["a"] - slow["a"]) / (2 * KIT_SIGMAS),
            "process_tau": (fast["tau"] - slow["tau"]) / (2 * KIT_SIGMAS),
            "process_gamma": (fast["gm"] / slow["gm"] - 1) / (2 * KIT_SIGMAS)}


def spreads(folder: Path, conditions: Conditions) -> model.Spreads:
    capacitors = node_capacitors()
    units = [part for part in capacitors["X1"] if isinstance(part, tuple)]
    unit_size = units[0][1:]
    rset_process, cap_process = passive_process(folder, conditions, unit_size)
    rset_mismatch, cap_mismatch = passive_mismatch(folder, conditions, unit_size, len(units))
    copies = ddta_mismatch(folder, conditions)
    tracking = float(np.std(np.concatenate([copies["a1"], copies["a2"]]), ddof=1))
    tau = float(np.std(copies["tau"], ddof=1))

    # o current mismatch beyond the Rset string's own
    gm_spread = float(np.std(copies["gm"], ddof=1) / np.mean(copies["gm"]))
    gamma = math.sqrt(max(gm_spread ** 2 - rset_mismatch ** 2, 0.0))
    process = mos_process(folder, conditions)
    drawn = model.Spreads(rset_process=rset_process, cap_process=cap_process,
                          rset_mismatch=rset_mismatch, cap_mismatch=cap_mismatch,
                          tracking=tracking, tau=tau, gamma=gamma, **process)
    print(f"# spreads, one sigma: Rset process {100 * rset_process:.2f} %, C process "
          f"{100 * cap_process:.2f} %, Rset mismatch {100 * rset_mismatch:.3f} %, C mismatch "
          f"{100 * cap_mismatch:.3f} %, tracking {1e3 * tracking:.3f} m, tau {1e9 * tau:.2f} ns, "
          f"o mirror {100 * gamma:.3f} % (o over z {100 * gm_spread:.3f} %); MOS process toward ff: "
          f"a {1e3 * process['process_a']:+.3f} m, tau {1e9 * process['process_tau']:+.2f} ns, "
          f"gamma {100 * process['process_gamma']:+.3f} %")
    return drawn


# ============================================================================
# Bench
# ============================================================================


def save_parameters(path: Path, measured: Measured, conditions: Conditions) -> None:
    """The model's parameters of this run, for the datasheet's sweeps."""
    def plain(value):
        if value is None:
            return None
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(item) for item in value]
        return float(value)

    record = {
        "temp": conditions.temp,
        "vdd": conditions.vdd,
        "filter": plain({"ddta": {name: asdict(block) for name, block in measured.filter.ddta.items()},
                         "rset_hp": measured.filter.rset_hp, "rset_bp": measured.filter.rset_bp,
                         "c1": measured.filter.c1, "c2": measured.filter.c2}),
        "noise": plain(asdict(measured.noise)),
        "nonlinearity": plain(asdict(measured.nonlinearity)),
    }
    path.write_text(json.dumps(record, indent=1))



class Models:
    """The model at each set of conditions that this run needs, measured once."""

    def __init__(self, folder: Path):
        self.folder = folder
        self.measured: dict[tuple[float, float], Measured] = {}

    def at(self, temp: float, vdd: float, linear_only: bool = False) -> Measured:
        key = (temp, vdd)
        conditions = Conditions(temp, vdd, f"{temp:g}c_{vdd:g}v".replace("-", "m"))
        known = self.measured.get(key)
        if known is None:
            known = measure(self.folder, conditions, linear_only)
        elif known.noise is None and not linear_only:
            reference = (37 + REFERENCE_CODE) * known.unit_ohm
            known = known._replace(noise=measure_noise(self.folder, conditions),
                                   nonlinearity=measure_transfer(self.folder, conditions, reference))
        else:
            return known
        self.measured[key] = known
        if known.noise is not None:
            save_parameters(self.folder / f"model_parameters_{conditions.tag}.json", known, conditions)
        return known


def model_lp_thd(folder: Path, temp: float, vdd: float, code: int) -> tuple[float, float]:
    """The model's LP THD at 10 kHz and 200 mV: in the steady state, and as the thd bench's
    transient reads it, with the floating gates still at their operating-point charge."""
    conditions = Conditions(temp, vdd, f"thd_{temp:g}c_{vdd:g}v".replace("-", "m"))
    linear = measure(folder, conditions, linear_only=True)
    shapes = measure_transfer(folder, conditions, (37 + REFERENCE_CODE) * linear.unit_ohm)
    steady = model.lp_thd_pct(linear.filter, code, shapes, THD_AMPLITUDE, THD_FREQ_HZ)
    transient = model.lp_thd_pct(linear.filter, code, shapes, THD_AMPLITUDE, THD_FREQ_HZ, window=THD_WINDOW)
    return steady, transient


def main() -> int:
    folder = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    models = Models(folder)

    # Transistors: the production procedure, then the die at this corner
    production = Conditions(TRIM_TEMP_C, TRIM_VDD, "trim")
    record, nodesets = trim_die(folder)
    code = record.final_code
    die = SimulatedDie(folder, ROW, points=1000, nodesets=nodesets)
    die.set_code(code)
    fo_transistor, q_transistor, _ = die.measure("field")

    # Model against the transistors at the corner
    fo_model, q_model = model.bp_fo_q(models.at(temp, vdd, linear_only=True).filter, code)

    # Noise at 105 C and THD at three temperatures, trimmed code, corner supply
    hot = models.at(NOISE_TEMP, vdd)
    noise_uvrms = model.lp_noise_uvrms(hot.filter, code, hot.noise)
    noise_parts = model.lp_noise_parts_uvrms(hot.filter, code, hot.noise)
    thd = {}
    for thd_temp in THD_TEMPS:
        measured = models.at(thd_temp, vdd)
        thd[thd_temp] = model.lp_thd_pct(measured.filter, code, measured.nonlinearity,
                                         THD_AMPLITUDE, THD_FREQ_HZ)

    figures = {
        "fo_agreement_pct":  100 * abs(fo_model / fo_transistor - 1),
        "fo_error_pct":      100 * (fo_model / fo_transistor - 1),
        "fo_model_khz":      fo_model / 1e3,
        "fo_transistor_khz": fo_transistor / 1e3,
        "q_model":           q_model,
        "q_transistor":      q_transistor,
        "code":              code,
        "lp_noise_uvrms":    noise_uvrms,
        "lp_thd_pct":        highest((f"{temp:g} C", value) for temp, value in thd.items()).value,
    }
    for thd_temp, value in thd.items():
        figures[f"lp_thd_{thd_temp:g}c_pct".replace("-", "m")] = value

    # Yield of the procedure over drawn dies, around the typical die at trim conditions
    if environment("SIGNOFF_CORNER") == "tt":
        result = model.trim_yield(models.at(TRIM_TEMP_C, TRIM_VDD, linear_only=True).filter,
                                  spreads(folder, production), draws=YIELD_DRAWS)
        errors = 100 * (result.fo_hz / 80e3 - 1)
        print(f"# yield: {YIELD_DRAWS} draws, trimmed fo error {np.nanmin(errors):+.2f} to "
              f"{np.nanmax(errors):+.2f} %, {result.clamped} clamped, {result.verify_failures} failing "
              f"the procedure's verify, {result.unmeasured} not measurable")
        figures["trim_yield_pct"] = result.yield_pct
    else:
        print("# trim_yield_pct is drawn at the typical corner only")

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelBenchError(f"model: {name} is not finite ({value})")
    print(f"# cells: ramuf_ddta and ramuf_bias, from this corner's netlist; transistors trimmed at "
          f"{TRIM_TEMP_C:g} C and {TRIM_VDD:g} V and measured at {temp:g} C and {vdd:g} V")
    print(f"# model noise at {NOISE_TEMP:g} C by source, uVrms: "
          + ", ".join(f"{name} {value:.1f}" for name, value in noise_parts.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
