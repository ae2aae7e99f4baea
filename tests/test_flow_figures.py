"""The figures of flow/run.sh (flow/figures.py) on known work folders from tests/cases/flow_*.

Routing: flow_route_2.json says 2 violations at the end (29 and 4 in earlier iterations,
which must not be taken) and flow_route_2.rpt lists the same 2; flow_route_0 is a clean
route with an empty report. A count the report does not match, a metrics file without
the count, and a truncated one must fail.

Timing: flow_sta_slow/fast.log have slow's setup worse (-0.2095 against 0.3982) and
fast's hold worse (0.1303 against 0.3807); flow_sta_slow_b/fast_b.log turn both round
(setup worse at fast, 0.75 against 1.25; hold worse at slow, -0.04 against 0.02), so a
reader that takes one corner, or the larger value, misses in one of the two. A log with
no slack line, a slack of nan, or a log of the wrong corner must fail.
"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)


def work_folder(tmp_path, route="flow_route_2", slow="flow_sta_slow.log",
                fast="flow_sta_fast.log"):
    """A flow work folder laid out as ORFS and flow/run.sh leave it."""
    logs = tmp_path / "logs" / "ihp-sg13g2" / "inval_bist" / "base"
    reports = tmp_path / "reports" / "ihp-sg13g2" / "inval_bist" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / f"{route}.json", logs / "5_2_route.json")
    rpt = CASES / f"{route}.rpt"
    shutil.copy(rpt if rpt.exists() else CASES / "flow_route_0.rpt",
                reports / "5_route_drc.rpt")
    shutil.copy(CASES / slow, tmp_path / "sta_slow.log")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.log")
    return tmp_path


def test_route_count_at_the_end():
    assert figures.route_violations(CASES / "flow_route_2.json", CASES / "flow_route_2.rpt") == 2
    assert figures.route_violations(CASES / "flow_route_0.json", CASES / "flow_route_0.rpt") == 0


def test_route_count_must_match_report():
    with pytest.raises(figures.FigureError):
        figures.route_violations(CASES / "flow_route_2.json", CASES / "flow_route_0.rpt")
    with pytest.raises(figures.FigureError):
        figures.route_violations(CASES / "flow_route_0.json", CASES / "flow_route_2.rpt")


@pytest.mark.parametrize("case", ["flow_route_nokey.json", "flow_route_truncated.json",
                                  "flow_route_missing.json"])
def test_route_count_unreadable(case):
    with pytest.raises(figures.FigureError):
        figures.route_violations(CASES / case, CASES / "flow_route_0.rpt")


def test_route_report_missing():
    with pytest.raises(figures.FigureError):
        figures.route_violations(CASES / "flow_route_0.json", CASES / "flow_route_missing.rpt")


def test_least_slack_setup_at_slow_hold_at_fast(tmp_path):
    figs = figures.figures(work_folder(tmp_path))
    assert figs == {"route_violations": 2, "setup_slack_ns": -0.2095, "hold_slack_ns": 0.1303}


def test_least_slack_setup_at_fast_hold_at_slow(tmp_path):
    figs = figures.figures(work_folder(tmp_path, route="flow_route_0",
                                       slow="flow_sta_slow_b.log", fast="flow_sta_fast_b.log"))
    assert figs == {"route_violations": 0, "setup_slack_ns": 0.75, "hold_slack_ns": -0.04}


@pytest.mark.parametrize("slow,fast", [
    ("flow_sta_no_line.log", "flow_sta_fast.log"),
    ("flow_sta_nan.log", "flow_sta_fast.log"),
    ("flow_sta_fast.log", "flow_sta_fast.log"),   # the fast log where slow's belongs
])
def test_slack_unreadable(tmp_path, slow, fast):
    with pytest.raises(figures.FigureError):
        figures.figures(work_folder(tmp_path, slow=slow, fast=fast))


def test_missing_corner_log_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "sta_fast.log").unlink()
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_command_prints_three_figures_or_nothing(tmp_path, capsys):
    assert figures.main(["figures.py", str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2", "setup_slack_ns = -0.2095", "hold_slack_ns = 0.1303"]
    (tmp_path / "sta_slow.log").write_text("garbled\n")
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
