# ============================================================================
# thd.py    LP total harmonic distortion from the transient
# ============================================================================
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.distortion import harmonics
from ramuf.spicedata import read_raw

FUNDAMENTAL = 10e3
SETTLE = 100e-6
PERIODS = 4
HARMONICS = 10

tran = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "thd.raw").plot("tran")
time = tran.scale.real
output = tran["lp_out"].real
source = tran["vin_in"].real

# Spectra
lp = harmonics(time, output, FUNDAMENTAL, settle=SETTLE, periods=PERIODS, n_harm=HARMONICS)
vin = harmonics(time, source, FUNDAMENTAL, settle=SETTLE, periods=PERIODS, n_harm=HARMONICS)
if lp[0] <= 0 or vin[0] <= 0:
    sys.exit("thd.py: no fundamental in the LP output or at the VIN pin")

for order, amplitude in enumerate(lp[1:6], start=2):
    print(f"# H{order}: {20 * math.log10(max(amplitude, 1e-30) / lp[0]):.1f} dBc")
print(f"lp_fundamental_mv = {1e3 * lp[0]:.3f}")
print(f"lp_thd_pct = {100 * (sum(lp[1:] ** 2) ** 0.5) / lp[0]:.5f}")
