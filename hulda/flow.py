import argparse
import math
import re
import sys
from pathlib import Path

REPORT_FIGURES = ("cells", "area_um2", "setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns",
                  "antenna_nets")
COUNT_FIGURES = ("cells", "antenna_nets")
DRC_REPORT = "reports/sky130hd/hulda_logic/base/5_route_drc.rpt"
ROUTED_REPORT = "report.log"
RUNTIME = "runtime.txt"

_LINE = re.compile(r"^([a-z][a-z0-9_]*) (\S+)$")
_VIOLATION = re.compile(r"^violation type: \S")
# Detail lines under a violation, as the detailed router writes them
_DETAIL = re.compile(r"^\s+(srcs:|bbox = |congestion information:|comment:)")


class FlowReportError(ValueError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error


def read_figures(path, names):
    """Figures of 'name value' lines; every name exactly once, each a finite number."""
    found = {}
    for line in _read(path).splitlines():
        match = _LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise FlowReportError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{path}: {name} is not finite: {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowReportError(f"{path}: no line for {', '.join(missing)}")
    return found


def count_drc_violations(path):
    """Violations in a detailed-route DRC report; an empty report holds none."""
    count = 0
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        if _VIOLATION.match(line):
            count += 1
        elif not (count and _DETAIL.match(line)):
            raise FlowReportError(f"{path} line {number} is not part of a violation: {line.strip()}")
    return count


def figures(work):
    work = Path(work)
    routed = read_figures(work / ROUTED_REPORT, REPORT_FIGURES)
    for name in COUNT_FIGURES:
        if routed[name] < 0 or routed[name] != int(routed[name]):
            raise FlowReportError(f"{work / ROUTED_REPORT}: {name} is not a count: {routed[name]}")
    runtime = read_figures(work / RUNTIME, ("runtime_s",))["runtime_s"]
    drc = count_drc_violations(work / DRC_REPORT)
    antenna = int(routed["antenna_nets"])
    return {
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_nets": antenna,
        "slack_slow_ns": min(routed["setup_slow_ns"], routed["hold_slow_ns"]),
        "slack_fast_ns": min(routed["setup_fast_ns"], routed["hold_fast_ns"]),
        "setup_slow_ns": routed["setup_slow_ns"],
        "hold_slow_ns": routed["hold_slow_ns"],
        "setup_fast_ns": routed["setup_fast_ns"],
        "hold_fast_ns": routed["hold_fast_ns"],
        "cells": int(routed["cells"]),
        "area_um2": routed["area_um2"],
        "runtime_min": runtime / 60,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulda.flow")
    parser.add_argument("work", help="the flow's work folder (build/flow)")
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.work)
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
