# ============================================================================
# vtoi_range.py    V-to-I linearity over +-0.42 V at both supply ends
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.spicedata import read_raw
from ramuf.transfer import linearity_error
from ramuf.worst import highest

SUPPLIES = ("1.62", "1.98")
FIT_SPAN = 0.1
# HP's z reaches 0.39 V from VCM after a full-scale step of the input (step
# bench); 30 mV more covers the offsets
JUDGE_SPAN = 0.42

folder = Path(os.environ["SIGNOFF_DIR"])
worst = {}
for supply in SUPPLIES:
    plot = read_raw(folder / f"vtoi_range_{supply}.raw").plot("tran")
    vz = plot["vz"].real
    io = plot["i(io)"].real
    if vz.min() > -JUDGE_SPAN or vz.max() < JUDGE_SPAN:
        sys.exit(f"vtoi_range: z spans {vz.min():+.3f} to {vz.max():+.3f} V at {supply} V, "
                 f"short of +-{JUDGE_SPAN} V")
    # the line from the rise through VCM; every pass is judged against it
    time = plot.scale.real
    rise = (time > 105e-6) & (time < 305e-6)
    near = rise & (np.abs(vz) <= FIT_SPAN)
    slope, intercept = np.polyfit(vz[near], io[near], 1)
    judged, errors = linearity_error(vz, io, FIT_SPAN, JUDGE_SPAN, fitted=rise)
    sample = highest((f"{x:+.3f}", abs(error)) for x, error in zip(judged, errors))
    worst[supply] = sample.value
    print(f"# {supply} V: {1 / abs(slope) / 1e3:.2f} kohm, worst {sample.value:.2f} % at {sample.name} V, "
          f"io {io[-1] - intercept:+.2e} A off its start at the end")

last = highest(worst)
print(f"# worst at {last.name} V")
print(f"vtoi_range_pct = {last.value:.3f}")
