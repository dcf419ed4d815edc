# ============================================================================
# function.py    Judges the five AC responses against their ideals
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.response import match_all
from ramuf.spicedata import read_raw

raw = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "function.raw").plot("ac")
freq = raw.scale.real
outputs = {kind: raw[f"r_{kind}"] for kind in ("lp", "hp", "bp", "bs", "ap")}
fo, q, results = match_all(freq, outputs)

for kind, result in results.items():
    state = "ok" if result.ok else result.why
    print(f"# {kind}: {result.mag_err_db:.2f} dB, {result.phase_err_deg:.1f} deg, {state}")
print(f"bs_depth_db = {results['bs'].bs_depth_db:.2f}")
print(f"fo_khz = {fo / 1e3:.4f}")
print(f"q = {q:.4f}")
print(f"responses_ok = {sum(1 for r in results.values() if r.ok)}")
