# ============================================================================
# test_orfs_reports.py    ORFS report readers of the trim register flow
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from ramuf.orfs_reports import (OrfsReportError, flow_figures, read_corner_slack, read_period,
                                read_route_violations)

CASES = Path(__file__).parent / "cases" / "orfs"

SDC = "create_clock -name clk -period 20.0000 [get_ports {clk}]\nset_timing_derate -late 1.0500\n"
CLEAN_LOG = "[INFO DRT-0199]   Number of violations = 0.\n"


def _run_tree(root: Path, hold_ws: float) -> Path:
    """A run folder laid out as ORFS leaves it, with the known slack report."""
    where = ("sky130hd", "ramuf_trim_reg", "base")
    reports = root.joinpath("reports", *where)
    logs    = root.joinpath("logs", *where)
    results = root.joinpath("results", *where)
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)

    shutil.copy(CASES / "corner_slack_ok.rpt", reports / "6_corner_slack.rpt")
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(CLEAN_LOG)
    (results / "6_final.sdc").write_text(SDC)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws":                13.0538,
        "finish__timing__hold__ws":                 hold_ws,
        "finish__design__instance__count__stdcell": 72,
        "finish__design__instance__area__stdcell":  586.813,
    }))
    return root


# Slack by corner
def test_corner_slack_known_report():
    slack = read_corner_slack(CASES / "corner_slack_ok.rpt")
    assert slack[("slow", "setup")] == pytest.approx(13.0538)
    assert slack[("fast", "setup")] == pytest.approx(15.0823)
    assert slack[("slow", "hold")] == pytest.approx(0.3503)
    assert slack[("fast", "hold")] == pytest.approx(0.1058)


@pytest.mark.parametrize("case", ["corner_slack_garbled.rpt", "corner_slack_truncated.rpt",
                                  "missing.rpt"])
def test_corner_slack_refuses_bad_report(case):
    with pytest.raises(OrfsReportError):
        read_corner_slack(CASES / case)


# Routing violations
def test_route_violations_counted(tmp_path):
    assert read_route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2

    log = tmp_path / "clean.log"
    log.write_text(CLEAN_LOG)
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert read_route_violations(empty, log) == 0


def test_route_violations_refuse_disagreement(tmp_path):
    log = tmp_path / "clean.log"
    log.write_text(CLEAN_LOG)
    with pytest.raises(OrfsReportError):
        read_route_violations(CASES / "route_drc_two.rpt", log)

    silent = tmp_path / "silent.log"
    silent.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(OrfsReportError):
        read_route_violations(CASES / "route_drc_two.rpt", silent)


# Clock period
def test_period(tmp_path):
    sdc = tmp_path / "final.sdc"
    sdc.write_text(SDC)
    assert read_period(sdc) == 20.0

    sdc.write_text(SDC + "create_clock -name spare -period 10 [get_ports {wr}]\n")
    with pytest.raises(OrfsReportError):
        read_period(sdc)


# Whole run
def test_flow_figures(tmp_path):
    figures = flow_figures(_run_tree(tmp_path, hold_ws=0.105801))
    assert figures["drc_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(13.0538)
    assert figures["hold_slack_ns"] == pytest.approx(0.1058)
    assert figures["period_ns"] == 20.0
    assert figures["cell_count"] == 72


def test_flow_figures_refuse_stock_disagreement(tmp_path):
    with pytest.raises(OrfsReportError):
        flow_figures(_run_tree(tmp_path, hold_ws=0.25))
