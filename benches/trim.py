# ============================================================================
# trim.py    Production trim, then BP fo and Q at the trimmed code
# ============================================================================
import math
import sys
from pathlib import Path

from command import ROOT, environment, filter_harness

sys.path.insert(0, str(ROOT / "python"))

from ramuf.trim import K_AP, RESET_CODE, TRIM_TEMP_C, TRIM_VDD, trim
from ramuf.ngspice import run_ngspice
from ramuf.response import ap_crossing, bp_fo_q
from ramuf.spicedata import read_raw

DECK = """\
* trim_{tag}.sp    Filter AC at code {code}
.include {header}
{conditions}
.include {netlist}
{harness}
.param code={code}
VIN  vin_src 0 dc {{vcm}} ac 1
VRST rst_src 0 {{vdd}}

.control
op
ac dec {points} 20k 320k
let vi = v(vin) - v(vcm)
let r_bp = (v(bp) - v(vcm))/vi
let r_ap = (v(ap) - v(vcm))/vi
write {raw} r_bp r_ap
.endc
.end
"""


class SimulatedDie:
    """The filter at one set of conditions, measured by one ngspice run per code."""

    def __init__(self, folder: Path, conditions: str, points: int):
        self.folder = folder
        self.conditions = conditions
        self.points = points
        self.code = RESET_CODE
        self.runs = 0
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.harness = filter_harness()

    def set_code(self, code: int) -> None:
        self.code = int(code)

    def measure(self, tag: str):
        self.runs += 1
        name = f"{tag}_{self.runs:02d}_code{self.code}"
        raw = f"{name}.raw"
        deck = DECK.format(tag=name, code=self.code, header=self.header, netlist=self.netlist,
                           conditions=self.conditions, harness=self.harness,
                           points=self.points, raw=raw)
        result = run_ngspice(deck, self.folder, deck_name=f"{name}.sp",
                             log_name=f"{name}.log", raw_files=[raw])
        plot = read_raw(result.raw_files[0]).plot("ac")
        freq = plot.scale.real
        fo, q = bp_fo_q(freq, plot["r_bp"])
        return fo, q, ap_crossing(freq, plot["r_ap"])

    def ap_crossing(self) -> float:
        return self.measure("trim")[2]


def main() -> int:
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    # Production procedure at 27 C and 1.8 V on this corner's process
    # The later .temp and .param lines override the header's own.
    tester = SimulatedDie(folder, f".temp {TRIM_TEMP_C:g}\n"
                                  f".param vdd={TRIM_VDD:g}", points=200)
    record = trim(tester)

    # Trimmed die at the row's temperature and the corner's supply
    field = SimulatedDie(folder, "* row temperature and corner supply", points=1000)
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
    print(f"# trimmed at {TRIM_TEMP_C:g} C and {TRIM_VDD:g} V, "
          f"measured at {temp:g} C and {vdd:g} V")
    for step in record.steps:
        print(f"# code {step.code:2d}: AP crossing {step.f_ap_hz / 1e3:.3f} kHz, "
              f"fo estimate {step.fo_est_hz / 1e3:.3f} kHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
