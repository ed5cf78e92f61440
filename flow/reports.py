"""Slack and route violations of the routed sequencer, read from the stock flow's own reports."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SIDES = {"max": "setup", "min": "hold"}
REPORTS = "reports/ihp-sg13g2/sequencer/base"
LOGS = "logs/ihp-sg13g2/sequencer/base"

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class ReportError(Exception):
    pass


def _paths(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    return [block for block in blocks if block.startswith("Startpoint: ")]


def _path_slack(block):
    side = re.search(r"^Path Type: (\S+)\s*$", block, re.MULTILINE)
    corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
    slacks = [SLACK_LINE.match(line) for line in block.splitlines() if "slack (" in line]
    start = block.splitlines()[0]
    if side is None or corner is None:
        raise ReportError(f"path without a path type or corner: {start}")
    if side.group(1) not in SIDES:
        raise ReportError(f"unknown path type {side.group(1)}: {start}")
    if len(slacks) != 1 or slacks[0] is None:
        raise ReportError(f"path without one readable slack line: {start}")

    value = float(slacks[0].group(1))
    status = slacks[0].group(2)
    if status == "MET" and value < 0:
        raise ReportError(f"negative slack marked MET: {start}")
    if status == "VIOLATED" and value >= 0:
        # OpenSTA rounds a tiny miss to zero, which must still fail the row.
        raise ReportError(f"slack {value} marked VIOLATED, below the report's resolution: {start}")
    return side.group(1), corner.group(1), value


def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack at each corner, as {"setup": {corner: ns}, "hold": {...}}."""
    worst = {}
    for line in text.splitlines():
        match = WORST_LINE.match(line)
        if match:
            if match.group(1) in worst:
                raise ReportError(f"worst slack {match.group(1)} given twice")
            try:
                worst[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReportError(f"unreadable worst slack: {line}") from None
            if not math.isfinite(worst[match.group(1)]):
                raise ReportError(f"no constrained path: {line}")

    slack = {name: {} for name in SIDES.values()}
    for block in _paths(text):
        side, corner, value = _path_slack(block)
        if corner not in corners:
            raise ReportError(f"path at corner {corner}, outside {', '.join(corners)}")
        table = slack[SIDES[side]]
        table[corner] = min(value, table.get(corner, value))

    for side, name in SIDES.items():
        missing = [corner for corner in corners if corner not in slack[name]]
        if missing:
            raise ReportError(f"no {name} path at {', '.join(missing)}")
        if side not in worst:
            raise ReportError(f"no worst slack {side} line")

        # the session's own worst over every corner must be the worst of the corner paths
        least = min(slack[name].values())
        if abs(least - worst[side]) > 1.5e-4:
            raise ReportError(f"worst {name} path {least} differs from worst slack {side} {worst[side]}")
    return slack


def route_violations(drc_text, log_text):
    """Violations left by detailed routing, from its DRC report and checked against its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ReportError("the route log has no violation count")
    last = log_text.rfind("Number of violations =")
    if "Complete detail routing" not in log_text[last:]:
        raise ReportError("the route log does not reach the end of detailed routing")

    markers = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    if markers == 0 and drc_text.strip():
        raise ReportError("the DRC report holds text but no violation")
    if markers != int(counts[-1]):
        raise ReportError(f"the DRC report lists {markers} violations and the route log {counts[-1]}")
    return markers


def _read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def figures(work):
    work = Path(work)
    slack = corner_slack(_read(work / REPORTS / "6_corner_slack.rpt"))
    violations = route_violations(_read(work / REPORTS / "5_route_drc.rpt"), _read(work / LOGS / "5_2_route.log"))
    return slack, violations


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.reports WORK_HOME", file=sys.stderr)
        return 2
    try:
        slack, violations = figures(argv[1])
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slack['setup'][corner]:.4f} ns, hold slack {slack['hold'][corner]:.4f} ns")
    print(f"setup_slack_ns = {min(slack['setup'].values()):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'].values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
