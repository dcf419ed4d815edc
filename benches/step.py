# ============================================================================
# step.py    LP level through a square wave and the outputs at rest after it
# ============================================================================
import os
import sys
from pathlib import Path

from command import ROOT

sys.path.insert(0, str(ROOT / "python"))

from ramuf.settling import window_mean
from ramuf.spicedata import read_raw
from ramuf.transfer import level_error_db
from ramuf.worst import highest

OUTPUTS = ("lp", "hp", "bp", "bs", "ap")
T0 = 10e-6
THALF = 50e-6
HALVES = 8
WINDOW = 2e-6

plot = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "step.raw").plot("tran")
time = plot.scale.real


def voltage(node):
    return plot[f"v({node})"].real


def level(node, stop):
    return window_mean(time, voltage(node) - voltage("vcm"), stop - WINDOW, stop)


back = T0 + HALVES * THALF
if time[-1] < back + 100e-6:
    sys.exit(f"run ends {time[-1] * 1e6:.0f} us, too short to judge the return to rest")

# Operating point before the first edge
rest = {output: level(output, T0) for output in OUTPUTS}

# LP at the end of each half period against the input level
errors = {}
for half in range(HALVES):
    stop = T0 + (half + 1) * THALF
    error = level_error_db(level("lp", stop) - rest["lp"], level("vin", stop))
    errors[f"half period {half + 1}"] = abs(error)
    print(f"# half period {half + 1}: LP {level('lp', stop) * 1e3:+8.2f} mV, "
          f"input {level('vin', stop) * 1e3:+8.2f} mV, {error:+.2f} dB")

# Swing of the integrating nodes and of HP's z over the whole run
for node in ("xdut.x1", "xdut.x2", "xdut.z_hp"):
    value = voltage(node)
    print(f"# {node}: {value.min():.3f} to {value.max():.3f} V")

# Outputs at rest after VIN returns to VCM
offsets = {}
for output in OUTPUTS:
    offset = level(output, time[-1]) - rest[output]
    offsets[output] = abs(offset)
    print(f"# {output}: {offset * 1e3:+.2f} mV from its operating point")
furthest = highest(offsets)
largest = highest(errors)
print(f"# {furthest.name} is furthest from its operating point at the end, LP is furthest off at {largest.name}")
print(f"lp_level_db = {largest.value:.3f}")
print(f"offset_mv = {furthest.value * 1e3:.2f}")
