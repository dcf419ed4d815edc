# ============================================================================
# model_trim.py    The model trimmed as a die by the production procedure
# ============================================================================
"""BP fo and Q of the model at 27 C and the corner's supply, at the code that
the procedure finds with the model as its die at 27 C and 1.8 V. The model's
parameters come from this corner's block benches, as in the model bench."""
import math
import sys
from pathlib import Path

from command import environment
from model import ModelBenchError, Models

from ramuf import model
from ramuf.trim import TRIM_TEMP_C, TRIM_VDD


def main() -> int:
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    models = Models(folder)

    record, _, _ = model.trimmed(models.at(TRIM_TEMP_C, TRIM_VDD, linear_only=True).filter)
    fo, q = model.bp_fo_q(models.at(TRIM_TEMP_C, vdd, linear_only=True).filter, record.final_code)
    figures = {"trim_fo_khz": fo / 1e3, "trim_q": q, "trim_code": record.final_code}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelBenchError(f"model_trim: {name} is not finite ({value})")
    print(f"# model trimmed at {TRIM_TEMP_C:g} C and {TRIM_VDD:g} V, measured at {TRIM_TEMP_C:g} C "
          f"and {vdd:g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
