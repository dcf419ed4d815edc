# ============================================================================
# function.py    Judges the five AC responses against their ideals
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.ngspice import check_operating_point
from ramuf.response import KINDS, ResponseError, match_all, output_delay
from ramuf.spicedata import read_raw
from ramuf.worst import highest

folder = Path(os.environ["SIGNOFF_DIR"])
check_operating_point(folder / "run.log")

# Output offsets at the operating point
op = read_raw(folder / "function_op.raw").plot(0)
vcm = op["v(vcm)"].real[0]
offsets = {kind: 1e3 * (op[f"v({kind})"].real[0] - vcm) for kind in KINDS}
print("# offsets from VCM: " + ", ".join(f"{kind} {value:+.2f} mV" for kind, value in offsets.items()))
largest = highest({kind: abs(value) for kind, value in offsets.items()})
print(f"# largest offset at {largest.name}")
print(f"offset_mv = {largest.value:.3f}")

raw = read_raw(folder / "function.raw").plot("ac")
freq = raw.scale.real
outputs = {kind: raw[f"r_{kind}"] for kind in KINDS}

# A filter with no BP peak or edges in the sweep matches no ideal form.
try:
    fo, q, results = match_all(freq, outputs)
except ResponseError as exc:
    print(f"# no BP fo and Q to build the ideals from: {exc}")
    print("responses_ok = 0")
    sys.exit(0)

# Shape against the ideal
for kind, result in results.items():
    state = "ok" if result.ok else result.why
    print(f"# {kind}: {result.mag_err_db:.2f} dB, {result.phase_err_deg:.1f} deg, {state}")
print(f"bs_depth_db = {results['bs'].bs_depth_db:.2f}")
print(f"fo_khz = {fo / 1e3:.4f}")
print(f"q = {q:.4f}")
print(f"responses_ok = {sum(1 for r in results.values() if r.ok)}")

# Output delay
delays = {kind: output_delay(kind, freq, outputs[kind], fo, q) for kind in KINDS}
for kind, delay in delays.items():
    print(f"# {kind} delay {delay * 1e9:.1f} ns")
latest = highest(delays)
print(f"# longest delay at {latest.name}")
print(f"delay_ns = {latest.value * 1e9:.2f}")

# VCM movement in the compared band
band = (freq >= 0.2 * fo) & (freq <= 2 * fo)
movement = highest(zip(freq[band], 100 * np.abs(raw["vcm_wobble"][band])))
print(f"# largest VCM movement at {float(movement.name) / 1e3:.1f} kHz")
print(f"vcm_movement_pct = {movement.value:.3f}")
