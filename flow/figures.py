"""The three figures of flow/run.sh, read from the flow's work folder.

    python3 flow/figures.py WORK        (WORK: ORFS' WORK_HOME, build/flow)

route_violations: the detailed router's count when routing ends
(detailedroute__route__drc_errors in logs/.../5_2_route.json); the violations listed in
reports/.../5_route_drc.rpt must number the same.
setup_slack_ns, hold_slack_ns: the least over WORK/sta_slow.log and WORK/sta_fast.log,
each written by flow/report.tcl at one Liberty corner ("corner NAME setup_slack_ns X
hold_slack_ns Y").

Anything missing, garbled or inconsistent raises FigureError; the command then prints
no figure and exits 1.
"""
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "inval_bist"
CORNERS = ("slow", "fast")


class FigureError(Exception):
    """A figure that can't be read."""


def route_violations(metrics_json: Path, drc_report: Path) -> int:
    """Detailed-route DRC violations at the end, checked against the router's report."""
    try:
        metrics = json.loads(Path(metrics_json).read_text())
    except (OSError, ValueError) as err:
        raise FigureError(f"routing metrics {metrics_json}: {err}") from err
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"no detailedroute__route__drc_errors count in {metrics_json}")
    try:
        report = Path(drc_report).read_text()
    except OSError as err:
        raise FigureError(f"routing DRC report {drc_report}: {err}") from err
    listed = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    if listed != count:
        raise FigureError(f"routing metrics say {count} violations, {drc_report} lists {listed}")
    return count


_SLACK = re.compile(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$", re.MULTILINE)


def corner_slack(log: Path, corner: str) -> tuple[float, float]:
    """(setup, hold) slack in ns from one corner's log of flow/report.tcl."""
    try:
        text = Path(log).read_text()
    except OSError as err:
        raise FigureError(f"timing log {log}: {err}") from err
    lines = _SLACK.findall(text)
    if len(lines) != 1:
        raise FigureError(f"{log}: {len(lines)} slack lines, not one")
    name, setup, hold = lines[0]
    if name != corner:
        raise FigureError(f"{log}: slack of corner {name}, not {corner}")
    try:
        values = float(setup), float(hold)
    except ValueError as err:
        raise FigureError(f"{log}: slack not a number: {lines[0]}") from err
    if not all(math.isfinite(v) for v in values):
        raise FigureError(f"{log}: slack not finite: {lines[0]}")
    return values


def figures(work: Path) -> dict[str, float]:
    """The three figures of one flow run in WORK."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    drc = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    slacks = [corner_slack(work / f"sta_{c}.log", c) for c in CORNERS]
    return {
        "route_violations": drc,
        "setup_slack_ns": min(s for s, _ in slacks),
        "hold_slack_ns": min(h for _, h in slacks),
    }


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        figs = figures(Path(argv[1]))
    except FigureError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1
    print(f"route_violations = {figs['route_violations']}")
    print(f"setup_slack_ns = {figs['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figs['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
