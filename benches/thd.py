# ============================================================================
# thd.py    LP total harmonic distortion from the transient
# ============================================================================
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.distortion import harmonics
from ramuf.ngspice import check_operating_point
from ramuf.spicedata import read_raw

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import model_lp_thd

FUNDAMENTAL = 10e3
SETTLE      = 100e-6
PERIODS     = 4
HARMONICS   = 10

folder = Path(os.environ["SIGNOFF_DIR"])
check_operating_point(folder / "run.log")
tran = read_raw(folder / "thd.raw").plot("tran")
time = tran.scale.real

# Spectra
lp = harmonics(time, tran["lp_out"].real, FUNDAMENTAL, SETTLE, PERIODS, HARMONICS)
vin = harmonics(time, tran["vin_in"].real, FUNDAMENTAL, SETTLE, PERIODS, HARMONICS)
if lp[0] <= 0 or vin[0] <= 0:
    sys.exit("thd.py: no fundamental at the LP output or the VIN pin")

# Report
for order in range(2, 7):
    print(f"# LP H{order}: {20 * math.log10(max(lp[order - 1], 1e-30) / lp[0]):.1f} dBc")
print(f"# VIN pin THD: {100 * math.sqrt(sum(vin[1:] ** 2)) / vin[0]:.4f} %")
print(f"lp_fundamental_mv = {1e3 * lp[0]:.3f}")
thd = 100 * math.sqrt(sum(lp[1:] ** 2)) / lp[0]
print(f"lp_thd_pct = {thd:.5f}")
sys.stdout.flush()

# Model at the same die, code, temperature and supply
code = int(os.environ["RAMUF_CODE"])
temp = float(os.environ["SIGNOFF_TEMP"])
vdd = float(os.environ["SIGNOFF_VDD"])
steady, windowed = model_lp_thd(folder, temp, vdd, code)
print(f"# model LP THD in the steady state: {steady:.5f} %")
print(f"model_thd_pct = {windowed:.5f}")
print(f"model_thd_ratio = {windowed / thd:.4f}")

