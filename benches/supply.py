# ============================================================================
# supply.py    Refuses a supply current from a fallback operating point
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ramuf.ngspice import check_operating_point

# A transient fallback leaves the floating gates charged, so the current
# that follows it is not the macro's own.
check_operating_point(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
print("# operating point solved, no transient fallback")
