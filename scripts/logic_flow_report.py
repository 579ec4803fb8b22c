#!/usr/bin/env python3
"""Route violations and worst setup and hold slack of the logic's flow, from its finish report and route log."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: '{text}' is not a number")
    return float(text)


# FINISH REPORT
def sections(text):
    """Sections of an OpenROAD report by title, each title line being framed by a row of '=' and of '-'."""
    found = {}
    parts = re.split(r"^=+\n(.*)\n-+\n", text, flags=re.MULTILINE)
    for index in range(1, len(parts) - 1, 2):
        found[parts[index].strip()] = parts[index + 1]
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"the finish report has no section '{title}'")
    return found[title]


def path_slacks(body, what):
    slacks = []
    for line in body.splitlines():
        if re.search(r"\bslack\b", line):
            match = re.fullmatch(rf"\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*", line)
            if not match:
                raise ReportError(f"{what}: unread slack line '{line.strip()}'")
            slacks.append(number(match.group(1), what))
    starts = len(re.findall(r"^Startpoint:", body, flags=re.MULTILINE))
    if not slacks or starts != len(slacks):
        raise ReportError(f"{what}: {starts} paths with {len(slacks)} slacks")
    return slacks


def slacks(text):
    """Worst setup and hold slack in ns over every path group and corner of the finish report."""
    found = sections(text)
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}\s*$", text, flags=re.MULTILINE):
            raise ReportError(f"the finish report never names the {corner} corner")

    worst = section(found, "finish report_worst_slack").strip()
    match = re.fullmatch(r"worst slack max (\S+)", worst)
    if not match:
        raise ReportError(f"report_worst_slack: unread line '{worst}'")
    setup = min([number(match.group(1), "report_worst_slack")]
                + path_slacks(section(found, "finish report_checks -path_delay max"), "setup paths"))
    hold = min(path_slacks(section(found, "finish report_checks -path_delay min"), "hold paths"))
    return setup, hold


# ROUTE LOG
def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", text, flags=re.MULTILINE)
    if not counts:
        raise ReportError("the route log has no violation count")
    last = counts[-1].strip().rstrip(".")
    if not re.fullmatch(r"\d+", last):
        raise ReportError(f"the route log's last violation count '{last}' is not a count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, flags=re.MULTILINE):
        raise ReportError("the route log does not finish detailed routing")
    return int(last)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("finish_report", type=Path)
    parser.add_argument("route_log", type=Path)
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route_log.read_text())
        setup, hold = slacks(args.finish_report.read_text())
    except (OSError, ReportError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
