# ============================================================================
# l5_rset.py    Rset against its units and force tree drop
# ============================================================================
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.ngspice import SimulationError, solved_log
from ramuf.worst import worst

CODES = (0, 12, 31)
PEAKS = ("-0.25", "0.25")

# w returns its 1 Mohm pin load to VCM too (block bench harness)
W_LOAD_OHM = 1e6

# the tap and F as the schematic and the extraction name them
TAP_NAMES = ("xdut.xvi.r{tap}", "xdut.xvi_r{tap}")
F_NAMES = ("xdut.f",)
SENSE_NAMES = ("xdut.xvi.sense", "xdut.xvi_sense")


def fail(message):
    print(f"l5_rset: {message}", file=sys.stderr)
    sys.exit(1)


def pick(values, patterns, **fields):
    for pattern in patterns:
        name = pattern.format(**fields)
        if name in values:
            return values[name]
    fail(f"no node among {', '.join(pattern.format(**fields) for pattern in patterns)}")


def operating_points(text):
    found = {}
    for code, peak, block in re.findall(
        r"^# operating point: code (\d+), y1 (\S+) V\n(.*?)^# end of operating point", text, re.M | re.S
    ):
        values = {}
        for name, value in re.findall(r"^(\S+) = (\S+)$", block, re.M):
            values[name.lower()] = float(value)
        found[(int(code), peak)] = values
    for code in CODES:
        for peak in PEAKS:
            if (code, peak) not in found:
                fail(f"no operating point at code {code}, y1 {peak} V")
    return found


try:
    text = solved_log(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
except SimulationError as exc:
    fail(str(exc))
points = operating_points(text)

errors = {}
drops = {}
for code in CODES:
    tap = 37 + code
    low, high = points[(code, PEAKS[0])], points[(code, PEAKS[1])]

    # string current: what VCM takes back, less the o current and the w load
    current = {
        peak: points[(code, peak)]["vcms#branch"]
        - points[(code, peak)]["vio#branch"]
        - (points[(code, peak)]["w"] - points[(code, peak)]["vcm"]) / W_LOAD_OHM
        for peak in PEAKS
    }
    across = {
        peak: pick(points[(code, peak)], F_NAMES) - pick(points[(code, peak)], TAP_NAMES, tap=tap) for peak in PEAKS
    }
    rset = (across[PEAKS[1]] - across[PEAKS[0]]) / (current[PEAKS[1]] - current[PEAKS[0]])
    unit = (high["unit_top"] - low["unit_top"]) / (high["vu#branch"] - low["vu#branch"])
    unit = abs(unit)
    errors[f"code {code}"] = 100 * (rset / (tap * unit) - 1)
    print(f"# code {code}: Rset {rset / 1e3:.4f} kohm, {tap} units of {unit:.2f} ohm")
    print(f"rset_error_code{code}_pct = {errors[f'code {code}']:.4f}")

    # force tree drop, tap to VCM
    for peak in PEAKS:
        drops[f"code {code}, y1 {peak} V"] = 1e3 * abs(pick(points[(code, peak)], TAP_NAMES, tap=tap) - points[(code, peak)]["vcm"])

    # loop: V(F) - V(sense) against V(Z) - V(VCM), as a gain over the swing
    sensed = [pick(points[(code, peak)], F_NAMES) - pick(points[(code, peak)], SENSE_NAMES) for peak in PEAKS]
    driven = [points[(code, peak)]["z"] - points[(code, peak)]["vcm"] for peak in PEAKS]
    print(f"# code {code}: loop gain error {100 * ((sensed[1] - sensed[0]) / (driven[1] - driven[0]) - 1):.4f} %")

worst_error = worst(errors, min=-0.1, max=0.1)
print(f"# worst Rset error at {worst_error.name}")
print(f"rset_error_pct = {worst_error.value:.4f}")

largest = worst(drops, max=50)
print(f"# largest tree drop at {largest.name}")
print(f"force_drop_mv = {largest.value:.2f}")
