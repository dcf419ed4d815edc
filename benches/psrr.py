# ============================================================================
# psrr.py    Supply rejection at 1 and 80 kHz
# ============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.ngspice import check_operating_point
from ramuf.spicedata import read_raw

FREQUENCIES = {"1k": 1e3, "80k": 80e3}

folder = Path(os.environ["SIGNOFF_DIR"])
check_operating_point(folder / "run.log")
plot = read_raw(folder / "psrr.raw").plot("ac")
freq = plot.scale.real

# Rejection as the VDD-to-output loss, each output taken against the VCM pin
for output in ("lp", "bp"):
    gain = plot[f"{output}_from_vdd"]
    for label, target in FREQUENCIES.items():
        index = int(np.argmin(np.abs(freq - target)))
        if abs(freq[index] / target - 1) > 1e-6:
            sys.exit(f"psrr: no point at {target:g} Hz, nearest {freq[index]:g} Hz")
        magnitude = abs(gain[index])
        if not (math.isfinite(magnitude) and magnitude > 0):
            sys.exit(f"psrr: {output} gain from VDD at {label}Hz is {magnitude}")
        print(f"psrr_{output}_{label}_db = {-20 * math.log10(magnitude):.2f}")
