# ============================================================================
# stability.py    Phase margins of the DDTA loops from closed-loop responses
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.loop import LoopError, follower_loop_gain, phase_margin, vtoi_closed_loop
from ramuf.ngspice import check_operating_point
from ramuf.spicedata import read_raw
from ramuf.worst import lowest

FILTER = ROOT / "benches" / "stability.inc"
MACRO = ROOT / "spice" / "ramuf.spice"

# Margins are judged from 1 MHz, where every loop still has 20 dB or more, to
# 100 MHz. Lower down the injection runs round the biquad, which cancels the
# DDA's input near fo, and H comes so close to 1 that a mismatch of the
# MI-MOST input couplings of a few parts in 1e4 decides T = H / (1 - H).
# Above the band the loops are far below unity and H is parasitic
# feedthrough, not loop gain.
BAND_START_HZ = 1e6
BAND_STOP_HZ = 100e6
MIN_GAIN_DB = 10
MAX_START_LAG_DEG = 135

# A follower with no pin capacitance crosses unity above 100 MHz, so its
# band runs to the sweep's end.
FOLLOWER_BAND_STOP_HZ = 1e9

# Follower runs: one folder at each supply end, one raw at each of the
# deck's pin capacitances, each beside the pin's 1 Mohm
SUPPLIES = ("1.62", "1.98")
LOADS = ("0", "0.2p", "0.5p", "1p", "2p", "5p")

# V-to-I node that the loop senses, as the netlist names it inside the DDTA
SENSE = "xvi_sense"


def fail(message):
    print(f"stability: {message}", file=sys.stderr)
    sys.exit(1)


def ddta_definition(netlist):
    """(ports, body lines) of ramuf_ddta in the netlist that the run simulates."""
    ports, body = None, []
    for line in netlist.read_text().lower().splitlines():
        words = line.split()
        if ports is None:
            if len(words) > 2 and words[0] == ".subckt" and words[1] == "ramuf_ddta":
                ports = words[2:]
        elif words[:1] == [".ends"]:
            return ports, body
        else:
            body.append(line)
    fail(f"{netlist} holds no complete subcircuit ramuf_ddta")


def instances(ports):
    found = {}
    for line in FILTER.read_text().splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and words[-1] == "ramuf_ddta":
            if len(words) != len(ports) + 2:
                fail(f"{FILTER}: {words[0]} has {len(words) - 2} pins, ramuf_ddta has {len(ports)}")
            found[words[0][1:]] = dict(zip(ports, words[1:-1]))
    if len(found) != 5:
        fail(f"{FILTER} holds {len(found)} DDTAs, not five")
    return found


def elements(lines, supplies):
    """Instance and wire-load lines, lower case, with the supply nets renamed."""
    found = set()
    for line in lines:
        words = [supplies.get(word, word) for word in line.lower().split()]
        if words and (words[0].startswith("x") or words[0].startswith("cw_")):
            found.add(" ".join(words))
    return found


def check_filter_copy(ports):
    """stability.inc must be the filter of spice/ramuf.spice but for its y3 injections."""
    text = MACRO.read_text().lower()
    body = text[text.index(".subckt ramuf "):text.index(".ends ramuf")].splitlines()[1:]
    macro = elements(body, {"vss": "0"})
    copy = set()
    for line in elements(FILTER.read_text().splitlines(), {}):
        words = line.split()
        if words[-1] == "ramuf_ddta":
            words[1 + ports.index("y3")] = "vcm"
        copy.add(" ".join(words))
    if macro != copy:
        differ = sorted(macro ^ copy)
        fail(f"{FILTER} is no longer the filter of {MACRO} with y3 injections: {differ[0]} and {len(differ) - 1} more")


def node(plot, name):
    key = f"v({name})"
    if key not in plot.names:
        fail(f"{plot.path} has no {key}")
    return plot[key]


def margin(tag, freq, closed_loop, stop=BAND_STOP_HZ):
    band = (freq >= BAND_START_HZ) & (freq <= stop)
    try:
        gain = follower_loop_gain(closed_loop[band])
        return phase_margin(freq[band], gain, MIN_GAIN_DB, MAX_START_LAG_DEG)
    except LoopError as exc:
        fail(f"{tag}: {exc}")


folder = Path(os.environ["SIGNOFF_DIR"])
check_operating_point(folder / "run.log")
ports, body = ddta_definition(Path(os.environ["SIGNOFF_NETLIST"]))
check_filter_copy(ports)

# V-to-I loop form, from the netlist
sensed = any(SENSE in re.split(r"[\s=]+", line) for line in body)
if sensed:
    print(f"# V-to-I loop from (V(F) - V({SENSE}))/(V(z) - V(VCM)), the netlist has the sense node")
else:
    print(f"# V-to-I loop from V(F)/V(z), the netlist has no node {SENSE}")
results = {"dda": {}, "follower": {}, "vtoi": {}}

for name, pins in instances(ports).items():
    plot = read_raw(folder / f"stability_{name}.raw").plot("ac")
    freq = plot.scale.real

    # DDA, z = y1 - y2 + y3
    inputs = node(plot, pins["y1"]) - node(plot, pins["y2"]) + node(plot, pins["y3"])
    z = node(plot, pins["z"])
    results["dda"][name] = margin(f"dda {name}", freq, z / inputs)

    # w follower
    results["follower"][name] = margin(f"follower {name}", freq, node(plot, pins["w"]) / z,
                                       FOLLOWER_BAND_STOP_HZ)

    # V-to-I loop, only where o feeds a capacitor node
    if pins["o"] != "vcm":
        f = node(plot, f"x{name}.f")
        try:
            if sensed:
                closed = vtoi_closed_loop(f, z, node(plot, f"x{name}.{SENSE}"), node(plot, "vcm"))
            else:
                closed = vtoi_closed_loop(f, z)
        except LoopError as exc:
            fail(f"vtoi {name}: {exc}")
        results["vtoi"][name] = margin(f"vtoi {name}", freq, closed)

# Followers over the supply ends and pin loads; each case is named
# instance@supply/load, and the least of all sets the follower figure.
pins_of = instances(ports)
for supply in SUPPLIES:
    check_operating_point(folder / f"vdd_{supply}" / "run.log")
    for load in LOADS:
        path = folder / f"vdd_{supply}" / f"follower_{load}.raw"
        if not path.is_file():
            fail(f"the follower deck left no {path}")
        plot = read_raw(path).plot("ac")
        freq = plot.scale.real
        for name, pins in pins_of.items():
            tag = f"{name}@{supply}V/{load}F"
            closed = node(plot, pins["w"]) / node(plot, pins["z"])
            results["follower"][tag] = margin(f"follower {tag}", freq, closed, FOLLOWER_BAND_STOP_HZ)

for loop, margins in results.items():
    for name, (phase, crossing) in margins.items():
        if "@" in name:
            print(f"# {loop} {name}: {phase:.2f} deg at {crossing / 1e6:.2f} MHz")
            continue
        print(f"pm_{loop}_{name}_deg = {phase:.2f}")
        print(f"ugf_{loop}_{name}_mhz = {crossing / 1e6:.4f}")
for loop, margins in results.items():
    if not margins:
        fail(f"no {loop} loop was judged")
    least = lowest({name: phase for name, (phase, _) in margins.items()})
    print(f"# least {loop} margin in x{least.name}")
    print(f"pm_{loop}_deg = {least.value:.2f}")
