# ============================================================================
# orfs_reports.py    Figures from the trim register's ORFS reports
# ============================================================================
"""Routing violations, slack by corner and clock period from one ORFS run.

Anything missing or malformed raises OrfsReportError naming the file.
"""

from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

__all__ = [
    "OrfsReportError",
    "read_route_violations",
    "read_corner_slack",
    "read_period",
    "read_metrics",
    "flow_figures",
]

PLATFORM = "sky130hd"
DESIGN   = "ramuf_trim_reg"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")


class OrfsReportError(ValueError):
    """A flow report is missing, malformed or disagrees with another."""


def _text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise OrfsReportError(f"{path}: cannot be read ({error.strerror})") from error


def _number(path: Path, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise OrfsReportError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise OrfsReportError(f"{path}: '{text}' is not finite")
    return value


# ============================================================================
# Detailed routing
# ============================================================================

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def read_route_violations(drc_report: Path, route_log: Path) -> int:
    """Violations left by the detailed router, counted in its report and checked against its log."""
    listed = sum(1 for line in _text(drc_report).splitlines()
                 if line.startswith("violation type:"))

    counts = ROUTER_COUNT.findall(_text(route_log))
    if not counts:
        raise OrfsReportError(f"{route_log}: no final violation count from the detailed router")
    logged = int(counts[-1])

    if listed != logged:
        raise OrfsReportError(f"{drc_report}: lists {listed} violations where {route_log} counts {logged}")
    return listed


# ============================================================================
# Slack by corner
# ============================================================================

SECTION = re.compile(r"^corner (\w+) (setup|hold)$")
GROUP   = re.compile(r"^(\S.*?)\s+(\S+)$")


def read_corner_slack(path: Path) -> dict:
    """Worst slack over the path groups, keyed by (corner, check)."""
    slack = {}
    key = None
    for number, line in enumerate(_text(path).splitlines(), start=1):
        line = line.strip()
        section = SECTION.match(line)
        if section:
            key = (section.group(1), section.group(2))
            if key in slack:
                raise OrfsReportError(f"{path}:{number}: {key[0]} {key[1]} appears twice")
            slack[key] = None
            continue
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue

        group = GROUP.match(line)
        if key is None or not group:
            raise OrfsReportError(f"{path}:{number}: unexpected line '{line}'")
        value = _number(path, group.group(2))
        slack[key] = value if slack[key] is None else min(slack[key], value)

    for corner in CORNERS:
        for check in CHECKS:
            if slack.get((corner, check)) is None:
                raise OrfsReportError(f"{path}: no {check} slack at the {corner} corner")
    return slack


# ============================================================================
# Clock period and run metrics
# ============================================================================

CLOCK = re.compile(r"^create_clock\b.*-period\s+(\S+)", re.MULTILINE)


def read_period(sdc: Path) -> float:
    """Period of the one clock in the SDC that the final report timed."""
    periods = CLOCK.findall(_text(sdc))
    if len(periods) != 1:
        raise OrfsReportError(f"{sdc}: {len(periods)} clocks where one is expected")
    return _number(sdc, periods[0])


def read_metrics(path: Path, names: tuple) -> dict:
    """Named numbers from a stage's metrics file."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise OrfsReportError(f"{path}: not JSON ({error.msg})") from None
    missing = [name for name in names if name not in metrics]
    if missing:
        raise OrfsReportError(f"{path}: no {', '.join(missing)}")
    return {name: _number(path, str(metrics[name])) for name in names}


# ============================================================================
# One run
# ============================================================================

def flow_figures(work: Path) -> dict:
    """Every figure that the flow bench prints, from the run under work."""
    reports = Path(work) / "reports" / PLATFORM / DESIGN / VARIANT
    logs    = Path(work) / "logs" / PLATFORM / DESIGN / VARIANT
    results = Path(work) / "results" / PLATFORM / DESIGN / VARIANT

    figures = {"drc_violations": read_route_violations(reports / "5_route_drc.rpt",
                                                       logs / "5_2_route.log")}

    # The stock metrics hold the worst slack over both corners, so the table
    # of each corner must agree with them to the report's last digit.
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    stock = read_metrics(logs / "6_report.json",
                         ("finish__timing__setup__ws", "finish__timing__hold__ws",
                          "finish__design__instance__count__stdcell",
                          "finish__design__instance__area__stdcell"))
    for check in CHECKS:
        worst = min(slack[(corner, check)] for corner in CORNERS)
        if abs(worst - stock[f"finish__timing__{check}__ws"]) > 1e-4:
            raise OrfsReportError(f"worst {check} slack {worst} by corner differs from "
                                  f"{stock[f'finish__timing__{check}__ws']} in 6_report.json")
        figures[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]

    figures["period_ns"] = read_period(results / "6_final.sdc")
    figures["cell_count"] = int(stock["finish__design__instance__count__stdcell"])
    figures["area_um2"] = stock["finish__design__instance__area__stdcell"]
    return figures


def main(argv: list) -> int:
    if len(argv) != 2:
        print("usage: orfs_reports.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(Path(argv[1]))
    except OrfsReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = f"{value:.4f}".rstrip("0").rstrip(".")
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
