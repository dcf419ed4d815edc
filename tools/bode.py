#!/usr/bin/env python3
# ============================================================================
# bode.py    Bode plot of the five outputs at tt
# ============================================================================
"""Usage: bode.py [OUT.png]

Runs the function bench at the typical corner through signoff, on the drawn
cells' extractions, and plots the five responses against the VCM pin.
Default output: doc/bode.png.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf.response import KINDS, bp_fo_q
from ramuf.spicedata import read_raw

RAW = ROOT / "build/signoff/ramuf.sim.function/spec/function/tt/function.raw"


def main() -> int:
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "bode.png"

    # Simulation, without mismatch samples. `signoff sim` also exits non-zero
    # when a row of the bench misses its limit, so the run is judged by the
    # raw file that it must write afresh.
    RAW.unlink(missing_ok=True)
    command = ["signoff", "sim", "signoff/ramuf.toml", "function", "--corner", "tt", "--samples", "0"]
    subprocess.run(command, cwd=ROOT)
    if not RAW.exists():
        print("bode: the function bench did not run", file=sys.stderr)
        return 1
    plot = read_raw(RAW).plot("ac")
    freq = plot.scale.real
    fo, q = bp_fo_q(freq, plot["r_bp"])

    # Plot
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    for kind in KINDS:
        h = plot[f"r_{kind}"]
        magnitude.semilogx(freq, 20 * np.log10(np.abs(h)), label=kind.upper())
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(h))), label=kind.upper())
    magnitude.set_ylim(-50, 5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title(f"Ramuf at tt, code 12, extracted DDTA: fo {fo / 1e3:.2f} kHz, Q {q:.3f}")
    magnitude.legend(ncol=5, fontsize="small", loc="lower center")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"bode: wrote {out} (fo {fo / 1e3:.3f} kHz, Q {q:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
