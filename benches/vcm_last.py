# ============================================================================
# vcm_last.py    Settling and floating-gate offset after a late VCM
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from command import ROOT, floating_gates

sys.path.insert(0, str(ROOT / "python"))

from ramuf.settling import settle_time, window_mean
from ramuf.spicedata import read_raw
from ramuf.worst import highest

OUTPUTS = ("lp", "hp", "bp", "bs", "ap")
BAND = 20e-3
SEGMENT = 50e-6
DRIFT = 1e-3

plot = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "vcm_last.raw").plot("tran")
time = plot.scale.real
end = time[-1]


def voltage(node):
    return plot[f"v({node})"].real


def final(node):
    return window_mean(time, voltage(node), end - SEGMENT, end)


# Reset release at the RST_N pin
reset = voltage("rst_n")
half = 0.5 * voltage("vdd")[-1]
rising = np.flatnonzero((reset[:-1] < half) & (reset[1:] >= half))
if len(rising) != 1:
    sys.exit(f"RST_N crosses {half:.2f} V upward {len(rising)} times, expected once")
index = rising[0]
release = np.interp(half, reset[index : index + 2], time[index : index + 2])
vcm_end = window_mean(time, voltage("vcm"), end - SEGMENT, end)
vcm_ready = time[np.flatnonzero(np.abs(voltage("vcm") - vcm_end) > 1e-3)[-1] + 1]
print(f"# VCM within 1 mV at {vcm_ready * 1e6:.1f} us, RST_N released at {release * 1e6:.2f} us")
if end < release + 3 * SEGMENT:
    sys.exit(f"run ends {end * 1e6:.0f} us, too short to judge settling")

# Outputs after release
failures = []
crossings = {}
for output in OUTPUTS:
    value = voltage(output)
    level = final(output)
    drift = level - window_mean(time, value, end - 2 * SEGMENT, end - SEGMENT)
    if abs(drift) > DRIFT:
        failures.append(f"{output} still moving, {drift * 1e3:+.2f} mV over the last {SEGMENT * 1e6:.0f} us")
        continue
    crossing = settle_time(time, value, level, release, BAND)
    if crossing is None:
        failures.append(f"{output} outside the band at the end of the run")
        continue
    crossings[output] = crossing
    print(f"# {output}: {level:.4f} V, drift {drift * 1e3:+.3f} mV")

# Floating gates against the mean of their inputs
offsets = {}
for label, gate, inputs in floating_gates():
    offset = final(gate) - 0.5 * (final(inputs[0]) + final(inputs[1]))
    print(f"# {label}: {offset * 1e3:+.2f} mV")
    offsets[label] = abs(offset)

if failures:
    for failure in failures:
        print(failure, file=sys.stderr)
    sys.exit(1)

last = highest(crossings)
largest = highest(offsets)
print(f"# {last.name} settles last, gate {largest.name} has the largest offset")
print(f"settle_us = {(last.value - release) * 1e6:.2f}")
print(f"fg_offset_mv = {largest.value * 1e3:.2f}")
