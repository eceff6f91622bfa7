#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py   clock, slacks and routing violations of the flow
# ----------------------------------------------------------------------------
# Reads the corner report that final_report.tcl writes and the metrics of the
# detailed route. A figure that cannot be read stops the script with no
# figure printed.

import json
import re
import sys

CLOCK = "clk"
CORNERS = ("slow", "fast")
RULE = "=" * 74
NUMBER = re.compile(r"-?\d+(\.\d+)?")


class ReportError(Exception):
    pass


# ---- corner report ------------------------------------------------------------
def sections(text):
    """Body lines of each ruled section, by title."""
    found = {}
    for block in text.split(RULE + "\n")[1:]:
        lines = block.splitlines()
        if len(lines) < 2 or not lines[1].startswith("---"):
            raise ReportError(f"section without a ruled title: {lines[:1]}")
        found[lines[0].strip()] = lines[2:]
    return found


def rows(found, title):
    """Rows of the table in one section, each split into words."""
    if title not in found:
        raise ReportError(f"no section '{title}'")
    body = found[title]
    starts = [i for i, line in enumerate(body) if re.fullmatch(r"-{10,}", line.strip())]
    if not starts:
        raise ReportError(f"no table in '{title}'")
    table = []
    for line in body[starts[0] + 1:]:
        if not line.strip():
            break
        table.append(line.split())
    if not table:
        raise ReportError(f"empty table in '{title}'")
    return table


def number(word, title):
    if not NUMBER.fullmatch(word):
        raise ReportError(f"'{word}' in '{title}' is not a number")
    return float(word)


def clock_period(found):
    title = "finish report_clock_properties"
    periods = [number(row[1], title) for row in rows(found, title)
               if row[0] == CLOCK and len(row) >= 2]
    if len(periods) != 1:
        raise ReportError(f"no single clock {CLOCK} in '{title}'")
    return periods[0]


def worst_slack(found, delay):
    """Least slack over every path group of both corners."""
    slacks = []
    for corner in CORNERS:
        title = f"finish report_checks -scenes {corner} -path_delay {delay}"
        for row in rows(found, title):
            if len(row) < 2:
                raise ReportError(f"short line '{' '.join(row)}' in '{title}'")
            slacks.append(number(row[-1], title))
    return min(slacks)


# ---- detailed route -----------------------------------------------------------
def route_violations(path):
    with open(path) as stream:
        try:
            metrics = json.load(stream)
        except json.JSONDecodeError as error:
            raise ReportError(f"{path}: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors")
    if type(count) is not int or count < 0:
        raise ReportError(f"{path}: no count of detailed-routing violations")
    return count


def figures(corner_report, route_metrics):
    with open(corner_report) as stream:
        found = sections(stream.read())
    return {
        "clock_period_ns": f"{clock_period(found):.3f}",
        "setup_slack_ns": f"{worst_slack(found, 'max'):.3f}",
        "hold_slack_ns": f"{worst_slack(found, 'min'):.3f}",
        "route_violations": str(route_violations(route_metrics)),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py CORNER_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2])
    except (OSError, ReportError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
