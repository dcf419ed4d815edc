# ============================================================================
# trim.py    Production trim, then BP fo and Q at the trimmed code
# ============================================================================
import math
import sys
from pathlib import Path

from command import ROOT, environment
from trimmed import ROW, SimulatedDie, trim_comments, trim_die

sys.path.insert(0, str(ROOT / "python"))

from ramuf.trim import K_AP

# The model bench takes its tester and field die from here too.
__all__ = ["SimulatedDie", "main"]


def main() -> int:
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    # Production procedure at 27 C and 1.8 V on this corner's process
    record, nodesets = trim_die(folder)

    # Trimmed die at the row's temperature and the corner's supply
    field = SimulatedDie(folder, ROW, points=1000, nodesets=nodesets)
    field.set_code(record.final_code)
    fo, q, crossing = field.measure("field")

    figures = {
        "fo_khz":           fo / 1e3,
        "q":                q,
        "code":             record.final_code,
        "clamped":          int(record.clamped),
        "ap_crossing_khz":  crossing / 1e3,
        "bp_over_ap":       fo / crossing,
        "k_ap_error_pct":   100 * (fo / crossing / K_AP - 1),
        "trim_fo_est_khz":  record.fo_khz,
        "trim_error_pct":   record.error_pct,
        "verify_ok":        int(record.verify_ok),
        "first_code":       record.first_code,
        "trim_runs":        len(record.steps),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"trim: {name} is not finite ({value})")
    for line in trim_comments(record):
        print(line)
    print(f"# measured at {temp:g} C and {vdd:g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
