# ============================================================================
# stability.py    Phase margins of the DDTA loops from closed-loop responses
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.loop import LoopError, follower_loop_gain, phase_margin
from ramuf.ngspice import check_operating_point
from ramuf.spicedata import read_raw

DDTA_NETLIST = ROOT / "build" / "ramuf_ddta.spice"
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


def fail(message):
    print(f"stability: {message}", file=sys.stderr)
    sys.exit(1)


def ddta_ports():
    for line in DDTA_NETLIST.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "ramuf_ddta":
            return [word.lower() for word in words[2:]]
    fail(f"{DDTA_NETLIST} holds no subcircuit ramuf_ddta")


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


def margin(tag, freq, closed_loop):
    band = (freq >= BAND_START_HZ) & (freq <= BAND_STOP_HZ)
    try:
        gain = follower_loop_gain(closed_loop[band])
        return phase_margin(freq[band], gain, MIN_GAIN_DB, MAX_START_LAG_DEG)
    except LoopError as exc:
        fail(f"{tag}: {exc}")


folder = Path(os.environ["SIGNOFF_DIR"])
check_operating_point(folder / "run.log")
ports = ddta_ports()
check_filter_copy(ports)
results = {"dda": {}, "follower": {}, "vtoi": {}}

for name, pins in instances(ports).items():
    plot = read_raw(folder / f"stability_{name}.raw").plot("ac")
    freq = plot.scale.real

    # DDA, z = y1 - y2 + y3
    inputs = node(plot, pins["y1"]) - node(plot, pins["y2"]) + node(plot, pins["y3"])
    z = node(plot, pins["z"])
    results["dda"][name] = margin(f"dda {name}", freq, z / inputs)

    # w follower
    results["follower"][name] = margin(f"follower {name}", freq, node(plot, pins["w"]) / z)

    # V-to-I loop, only where o feeds a capacitor node
    if pins["o"] != "vcm":
        results["vtoi"][name] = margin(f"vtoi {name}", freq, node(plot, f"x{name}.f") / z)

for loop, margins in results.items():
    for name, (phase, crossing) in margins.items():
        print(f"pm_{loop}_{name}_deg = {phase:.2f}")
        print(f"ugf_{loop}_{name}_mhz = {crossing / 1e6:.4f}")
for loop, margins in results.items():
    if not margins:
        fail(f"no {loop} loop was judged")
    worst = min(margins, key=lambda name: margins[name][0])
    print(f"# least {loop} margin in x{worst}")
    print(f"pm_{loop}_deg = {margins[worst][0]:.2f}")
