# ============================================================================
# psrr.py    Supply rejection at 1 and 80 kHz
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.ngspice import check_operating_point
from ramuf.response import level_db_at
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
        print(f"psrr_{output}_{label}_db = {-level_db_at(freq, gain, target):.2f}")
