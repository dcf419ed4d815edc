# ============================================================================
# vtoi_loop.py    V-to-I loop margin from its closed-loop response
# ============================================================================
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.loop import LoopError, follower_loop_gain, phase_margin
from ramuf.ngspice import SimulationError, check_operating_point
from ramuf.spicedata import read_raw
from ramuf.worst import worst

CODES = (0, 31)

# The loop holds V(F) - V(sense) at V(Z) - V(VCM), so that ratio is its
# closed-loop response H, and T = H / (1 - H). Below 1 MHz H is within a few
# parts in 1e4 of 1 and T is not resolved.
BAND_START_HZ = 1e6
BAND_STOP_HZ = 1e9
MIN_GAIN_DB = 6
MAX_START_LAG_DEG = 135

# F and sense as the schematic and the extraction name them
NODES = {
    "f": ("v(xdut.f)",),
    "sense": ("v(xdut.xvi.sense)", "v(xdut.xvi_sense)"),
    "z": ("v(z)",),
    "vcm": ("v(vcm)",),
}


def fail(message):
    print(f"vtoi_loop: {message}", file=sys.stderr)
    sys.exit(1)


def node(plot, key):
    for name in NODES[key]:
        if name in plot.names:
            return plot[name]
    fail(f"{plot.path} has none of {', '.join(NODES[key])}")


folder = Path(os.environ["SIGNOFF_DIR"])
try:
    check_operating_point(folder / "run.log")
except SimulationError as exc:
    fail(str(exc))

margins = {}
for code in CODES:
    plot = read_raw(folder / f"vtoi_code{code}.raw").plot("ac")
    freq = plot.scale.real
    closed = (node(plot, "f") - node(plot, "sense")) / (node(plot, "z") - node(plot, "vcm"))
    band = (freq >= BAND_START_HZ) & (freq <= BAND_STOP_HZ)
    try:
        phase, crossing = phase_margin(freq[band], follower_loop_gain(closed[band]), MIN_GAIN_DB, MAX_START_LAG_DEG)
    except LoopError as exc:
        fail(f"code {code}: {exc}")
    margins[f"code {code}"] = phase
    print(f"pm_vtoi_code{code}_deg = {phase:.2f}")
    print(f"ugf_vtoi_code{code}_mhz = {crossing / 1e6:.4f}")

least = worst(margins, min=55)
print(f"# least V-to-I margin at {least.name}")
print(f"pm_vtoi_deg = {least.value:.2f}")
