"""Violations and worst slack of the trim logic from the OpenROAD flow's reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}

# Routing DRC and antenna nets after the router's own repair, then the finished design's electrical rules.
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_METRICS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout")

SECTION = re.compile(r"^==== (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)(?:\s+\((?:MET|VIOLATED)\))?$")
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$")


class ReportError(Exception):
    pass


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


# SLACK

def read_slack(path):
    """Worst slack of each (corner, check) section written by flow/trim_slack.tcl, over its path groups."""
    sections = {}
    current = None
    for number, line in enumerate(_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        line = line.strip()
        header = SECTION.match(line)
        if header:
            key = header.groups()
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise ReportError(f"{where}: unknown section {line!r}")
            if key in sections:
                raise ReportError(f"{where}: section {line!r} repeated")
            sections[key] = []
            current = key
            continue
        if not line or set(line) == {"-"} or line.split() == ["Group", "Slack"]:
            continue
        if current is None:
            raise ReportError(f"{where}: {line!r} before the first section")
        row = GROUP_ROW.match(line)
        if not row:
            raise ReportError(f"{where}: not a path group and slack: {line!r}")
        sections[current].append(_number(row.group(2), where))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = sections.get((corner, check))
            if slacks is None:
                raise ReportError(f"{path}: no {corner} {check} section")
            if not slacks:
                raise ReportError(f"{path}: no path group in the {corner} {check} section")
            worst[corner, check] = min(slacks)
    return worst


# DERATE

def check_derate(path):
    """Raise unless the SDC that the flow ended with holds exactly the project's derates."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        match = DERATE.match(line.strip())
        if match:
            found[match.group(1)] = _number(match.group(2), f"{path}:{number}")
    for edge, value in DERATES.items():
        if edge not in found:
            raise ReportError(f"{path}: no set_timing_derate -{edge}")
        if abs(found[edge] - value) > 1e-6:
            raise ReportError(f"{path}: derate -{edge} is {found[edge]:g}, not {value:g}")


# VIOLATIONS

def read_counts(path, names):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    counts = {}
    for name in names:
        if name not in metrics:
            raise ReportError(f"{path}: no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
            raise ReportError(f"{path}: {name} is {value!r}, not a count")
        counts[name] = int(value)
    return counts


# FIGURES

def figures(slack, sdc, route, finish):
    check_derate(sdc)
    worst = read_slack(slack)
    counts = read_counts(route, ROUTE_METRICS)
    counts.update(read_counts(finish, FINISH_METRICS))
    result = {"violations": sum(counts.values())}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(worst[corner, check] for check in CHECKS)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flowreport")
    parser.add_argument("--slack", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--finish", required=True)
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.slack, arguments.sdc, arguments.route, arguments.finish)
    except ReportError as error:
        sys.exit(f"flowreport: {error}")
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    main()
