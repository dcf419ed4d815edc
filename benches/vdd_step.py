# ============================================================================
# vdd_step.py    Supply current and settling across supply steps
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.settling import settle_time, window_mean
from ramuf.spicedata import read_raw
from ramuf.worst import highest

OUTPUTS = ("lp", "hp", "bp", "bs", "ap")
BAND = 20e-3
WINDOW = 20e-6
DRIFT = 1e-3


def mean_before(time, value, stop):
    return window_mean(time, value, stop - WINDOW, stop)


folder = Path(os.environ["SIGNOFF_DIR"])
plot = read_raw(folder / "vdd_step.raw").plot("tran")
time = plot.scale.real
vdd = plot["v(vdd)"].real
idd = -plot["i(vdd)"].real
end = time[-1]

# Supply edges, found on the waveform
# An edge starts where VDD leaves a flat level by 1 mV, so a sample late on
# the power-up ramp is never taken for the fall.
high = vdd.max()
top = np.flatnonzero(vdd >= high - 1e-4)[0]
fall = top + np.flatnonzero(vdd[top:] < high - 1e-3)[0]
low = vdd[fall:].min()
bottom = fall + np.flatnonzero(vdd[fall:] <= low + 1e-4)[0]
rise = bottom + np.flatnonzero(vdd[bottom:] > low + 1e-3)[0]
t_fall = time[fall - 1]
t_rise = time[rise - 1]
if not (t_fall + 3 * WINDOW < t_rise and t_rise + 3 * WINDOW < end):
    sys.exit(f"supply edges at {t_fall * 1e6:.1f} and {t_rise * 1e6:.1f} us leave no room to settle")
print(f"# VDD {high:.3f} V, falls to {low:.3f} V at {t_fall * 1e6:.1f} us, rises at {t_rise * 1e6:.1f} us")

# Outputs settled at the end of each phase
failures = []
settle = {"fall": {}, "rise": {}}
for output in OUTPUTS:
    value = plot[f"v({output})"].real
    for step, start, stop in (("fall", t_fall, t_rise), ("rise", t_rise, end)):
        final = mean_before(time, value, stop)
        drift = final - mean_before(time, value, stop - WINDOW)
        if abs(drift) > DRIFT:
            failures.append(f"{output} still moving before the end of the {step} phase, {drift * 1e3:+.2f} mV")
            continue
        settled = settle_time(time, value, final, start, BAND, stop)
        if settled is None:
            failures.append(f"{output} outside the band at the end of the {step} phase")
            continue
        settle[step][output] = settled
        print(f"# {output} after the {step}: {final:.4f} V, drift {drift * 1e3:+.3f} mV")

# Supply current, steady and after each step
reference = read_raw(folder / "vdd_step_low.raw").plot("tran")
ref_time = reference.scale.real
ref_vdd = reference["v(vdd)"].real
if abs(ref_vdd[-1] - low) > 1e-3:
    failures.append(f"reference run ends at {ref_vdd[-1]:.3f} V, not at {low:.3f} V")
idd_low_ref = mean_before(ref_time, -reference["i(vdd)"].real, ref_time[-1])
idd_before = mean_before(time, idd, t_fall)
idd_low = mean_before(time, idd, t_rise)
idd_after = mean_before(time, idd, end)

if failures:
    for failure in failures:
        print(failure, file=sys.stderr)
    sys.exit(1)

fall_last = highest(settle["fall"])
rise_last = highest(settle["rise"])
print(f"# {fall_last.name} settles last after the fall, {rise_last.name} after the rise")
fall_settle = (fall_last.value - t_fall) * 1e6
rise_settle = (rise_last.value - t_rise) * 1e6
print(f"idd_high_ua = {idd_before * 1e6:.2f}")
print(f"idd_low_ua = {idd_low * 1e6:.2f}")
print(f"idd_low_steady_ua = {idd_low_ref * 1e6:.2f}")
print(f"idd_back_ua = {idd_after * 1e6:.2f}")
fall_ratio = idd_low / idd_low_ref
rise_ratio = idd_after / idd_before
print(f"idd_fall_ratio = {fall_ratio:.4f}")
print(f"idd_rise_ratio = {rise_ratio:.4f}")
ratios = {"fall": fall_ratio, "rise": rise_ratio}
farther = highest({step: abs(np.log(ratio)) for step, ratio in ratios.items()})
print(f"idd_ratio = {ratios[farther.name]:.4f}")
print(f"fall_settle_us = {fall_settle:.2f}")
print(f"rise_settle_us = {rise_settle:.2f}")
print(f"settle_us = {highest({'fall': fall_settle, 'rise': rise_settle}).value:.2f}")
