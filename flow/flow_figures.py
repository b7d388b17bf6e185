#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LARGEST_SLACK_NS = 1e6  # OpenSTA gives about 1e30 where no path is constrained

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"srcs: .*")
BOX = re.compile(r"bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+")
LOG_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FigureError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: unreadable ({error})")


# ROUTING

def drc_violations(path):
    """Violations in detailed routing's DRC report, three lines each. An empty report has none."""
    lines = [line.strip() for line in read(path).splitlines() if line.strip()]
    if len(lines) % 3:
        raise FigureError(f"{path}: {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        for offset, pattern in enumerate((VIOLATION, SOURCES, BOX)):
            if not pattern.fullmatch(lines[start + offset]):
                raise FigureError(f"{path}: unexpected line '{lines[start + offset]}'")
    return len(lines) // 3


def logged_violations(path):
    """The last count that detailed routing logged."""
    counts = LOG_COUNT.findall(read(path))
    if not counts:
        raise FigureError(f"{path}: no count of violations")
    return int(counts[-1])


# TIMING

def slacks(path):
    """{(corner, check): ns} from the lines CORNER_CHECK_ns = X that flow/slack.tcl prints."""
    text = read(path)
    found = {}
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{corner}_{check}_ns"
            lines = re.findall(rf"(?m)^{name} = (.*)$", text)
            if len(lines) != 1:
                raise FigureError(f"{path}: {len(lines)} lines of {name}, not one")
            if not re.fullmatch(NUMBER, lines[0].strip()):
                raise FigureError(f"{path}: {name} is '{lines[0].strip()}', not a number")
            value = float(lines[0])
            if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                raise FigureError(f"{path}: {name} is {lines[0].strip()}, so no path was timed")
            found[corner, check] = value
    return found


def figures(drc, route_log, slack_log):
    violations = drc_violations(drc)
    logged = logged_violations(route_log)
    if logged != violations:
        raise FigureError(f"{route_log} logs {logged} violations, {drc} lists {violations}")
    found = slacks(slack_log)
    result = {"route_violations": violations}
    for corner in CORNERS:
        result[f"{corner}_slack_ns"] = min(found[corner, check] for check in CHECKS)
    for (corner, check), value in found.items():
        result[f"{corner}_{check}_ns"] = value
    return result


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations left after detailed routing, and the worst of setup and "
                                                 "hold slack at the slow and fast corners.")
    parser.add_argument("--drc", required=True, help="detailed routing's DRC report (5_route_drc.rpt)")
    parser.add_argument("--route-log", required=True, help="detailed routing's log (5_2_route.log)")
    parser.add_argument("--slack", required=True, help="output of flow/slack.tcl")
    args = parser.parse_args(argv)
    try:
        result = figures(args.drc, args.route_log, args.slack)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
