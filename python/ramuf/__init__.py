# ============================================================================
# __init__.py    Ramuf measurement and trim package
# ============================================================================

from .distortion import DistortionError, thd_pct
from .ngspice import SimulationError, run_ngspice
from .response import (
    ResponseError,
    ap_crossing,
    bp_fo_q,
    ideal,
    match,
    match_all,
    phase_crossing,
    responses_ok,
)
from .spicedata import SpiceDataError, read_log_values, read_raw, read_wrdata
from .trim import TrimRecord, code_for, trim
from .worst import Worst, worst

__all__ = [
    "DistortionError",
    "ResponseError",
    "SimulationError",
    "SpiceDataError",
    "TrimRecord",
    "Worst",
    "ap_crossing",
    "bp_fo_q",
    "code_for",
    "ideal",
    "match",
    "match_all",
    "phase_crossing",
    "read_log_values",
    "read_raw",
    "read_wrdata",
    "responses_ok",
    "run_ngspice",
    "thd_pct",
    "trim",
    "worst",
]
