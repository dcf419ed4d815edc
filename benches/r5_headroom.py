# ============================================================================
# r5_headroom.py    Least Vds - Vdsat of the DDTA's saturated devices
# ============================================================================
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.ngspice import SimulationError, solved_log
from ramuf.worst import worst

PEAKS = 4
DUT = "xdut."
RAIL_V = 0.01
OFF_A = 1e-9


def fail(message):
    print(f"r5_headroom: {message}", file=sys.stderr)
    sys.exit(1)


def devices(text):
    """Full name and terminals of every MOS instance, from the expanded listing."""
    found = {}
    for match in re.finditer(r"^\s*\d+ : (m\.\S+) (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        name, drain, gate, source, bulk = match.groups()
        found[name] = (drain, gate, source, bulk)
    if not found:
        fail("the log holds no expanded MOS instance")
    return found


def operating_points(text):
    blocks = re.findall(r"^# operating point: (.*?)\n(.*?)^# end of operating point", text, re.M | re.S)
    if len(blocks) != PEAKS:
        fail(f"the log holds {len(blocks)} operating points, not {PEAKS}")
    return blocks


def node_voltages(block):
    voltages = {"0": 0.0, "gnd": 0.0}
    for name, value in re.findall(r"^(\S+) = (\S+)$", block, re.M):
        if "#" not in name and not name.startswith("@"):
            voltages[name.lower()] = float(value)
    return voltages


def device_table(block, order):
    """show prints the instances in the reverse of the listing's order, names cut short."""
    names, rows = [], {}
    for line in block.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names += words[1:]
        elif words[0] in ("vds", "vgs", "vdsat", "id"):
            rows.setdefault(words[0], []).extend(float(word) for word in words[1:])
    expected = order[::-1]
    if len(names) != len(expected):
        fail(f"show printed {len(names)} MOS instances, the listing holds {len(expected)}")
    for short, full in zip(names, expected):
        if not full.startswith(short):
            fail(f"show's {short} does not match the listing's {full}")
    for key in ("vds", "vgs", "vdsat", "id"):
        if len(rows.get(key, [])) != len(expected):
            fail(f"show printed {len(rows.get(key, []))} values of {key}")
    return {full: {key: rows[key][index] for key in rows} for index, full in enumerate(expected)}


def triode_by_design(name, terminals, values, voltages, lower_halves):
    """Switches, cut-off devices and the lower device of a series pair, judged by terminals and bias."""
    _, gate, _, _ = terminals
    vgate = voltages.get(gate)
    if vgate is None:
        fail(f"no voltage for the gate node {gate} of {name}")
    if abs(vgate - voltages["0"]) < RAIL_V or abs(vgate - voltages["vdd"]) < RAIL_V:
        return "switch"
    # Cut off by current, not by terminals: the extraction may swap drain and
    # source, which shows a diode's gate on its source.
    if abs(values["id"]) < OFF_A:
        return "off"
    if name in lower_halves:
        return "series"
    return None


def lower_halves(voltages):
    """The device nearer its bulk in each pair that shares a gate and an otherwise unused node."""
    found = set()
    for node, pair in series_nodes.items():
        def far_from_bulk(name):
            drain, _, source, bulk = listing[name]
            far = source if drain == node else drain
            return abs(voltages[far] - voltages[bulk])
        found.add(min(pair, key=far_from_bulk))
    return found


try:
    text = solved_log(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
except SimulationError as exc:
    fail(str(exc))
listing = devices(text)
order = list(listing)

# Inner nodes of a stack of two devices that share one gate: the pair is one
# long device, and its lower half runs in triode by design.
attached = {}
for name, (drain, gate, source, bulk) in listing.items():
    attached.setdefault(drain, []).append((name, gate))
    attached.setdefault(source, []).append((name, gate))
gated = {gate for _, gate, _, _ in listing.values()}
series_nodes = {}
for node, uses in attached.items():
    names = {name for name, _ in uses}
    gates = {gate for _, gate in uses}
    if len(uses) == 2 and len(names) == 2 and len(gates) == 1 and node not in gated:
        series_nodes[node] = sorted(names)

margins = {}
skipped = {"switch": 0, "off": 0, "series": 0}
for condition, block in operating_points(text):
    voltages = node_voltages(block)
    if "vdd" not in voltages:
        fail("the log holds no voltage for vdd")
    table = device_table(block, order)
    halves = lower_halves(voltages)
    for name, terminals in listing.items():
        if not name.startswith("m." + DUT):
            continue
        values = table[name]
        kind = triode_by_design(name, terminals, values, voltages, halves)
        if kind:
            skipped[kind] += 1
            continue
        margin = 1e3 * (abs(values["vds"]) - abs(values["vdsat"]))
        key = f"{name} at {condition}"
        if key in margins:
            fail(f"{key} judged twice")
        margins[key] = margin

if not margins:
    fail("no DDTA device was judged")
least = worst(margins, min=0)
judged = len(margins) // PEAKS
print(f"# {judged} devices judged at each of {PEAKS} operating points; left out as switches "
      f"{skipped['switch'] // PEAKS}, off {skipped['off'] // PEAKS}, lower of a series pair {skipped['series'] // PEAKS}")
# The extraction renumbers devices, so each is named with its terminals too.
def described(key):
    name = key.split(" at ")[0]
    drain, gate, source, _ = listing[name]
    return f"{key} (d {drain}, g {gate}, s {source})"


for key, value in sorted(margins.items(), key=lambda item: item[1])[:12]:
    print(f"# {value:9.1f} mV  {described(key)}")
print(f"# least margin in {described(least.name)}")
print(f"sat_margin_mv = {least.value:.2f}")
