#!/usr/bin/env python3
# ============================================================================
# cir2sch.py    Types out xschem schematics from device lists
# ============================================================================
"""Write xschem/NAME.sch and xschem/NAME.sym from cells/NAME.cir.

The .cir file is the hand-written source of a cell: one .subckt with a
*.PININFO line, kit devices, own subcircuit instances and wire-load
capacitors, each device with its reason on the comment lines above it.
Every device pin is tied to its net by a label, so the schematic holds no
wires. The outputs are generated and carry a line saying so.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
DEVICE_SYMBOLS = Path("/usr/local/share/xschem/xschem_library")

# kit model to symbol
SYMBOLS = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "sky130_fd_pr__nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "sky130_fd_pr__pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
    "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr/pfet_01v8_hvt.sym",
    "sky130_fd_pr__res_high_po_1p41": "sky130_fd_pr/res_high_po_1p41.sym",
    "sky130_fd_pr__cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym",
}

GRID_X = 520
GRID_Y = 260
COLUMNS = 6


def symbol_path(ref):
    for base in (KIT_SYMBOLS, DEVICE_SYMBOLS, ROOT / "xschem"):
        path = base / ref
        if path.exists():
            return path
    raise SystemExit(f"cir2sch: symbol {ref} not found")


def symbol_pins(ref):
    """Pin name to (x, y) offset, in the symbol's own order."""
    text = symbol_path(ref).read_text()
    kind = re.search(r"type=(\w+)", text).group(1)
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
        x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return kind, pins


def parse(path):
    lines = path.read_text().splitlines()
    header, comments, devices = [], [], []
    name, ports, pininfo = None, [], {}
    joined = []
    for raw in lines:
        if raw.startswith("+"):
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    for line in joined:
        stripped = line.strip()
        if not stripped:
            comments = []
            continue
        if stripped.upper().startswith("*.PININFO"):
            for item in stripped.split()[1:]:
                pin, direction = item.split(":")
                pininfo[pin] = direction.upper()
            continue
        if stripped.startswith("*"):
            text = stripped.lstrip("*").strip()
            if name is None:
                header.append(stripped)
            elif text and not set(text) <= set("-="):
                comments.append(text)
            continue
        words = stripped.split()
        key = words[0].lower()
        if key == ".subckt":
            name, ports = words[1], words[2:]
            comments = []
        elif key == ".ends":
            break
        elif key.startswith("."):
            raise SystemExit(f"cir2sch: {path.name}: unsupported line {stripped}")
        else:
            devices.append((words, comments))
            comments = []
    if name is None:
        raise SystemExit(f"cir2sch: {path.name}: no .subckt")
    missing = [p for p in ports if p not in pininfo]
    if missing:
        raise SystemExit(f"cir2sch: {path.name}: no *.PININFO for {missing}")
    return name, ports, pininfo, header, devices


def instance(words):
    """Symbol, attributes and pin nets of one device line."""
    ref = words[0]
    nets, params = [], {}
    model = None
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        elif model is None and ref[0] in "Xx":
            nets.append(word)
        else:
            nets.append(word)
    if ref[0] in "Cc":
        value = nets.pop()
        sym = "devices/capa.sym"
        attrs = {"name": ref, "value": value, "m": "1"}
        return sym, attrs, dict(zip(["p", "m"], nets))
    model = nets.pop()
    if model in SYMBOLS:
        sym = SYMBOLS[model]
        kind, pins = symbol_pins(sym)
        order = list(pins)
        attrs = {"name": ref[1:], "model": model.replace("sky130_fd_pr__", ""), "spiceprefix": "X"}
        if kind in ("nmos", "pmos"):
            attrs.update({"sa": "0", "sb": "0", "sd": "0", "mult": "1"})
        if kind == "capacitor":
            attrs["MF"] = "1"
        if kind == "high_precision_poly_resistor":
            attrs["mult"] = "1"
        for key, value in params.items():
            attrs[{"l": "L", "w": "W"}.get(key, key)] = value
        if kind in ("nmos", "pmos"):
            for key in ("nrd", "nrs"):
                attrs.setdefault(key, f"{0.29 / float(attrs['W']):.4g}")
        return sym, attrs, dict(zip(order, nets))
    sym = f"{model}.sym"
    _, pins = symbol_pins(sym)
    if params:
        raise SystemExit(f"cir2sch: {ref}: parameters on an own subcircuit")
    return sym, {"name": ref}, dict(zip(pins, nets))


def attr_text(attrs):
    return " ".join(f"{k}={v}" for k, v in attrs.items())


def write_symbol(name, ports, pininfo, description):
    left = [p for p in ports if pininfo[p] == "I"]
    right = [p for p in ports if pininfo[p] != "I"]
    rows = max(len(left), len(right), 1)
    height = 20 * rows + 20
    out = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -120 -20 120 -20 {{}}",
        f"L 4 -120 {height - 20} 120 {height - 20} {{}}",
        f"L 4 -120 -20 -120 {height - 20} {{}}",
        f"L 4 120 -20 120 {height - 20} {{}}",
    ]
    direction = {"I": "in", "O": "out", "B": "inout"}
    body = []
    for port in ports:
        if port in left:
            y = 20 * left.index(port)
            body.append(f"B 5 -142.5 {y - 2.5} -137.5 {y + 2.5} {{name={port} dir={direction[pininfo[port]]}}}")
            body.append(f"L 4 -140 {y} -120 {y} {{}}")
            body.append(f"T {{{port}}} -115 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            y = 20 * right.index(port)
            body.append(f"B 5 137.5 {y - 2.5} 142.5 {y + 2.5} {{name={port} dir={direction[pininfo[port]]}}}")
            body.append(f"L 4 120 {y} 140 {y} {{}}")
            body.append(f"T {{{port}}} 115 {y - 6} 0 1 0.2 0.2 {{}}")
    out += body
    out.append(f"T {{@symname}} -115 {height - 15} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -115 -40 0 0 0.25 0.25 {{}}")
    (ROOT / "xschem" / f"{name}.sym").write_text("\n".join(out) + "\n")


def write_schematic(name, ports, pininfo, header, devices):
    out = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    banner = "\n".join(h.lstrip("*").strip() for h in header if h.lstrip("*").strip(" =-"))
    banner += f"\nGenerated by tools/cir2sch.py from cells/{name}.cir"
    out.append(f"T {{{banner}}} 0 -420 0 0 0.4 0.4 {{}}")

    pin_symbol = {"I": "devices/ipin.sym", "O": "devices/opin.sym", "B": "devices/iopin.sym"}
    for index, port in enumerate(ports):
        x = 160 * (index % 8)
        y = -220 + 60 * (index // 8)
        out.append(f"C {{{pin_symbol[pininfo[port]]}}} {x} {y} 0 0 {{name=p{index} lab={port}}}")

    labels = 0
    for index, (words, comments) in enumerate(devices):
        sym, attrs, nets = instance(words)
        _, pins = symbol_pins(sym)
        x = GRID_X * (index % COLUMNS)
        y = GRID_Y * (index // COLUMNS)
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attr_text(attrs)}}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            labels += 1
            flip = 1 if px < 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{labels} lab={net}}}")
        if comments:
            note = "\n".join(comments)
            out.append(f"T {{{note}}} {x - 60} {y + 50} 0 0 0.18 0.18 {{layer=8}}")
    (ROOT / "xschem" / f"{name}.sch").write_text("\n".join(out) + "\n")


def main(argv):
    for arg in argv:
        path = Path(arg)
        name, ports, pininfo, header, devices = parse(path)
        if name != path.stem:
            raise SystemExit(f"cir2sch: {path.name} holds {name}")
        write_symbol(name, ports, pininfo, header)
        write_schematic(name, ports, pininfo, header, devices)


if __name__ == "__main__":
    main(sys.argv[1:])
