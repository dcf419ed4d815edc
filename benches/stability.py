#!/usr/bin/env python3
# ============================================================================
# stability.py    Loop phase margins of the five DDTAs in the filter
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.loop import LoopError, double_injection, phase_margin
from ramuf.ngspice import SimulationError, run_ngspice
from ramuf.spicedata import SpiceDataError, read_raw

DDTA_NETLIST = ROOT / "build" / "ramuf_ddta.spice"
FILTER_NETLIST = ROOT / "spice" / "ramuf.spice"
BLOCKS = ROOT / "benches" / "stability.inc"
SUPPLIES = ROOT / "benches" / "supplies.inc"

# Sweep
POINTS_PER_DECADE = 40
START_HZ = 10
STOP_HZ = 1e9

# loop: leaf cell, its feedback pin, the leaf pin that drives the wire, probe net
LOOPS = {
    "dda":      ("ramuf_ddta_input",    "YF",  ("ramuf_ddta_classab", "Z"),    "Z_YF"),
    "follower": ("ramuf_ddta_follower", "INN", ("ramuf_ddta_follower", "OUT"), "W_INN"),
    "vtoi":     ("ramuf_ddta_vtoi",     "FB",  ("ramuf_ddta_vtoi", "F"),       "F_FB"),
}
MIN_DC_GAIN_DB = 6


class BenchError(RuntimeError):
    pass


# ============================================================================
# Netlist handling
# ============================================================================


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc.strerror or exc}") from None


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name, source):
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.upper() for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise BenchError(f"{source} holds no subcircuit {name}")


def probed_ddta(ddta_text, leaf_ports):
    """ramuf_ddta with a zero-volt probe and a current injection on each loop wire."""
    lines = logical_lines(ddta_text)
    start = [i for i, line in enumerate(lines) if re.match(r"\s*\.subckt\s+ramuf_ddta\s", line, re.I)]
    if len(start) != 1:
        raise BenchError(f"{DDTA_NETLIST} holds {len(start)} subcircuits ramuf_ddta, not one")
    end = next((i for i in range(start[0], len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise BenchError(f"{DDTA_NETLIST}: ramuf_ddta has no .ends")

    # instances of each leaf
    instances = {}
    for index in range(start[0] + 1, end):
        words = lines[index].split()
        if words and words[0][0].lower() == "x":
            instances.setdefault(words[-1].lower(), []).append(index)

    def pin_net(cell, pin):
        where = instances.get(cell.lower(), [])
        if len(where) != 1:
            raise BenchError(f"ramuf_ddta holds {len(where)} instances of {cell}, not one")
        ports = leaf_ports[cell]
        words = lines[where[0]].split()
        pins = words[1:-1]
        if len(pins) != len(ports):
            raise BenchError(f"ramuf_ddta: {words[0]} has {len(pins)} pins, {cell} has {len(ports)}")
        return where[0], ports.index(pin) + 1, pins[ports.index(pin)]

    probes = []
    nets = {}
    for loop, (cell, feedback_pin, (driver_cell, driver_pin), probe_net) in LOOPS.items():
        index, position, net = pin_net(cell, feedback_pin)
        _, _, driven = pin_net(driver_cell, driver_pin)
        if net.upper() != driven.upper():
            raise BenchError(
                f"ramuf_ddta: {cell} pin {feedback_pin} is on {net}, not on {driven} "
                f"driven by {driver_cell} pin {driver_pin}"
            )
        words = lines[index].split()
        words[position] = probe_net
        lines[index] = " ".join(words)
        probes.append(f"Vloop_{loop} {probe_net} {net} dc 0 ac 0")
        probes.append(f"Iloop_{loop} 0 {probe_net} dc 0 ac 0")
        nets[loop] = net.lower()

    body = lines[start[0] : end] + ["* loop probes"] + probes + [lines[end]]
    return "\n".join(body) + "\n", nets


def ddta_instances(text, source):
    names = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() == "ramuf_ddta":
            names.append(words[0].lower())
    if len(names) != 5:
        raise BenchError(f"{source} holds {len(names)} DDTAs, not five")
    return names


# ============================================================================
# Deck
# ============================================================================


def circuit(title, header, cells, probed_path, vdd):
    supplies = read_text(SUPPLIES)
    if "{vdd}" not in supplies:
        raise BenchError(f"{SUPPLIES} no longer sets the supply from {{vdd}}")
    supplies = supplies.replace("{vdd}", vdd)
    return "\n".join(
        [
            "* " + "=" * 76,
            f"* {title}",
            "* " + "=" * 76,
            f".include {header}",
            f".include {cells}",
            f".include {probed_path}",
            read_text(BLOCKS),
            supplies,
            "VIN  vin_src 0 dc {vcm} ac 0",
            "VRST rst_src 0 " + vdd,
            "",
        ]
    )


def operating_point_deck(netlist):
    return netlist + "\n".join([".control", "op", "write op.raw all", ".endc", ".end", ""])


def loop_deck(netlist, nodesets, instances):
    saves = []
    runs = []
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ:g}"
    for instance in instances:
        for loop, (_, _, _, probe_net) in LOOPS.items():
            source = f"v.{instance}.vloop_{loop}"
            injection = f"i.{instance}.iloop_{loop}"
            probe_node = f"{instance}.{probe_net.lower()}"
            tag = f"{loop}_{instance[1:]}"
            saves += [probe_node, f"{source}#branch"]
            runs += [
                f"alter @{source}[acmag]=1",
                sweep,
                f"let vb = v({probe_node})",
                f"write {tag}_v.raw vb",
                f"alter @{source}[acmag]=0",
                f"alter @{injection}[acmag]=1",
                sweep,
                f"let ip = i({source})",
                f"write {tag}_i.raw ip",
                f"alter @{injection}[acmag]=0",
            ]
    return netlist + "\n".join(
        [
            "* operating point found by the first deck",
            *nodesets,
            "",
            ".control",
            "save " + " ".join(saves),
            *runs,
            ".endc",
            ".end",
            "",
        ]
    )


# ============================================================================
# Loop gain and margin
# ============================================================================


def only_vector(plot):
    if len(plot.names) != 2:
        raise BenchError(f"{plot.path}: expected one vector besides frequency, found {', '.join(plot.names)}")
    return plot[plot.names[1]]


def settled_by_transient(result):
    if re.search(r"transient op", result.log_text, re.I):
        raise BenchError(f"{result.log}: the operating point came from a transient, not a DC solution")


def loop_gain(folder, tag):
    """Return ratio T of one loop from its voltage and current runs."""
    voltage = read_raw(folder / f"{tag}_v.raw").plot("ac")
    current = read_raw(folder / f"{tag}_i.raw").plot("ac")
    freq = voltage.scale.real
    if len(freq) != len(current.scale) or not np.allclose(freq, current.scale.real):
        raise BenchError(f"{tag}: the two runs have different frequency points")
    try:
        return freq, double_injection(only_vector(voltage), only_vector(current))
    except LoopError as exc:
        raise BenchError(f"{tag}: {exc}") from None


def margin(tag, freq, gain):
    try:
        phase, crossing = phase_margin(freq, gain, MIN_DC_GAIN_DB)
    except LoopError as exc:
        raise BenchError(f"{tag}: {exc}") from None
    return phase, crossing, 20 * np.log10(abs(gain[0]))


# ============================================================================
# Main
# ============================================================================


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set") from None
    for path in (header, cells, DDTA_NETLIST, FILTER_NETLIST, BLOCKS, SUPPLIES):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    try:
        float(vdd)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {vdd!r}") from None

    # Probed DDTA
    cell_text = read_text(cells)
    leaf_ports = {}
    for cell, _, (driver_cell, _), _ in LOOPS.values():
        for name in (cell, driver_cell):
            leaf_ports[name] = subckt_ports(cell_text, name, cells)
    probed_path = folder / "ramuf_ddta_probed.spice"
    probed_text, nets = probed_ddta(read_text(DDTA_NETLIST), leaf_ports)
    probed_path.write_text(probed_text)
    instances = ddta_instances(read_text(BLOCKS), BLOCKS)
    if sorted(instances) != sorted(ddta_instances(read_text(FILTER_NETLIST), FILTER_NETLIST)):
        raise BenchError(f"the DDTAs of {BLOCKS} are not those of {FILTER_NETLIST}")

    # Operating point
    netlist = circuit("stability_op.sp    Operating point of the probed DDTAs", header, cells, probed_path, vdd)
    result = run_ngspice(operating_point_deck(netlist), folder, "stability_op.sp", "stability_op.log", ["op.raw"])
    settled_by_transient(result)
    op = read_raw(folder / "op.raw").plot(0)
    for instance in instances:
        levels = " ".join(
            f"{nets[loop]}={op[f'v({instance}.{LOOPS[loop][3].lower()})'].real[0]:.3f}" for loop in LOOPS
        )
        print(f"# op {instance}: {levels} V")

    # Loop gains
    # Every ac analysis solves the operating point again, and from scratch the
    # deck needs gmin stepping, so each run starts from the first deck's answer.
    nodesets = [
        f".nodeset {name}={op[name].real[0]:.9g}"
        for name in op.names
        if name.lower().startswith("v(") and "#" not in name
    ]
    if not nodesets:
        raise BenchError(f"{folder / 'op.raw'} holds no node voltages")
    netlist = circuit("stability_ac.sp    Loop gains of the probed DDTAs", header, cells, probed_path, vdd)
    tags = [f"{loop}_{instance[1:]}_{run}.raw" for loop in LOOPS for instance in instances for run in "vi"]
    result = run_ngspice(loop_deck(netlist, nodesets, instances), folder, "stability_ac.sp", "stability_ac.log", tags)
    settled_by_transient(result)

    # Margins
    results = {loop: {} for loop in LOOPS}
    failures = []
    for loop in LOOPS:
        for instance in instances:
            tag = f"{loop}_{instance[1:]}"
            try:
                freq, gain = loop_gain(folder, tag)
                results[loop][instance] = margin(tag, freq, gain)
            except BenchError as exc:
                failures.append(str(exc))
    # Figures
    for loop in LOOPS:
        for instance, (phase_margin, crossing, dc_db) in results[loop].items():
            name = instance[1:]
            print(f"# {loop} {name}: T {dc_db:.1f} dB at {START_HZ} Hz")
            print(f"pm_{loop}_{name}_deg = {phase_margin:.2f}")
            print(f"ugf_{loop}_{name}_mhz = {crossing / 1e6:.4f}")
    for loop in LOOPS:
        if len(results[loop]) != len(instances):
            continue
        worst = min(instances, key=lambda instance: results[loop][instance][0])
        print(f"# least {loop} margin in {worst}")
        print(f"pm_{loop}_deg = {results[loop][worst][0]:.2f}")
    for message in failures:
        print(f"stability: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SimulationError, SpiceDataError, OSError) as exc:
        print(f"stability: {exc}", file=sys.stderr)
        sys.exit(1)
