"""Routed control logic figures"""

import argparse
import re
import sys
from pathlib import Path

from ishmarg.inputs import read_input

PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.M)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
MAX_BORROW = re.compile(r"^\s*max time borrow\s+(\S+)\s*$", re.M)
ACTUAL_BORROW = re.compile(r"^\s*actual time borrow\s+(\S+)\s*$", re.M)
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")


class FlowError(Exception):
    """A report that gives no figure."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is {text!r}, not a number") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{what} is {text!r}, not a finite number")
    return value


def one(pattern, block, what):
    found = pattern.findall(block)
    if len(found) != 1:
        raise FlowError(f"{len(found)} {what} lines in one path, expected 1")
    return found[0]


def read_paths(text, source):
    """Return [(path type, endpoint, slack in ns)] from a report_checks listing.

    A latch that borrows is reported with zero slack, so its slack is taken
    against the closing edge instead: the borrow that it had left.
    """
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if blocks[0].strip():
        raise FlowError(f"{source} has text before its first path")
    paths = []
    for block in blocks[1:]:
        path_type = one(PATH_TYPE, block, f"'Path Type' in {source}")
        endpoint = one(ENDPOINT, block, f"'Endpoint' in {source}")
        slack = number(one(SLACK, block, f"slack in {source}"), f"slack of {endpoint} in {source}")
        limits = MAX_BORROW.findall(block)
        borrowed = ACTUAL_BORROW.findall(block)
        if len(limits) != len(borrowed) or len(limits) > 1:
            raise FlowError(f"{source}: borrowing of {endpoint} is not one pair of max and actual borrow")
        if limits:
            if path_type != "max":
                raise FlowError(f"{source}: hold path to {endpoint} reports time borrowing")
            slack += (number(limits[0], f"max borrow of {endpoint} in {source}")
                      - number(borrowed[0], f"actual borrow of {endpoint} in {source}"))
        paths.append((path_type, endpoint, slack))
    for path_type in ("max", "min"):
        if not any(path[0] == path_type for path in paths):
            raise FlowError(f"{source} has no {path_type} path")
    return paths


def worst_slacks(report):
    """Return (worst setup, its endpoint, worst hold, its endpoint) of one corner's report."""
    paths = read_paths(read_input(report, "timing report", FlowError), report)
    setup = min((slack, endpoint) for path_type, endpoint, slack in paths if path_type == "max")
    hold = min((slack, endpoint) for path_type, endpoint, slack in paths if path_type == "min")
    return setup[0], setup[1], hold[0], hold[1]


def count_route_violations(report, log):
    """Return the detailed router's violations, from its report and checked against its log."""
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"routing report {report} does not exist")
    entries = 0
    for line in report.read_text().splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"routing report {report} has an unknown line: {line!r}")
    counts = ROUTE_VIOLATIONS.findall(read_input(log, "detailed routing log", FlowError))
    if not counts:
        raise FlowError(f"detailed routing log {log} gives no number of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"detailed routing log {log} gives {counts[-1]} violations,"
                        f" its report {report} lists {entries}")
    return entries


def count_antenna_violations(log):
    """Return the nets that the last check_antennas in a log found in violation."""
    counts = ANTENNA_NETS.findall(read_input(log, "antenna check log", FlowError))
    if not counts:
        raise FlowError(f"antenna check log {log} gives no number of net violations")
    return int(counts[-1])


def corner_report(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=REPORT")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", type=corner_report, action="append", required=True,
                        help="CORNER=REPORT, one for each corner")
    parser.add_argument("--route-report", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--antenna-log", required=True, help="log of check_antennas on the routed design")
    arguments = parser.parse_args(argv)

    try:
        setups, holds = [], []
        for corner, report in arguments.timing:
            setup, setup_end, hold, hold_end = worst_slacks(report)
            print(f"{corner}: worst setup {setup:.4f} ns at {setup_end}, worst hold {hold:.4f} ns at {hold_end}")
            setups.append(setup)
            holds.append(hold)
        routing = count_route_violations(arguments.route_report, arguments.route_log)
        antennas = count_antenna_violations(arguments.antenna_log)
        print(f"detailed routing: {routing} violations, antenna check: {antennas} nets")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    print(f"violations = {routing + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
