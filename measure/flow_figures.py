"""Figures of the OpenROAD flow run"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SECTION_RULE = "=" * 74
SLACK_TITLE = re.compile(r"slack (\S+) (\S+)$")
DERATE_TITLE = re.compile(r"derate (\S+) (max|min) (\S+) -> (\S+)$")
SLACK_ROW = re.compile(rf"(\S.*?)\s+({NUMBER})$")
PATH_ROW = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
ARC_TITLE = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])$")
ARC_DELAY = re.compile(rf"Delay = ({NUMBER})$")


class FlowReportError(Exception):
    pass


def read(path):
    """Return a report's text, or fail naming the file."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report is missing")
    return path.read_text(errors="replace")


def route_violations(text, name="route log"):
    """Violations left by the last detailed-route pass."""
    found = VIOLATIONS_LINE.findall(text)
    if not found:
        raise FlowReportError(f"{name}: no 'Number of violations' line from the detailed router")
    return int(found[-1])


def sections(text, name="report"):
    """Split a report into [(title, lines)] at its ruled headings."""
    lines = text.splitlines()
    result = []
    index = 0
    while index < len(lines):
        if lines[index].strip() == SECTION_RULE:
            if index + 2 >= len(lines) or not lines[index + 2].startswith("-" * 20):
                raise FlowReportError(f"{name}: heading at line {index + 1} is cut off")
            result.append((lines[index + 1].strip(), []))
            index += 3
            continue
        if result:
            result[-1][1].append(lines[index])
        index += 1
    return result


def corner_slacks(text, name="corner report"):
    """Worst slack (ns) of each corner and check, as {(corner, check): slack}."""
    slacks = {}
    for title, lines in sections(text, name):
        match = SLACK_TITLE.match(title)
        if not match:
            continue
        key = (match.group(1), match.group(2))
        values = []
        for line in lines:
            stripped = line.strip()
            if not stripped or stripped.startswith("Group") or set(stripped) == {"-"}:
                continue
            row = SLACK_ROW.match(stripped)
            if not row:
                raise FlowReportError(f"{name}: unreadable line under '{title}': {stripped}")
            values.append(float(row.group(2)))
        if not values:
            raise FlowReportError(f"{name}: no slack under '{title}'")
        if key in slacks:
            raise FlowReportError(f"{name}: '{title}' appears twice")
        slacks[key] = min(values)
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowReportError(f"{name}: no '{check}' slack at the {corner} corner")
    return slacks


def worst_slack(slacks):
    """The worst of every corner's setup and hold slack (ns)."""
    return min(slacks.values())


def arc_derate(title, lines, name):
    """Derate (%) of one cell arc, from its delay in a path report and report_dcalc's delay before the derate."""
    match = DERATE_TITLE.match(title)
    delay_kind, from_pin, to_pin = match.group(2), match.group(3), match.group(4)
    timed = {}
    for line in lines:
        row = PATH_ROW.match(line)
        if row and row.group(4) in (from_pin, to_pin):
            timed[row.group(4)] = (float(row.group(1)), row.group(3))
    if from_pin not in timed or to_pin not in timed:
        raise FlowReportError(f"{name}: the path under '{title}' does not pass {from_pin} and {to_pin}")
    timed_delay, to_edge = timed[to_pin]
    from_edge = timed[from_pin][1]
    wanted = (from_pin.rsplit("/", 1)[-1], from_edge, to_pin.rsplit("/", 1)[-1], to_edge)
    raw_delay = None
    in_arc = False
    for line in lines:
        stripped = line.strip()
        arc = ARC_TITLE.match(stripped)
        if arc:
            in_arc = arc.groups() == wanted
            continue
        delay = ARC_DELAY.match(stripped)
        if delay and in_arc:
            raw_delay = float(delay.group(1))
            break
    if raw_delay is None:
        raise FlowReportError(f"{name}: no delay calculation for {' '.join(wanted)} under '{title}'")
    if raw_delay <= 0:
        raise FlowReportError(f"{name}: zero delay calculated under '{title}'")
    ratio = timed_delay / raw_delay
    return (ratio - 1) * 100 if delay_kind == "max" else (1 - ratio) * 100


def derate_pct(text, name="corner report"):
    """The smaller of the late and early derates (%) that the timed paths show."""
    found = {}
    for title, lines in sections(text, name):
        match = DERATE_TITLE.match(title)
        if match:
            if match.group(2) in found:
                raise FlowReportError(f"{name}: two derate sections for {match.group(2)} paths")
            found[match.group(2)] = arc_derate(title, lines, name)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowReportError(f"{name}: no derate section for {kind} paths")
    return min(found.values())


def figures(route_log, corner_report):
    """Return [(name, value)] from the detailed-route log and the corner report."""
    route_text = read(route_log)
    corner_text = read(corner_report)
    slacks = corner_slacks(corner_text, str(corner_report))
    for (corner, check), slack in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {slack} ns")
    return [
        ("route_violations", route_violations(route_text, str(route_log))),
        ("slack_ns", worst_slack(slacks)),
        ("derate_pct", round(derate_pct(corner_text, str(corner_report)), 2)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of an OpenROAD flow run")
    parser.add_argument("route_log", help="the detailed-route log (5_2_route.log)")
    parser.add_argument("corner_report", help="the corner report of the final step (6_corner_checks.rpt)")
    args = parser.parse_args(argv)
    print(f"reading {args.route_log} and {args.corner_report}")
    try:
        rows = figures(args.route_log, args.corner_report)
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
