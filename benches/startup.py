# ============================================================================
# startup.py    Settling after power-up against the operating point
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.settling import settle_time
from ramuf.ngspice import check_operating_point
from ramuf.spicedata import read_raw
from ramuf.worst import highest

OUTPUTS = ("lp", "hp", "bp", "bs", "ap")
BAND = 20e-3
ORDERS = {"vcm_first": "startup_vcm_first.raw", "vcm_with": "startup_vcm_with.raw"}

folder = Path(os.environ["SIGNOFF_DIR"])
check_operating_point(folder / "run.log")
op = read_raw(folder / "startup_op.raw").plot(0)
target = {output: op[f"v({output})"].real[0] for output in OUTPUTS}
print("# operating point: " + ", ".join(f"{output} {value:.4f} V" for output, value in target.items()))

settling = {}
failures = []
for order, name in ORDERS.items():
    plot = read_raw(folder / name).plot("tran")
    time = plot.scale.real
    vdd = plot["v(vdd)"].real

    # VDD at 90 %
    above = np.flatnonzero(vdd >= 0.9 * vdd[-1])
    first = above[0]
    t90 = np.interp(0.9 * vdd[-1], vdd[first - 1 : first + 1], time[first - 1 : first + 1])

    # Each output into the band around its operating point
    crossings = {}
    for output in OUTPUTS:
        value = plot[f"v({output})"].real
        crossing = settle_time(time, value, target[output], t90, BAND)
        if crossing is None:
            failures.append(f"{order}: {output} ends at {value[-1]:.4f} V, outside "
                            f"{BAND * 1e3:.0f} mV of its operating point {target[output]:.4f} V")
            continue
        crossings[output] = crossing
        print(f"# {order} {output}: {value[-1]:.4f} V at the end, "
              f"{1e3 * (value[-1] - target[output]):+.2f} mV from the operating point")

    if len(crossings) < len(OUTPUTS):
        continue
    last = highest(crossings)
    settling[order] = (last.value - t90) * 1e6
    print(f"# {order}: VDD at 90 % at {t90 * 1e6:.2f} us, settled {settling[order]:.1f} us later, "
          f"{last.name} last")

if failures:
    for failure in failures:
        print(f"startup: {failure}", file=sys.stderr)
    sys.exit(1)

slowest = highest(settling)
print(f"# slowest order {slowest.name}")
print(f"settle_us = {slowest.value:.2f}")
