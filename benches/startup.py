# ============================================================================
# startup.py    Settling time after power-up, both VCM orders
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.settling import settle_time, window_mean
from ramuf.spicedata import read_raw

OUTPUTS = ("lp", "hp", "bp", "bs", "ap")
BAND = 20e-3
SEGMENT = 50e-6
DRIFT = 1e-3
ORDERS = {"vcm_first": "startup_vcm_first.raw", "vcm_with": "startup_vcm_with.raw"}


folder = Path(os.environ["SIGNOFF_DIR"])
worst = None
failures = []

for order, name in ORDERS.items():
    plot = read_raw(folder / name).plot("tran")
    time = plot.scale.real
    vdd = plot["v(vdd)"].real
    end = time[-1]

    # VDD at 90 %
    above = np.flatnonzero(vdd >= 0.9 * vdd[-1])
    first = above[0]
    t90 = np.interp(0.9 * vdd[-1], vdd[first - 1 : first + 1], time[first - 1 : first + 1])
    if end < t90 + 3 * SEGMENT:
        failures.append(f"{order}: run ends {end * 1e6:.0f} us, too short to judge settling")
        continue

    # Operating point and drift at the end of the run
    settled = t90
    for output in OUTPUTS:
        value = plot[f"v({output})"].real
        previous = window_mean(time, value, end - 2 * SEGMENT, end - SEGMENT)
        final = window_mean(time, value, end - SEGMENT, end)
        drift = final - previous
        if abs(drift) > DRIFT:
            failures.append(f"{order}: {output} still moving, {drift * 1e3:+.2f} mV over the last {SEGMENT * 1e6:.0f} us")
            continue
        crossing = settle_time(time, value, final, t90, BAND)
        if crossing is None:
            failures.append(f"{order}: {output} outside the band at the end of the run")
            continue
        settled = max(settled, crossing)
        print(f"# {order} {output}: {final:.4f} V, drift {drift * 1e3:+.3f} mV")

    settle = (settled - t90) * 1e6
    print(f"# {order}: VDD at 90 % at {t90 * 1e6:.2f} us, settled {settle:.1f} us later")
    worst = settle if worst is None else max(worst, settle)

if failures:
    for failure in failures:
        print(failure, file=sys.stderr)
    sys.exit(1)

print(f"settle_us = {worst:.2f}")
