# ============================================================================
# noise.py    Largest contributors to the LP output noise
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.ngspice import check_operating_point
from ramuf.noise import contributions

SHOWN = 8

folder = Path(os.environ["SIGNOFF_DIR"])
check_operating_point(folder / "run.log")
total, parts = contributions((folder / "noise_contributions.txt").read_text())
power = {name: value**2 for name, value in parts.items()}
for name in sorted(power, key=power.get, reverse=True)[:SHOWN]:
    print(f"# {name}: {1e6 * parts[name]:.2f} uVrms, {100 * power[name] / total**2:.1f} % of the power")
