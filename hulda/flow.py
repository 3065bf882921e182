import argparse
import math
import random
import re
import sys
from pathlib import Path

# REPORTS
DRC_REPORT = "reports/sky130hd/hulda_logic/base/5_route_drc.rpt"
ROUTED_REPORT = "report.log"
POWER_REPORT = "power.log"
SIMULATION_LOG = "power/simulation.log"
ACTIVITY = "power/activity.vcd"
STIMULUS = "power/stimulus.txt"
RUNTIME = "runtime.txt"
# The second power run holds code 63, where the supply-power row is read.
FULL_CODE_FOLDER = "power_full_code"
FULL_CODE_POWER_REPORT = "power_full_code.log"

TIMING_CORNERS = ("slow", "cold", "fast", "hot")
ENABLE_CORNERS = ("tt", "slow", "fast")     # analog corners, at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95
ENABLES = tuple(f"cell_en[{bit}]" for bit in range(63)) + ("half_en", "quarter_en")
POWER_GROUPS = {"Clock": "clock", "Sequential": "register", "Combinational": "combinational"}

REPORT_FIGURES = ("cells", "area_um2", "flip_flops", "antenna_nets", "slew_violators", "capacitance_violators",
                  "fanout_violators", "fanout_limit", "clock_period_ns",
                  *(f"{check}_{corner}_ns" for corner in TIMING_CORNERS for check in ("setup", "hold")))
COUNT_FIGURES = ("cells", "flip_flops", "antenna_nets", "slew_violators", "capacitance_violators", "fanout_violators")

# ACTIVITY STIMULUS
# A trimmed register set and a seeded code stream at clk_code's rate.
POWER_SEED = 1
POWER_CODES = 400
POWER_TRIM = {"g1": 920, "g2": -260, "h": (640, 470, 310, 160)}

_LINE = re.compile(r"^([a-z][a-z0-9_]*) (\S+)$")
_VIOLATION = re.compile(r"^violation type: \S")
# Detail lines under a violation, as the detailed router writes them
_DETAIL = re.compile(r"^\s+(srcs:|bbox = |congestion information:|comment:)")
_ENABLE = re.compile(r"^enable (\S+) (\S+) (\S+) (\S+)$")
_UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
_POWER = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)((?:\s+\S+){4})(?:\s+\S+%)?$")
_ACTIVITY = re.compile(r"^(vcd|unannotated)\s+(\d+)$")
_VCD_UNKNOWN = re.compile(r"^(?:[xXzZ]\S+|b\S*[xXzZ]\S*\s+\S+)$")


class FlowReportError(ValueError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error


def _number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{path}: {name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{path}: {name} is not finite: {text}")
    return value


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
        found[name] = _number(path, name, text)
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowReportError(f"{path}: no line for {', '.join(missing)}")
    return found


def _count(path, name, value):
    if value < 0 or value != int(value):
        raise FlowReportError(f"{path}: {name} is not a count: {value}")
    return int(value)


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


# PARASITIC ANNOTATION

def check_annotation(path):
    """Every driver with a net annotated from the SPEF, by the timer's own report.

    Returns the unannotated drivers that have no net, which the report
    script lists on unconnected_driver lines.
    """
    lines = _read(path).splitlines()
    unconnected = {line.split(" ", 1)[1].strip() for line in lines if line.startswith("unconnected_driver ")}
    found = {}
    for index, line in enumerate(lines):
        match = _UNANNOTATED.match(line.strip())
        if not match:
            continue
        kind = "partially unannotated" if match.group(2) else "unannotated"
        if kind in found:
            raise FlowReportError(f"{path}: the {kind} drivers are reported twice")
        pins = []
        for following in lines[index + 1:]:
            if not following.startswith(" "):
                break
            pins.append(following.strip())
        if len(pins) != int(match.group(1)):
            raise FlowReportError(f"{path}: {match.group(1)} {kind} drivers, {len(pins)} listed")
        found[kind] = pins
    for kind in ("unannotated", "partially unannotated"):
        if kind not in found:
            raise FlowReportError(f"{path}: no parasitic annotation report ({kind} drivers)")
    if found["partially unannotated"]:
        raise FlowReportError(f"{path}: {len(found['partially unannotated'])} partially unannotated drivers "
                              f"after reading the SPEF")
    connected = [pin for pin in found["unannotated"] if pin not in unconnected]
    if connected:
        raise FlowReportError(f"{path}: {len(connected)} unannotated drivers after reading the SPEF "
                              f"({', '.join(connected[:3])})")
    return len(found["unannotated"])


# SLACK

def check_slack(path, routed):
    period = routed["clock_period_ns"]
    if period <= 0:
        raise FlowReportError(f"{path}: clock period {period} ns")
    for corner in TIMING_CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_{corner}_ns"
            if routed[name] >= period:
                raise FlowReportError(f"{path}: {name} = {routed[name]:g} is not below the clock period "
                                      f"({period:g} ns), so no path is constrained")


# ENABLE DELAYS

def read_enable_delays(path):
    """Least and greatest clk_code-to-enable delay at each analog corner, over exactly the 65 enables."""
    delays = {corner: {} for corner in ENABLE_CORNERS}
    for line in _read(path).splitlines():
        if not line.startswith("enable "):
            continue
        match = _ENABLE.match(line.strip())
        if not match:
            raise FlowReportError(f"{path}: enable line not understood: {line.strip()}")
        corner, port, early, late = match.groups()
        if corner not in delays:
            raise FlowReportError(f"{path}: enable delay at unknown corner {corner}")
        if port not in ENABLES:
            raise FlowReportError(f"{path}: enable delay of unknown output {port}")
        if port in delays[corner]:
            raise FlowReportError(f"{path}: {port} is given twice at {corner}")
        early = _number(path, f"{port} at {corner}", early)
        late = _number(path, f"{port} at {corner}", late)
        if not 0 < early <= late:
            raise FlowReportError(f"{path}: {port} at {corner} has its earliest arrival {early:g} "
                                  f"after its latest {late:g} or at zero")
        delays[corner][port] = (early, late)
    found = {}
    for corner, ports in delays.items():
        missing = [port for port in ENABLES if port not in ports]
        if missing:
            raise FlowReportError(f"{path}: no enable delay at {corner} for {', '.join(missing[:4])}"
                                  f"{' and more' if len(missing) > 4 else ''}")
        found[f"enable_min_{corner}_ns"] = min(early for early, _ in ports.values())
        found[f"enable_max_{corner}_ns"] = max(late for _, late in ports.values())
    found["enable_min_ns"] = min(found[f"enable_min_{corner}_ns"] for corner in ENABLE_CORNERS)
    found["enable_max_ns"] = max(found[f"enable_max_{corner}_ns"] for corner in ENABLE_CORNERS)
    return found


# LOGIC POWER

def write_stimulus(path, seed=POWER_SEED, length=POWER_CODES, full_code=False):
    """Pins of the trimmed set on the first line, then one code a line, in hex.

    full_code plays code 0 while the logic loads its coefficients and code
    63 after it, instead of the seeded stream.
    """
    from hulda import logic

    regs = logic.trimmed_registers(POWER_TRIM["g1"], POWER_TRIM["g2"], POWER_TRIM["h"])
    if full_code:
        codes = [0] * logic.SETTLE_EDGES + [63] * (length - logic.SETTLE_EDGES)
    else:
        codes = logic.code_stream(random.Random(seed), length)
    pins = logic.pin_values(regs)
    lines = [" ".join(f"{value:x}" for value in pins)] + [f"{code:x}" for code in codes]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def check_simulation(path, codes=POWER_CODES):
    counts = read_figures(path, ("cycles", "unknown_outputs"))
    if counts["cycles"] != codes:
        raise FlowReportError(f"{path}: {counts['cycles']:g} cycles simulated, not {codes}")
    if counts["unknown_outputs"]:
        raise FlowReportError(f"{path}: {counts['unknown_outputs']:g} cycles with unknown enables")


def count_unknown_values(path):
    """Value changes to x or z in a VCD, the first dump included."""
    count = 0
    try:
        with open(path) as vcd:
            for line in vcd:
                if line.startswith("$enddefinitions"):
                    break
            else:
                raise FlowReportError(f"{path}: no $enddefinitions")
            for line in vcd:
                if _VCD_UNKNOWN.match(line.strip()):
                    count += 1
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error
    return count


def read_power(path):
    """vccd power at typical (mW) and its clock-tree, register and combinational parts.

    Every cell pin must take its activity from the VCD.
    """
    text = _read(path)
    if "differs from SDC clock period" in text:
        raise FlowReportError(f"{path}: the simulated clock period differs from the SDC's")
    activity = {}
    groups = {}
    for line in text.splitlines():
        match = _ACTIVITY.match(line.strip())
        if match:
            activity[match.group(1)] = int(match.group(2))
            continue
        match = _POWER.match(line.strip())
        if match:
            name = match.group(1)
            if name in groups:
                raise FlowReportError(f"{path}: power group {name} is given twice")
            internal, switching, leakage, total = (_number(path, f"{name} power", text) * 1e3
                                                   for text in match.group(2).split())
            if not math.isclose(internal + switching + leakage, total, rel_tol=1e-4, abs_tol=1e-9):
                raise FlowReportError(f"{path}: the {name} parts do not add up to its total {total:g} mW")
            groups[name] = total
    if "vcd" not in activity or "unannotated" not in activity:
        raise FlowReportError(f"{path}: no activity annotation report")
    if activity["unannotated"]:
        raise FlowReportError(f"{path}: {activity['unannotated']} pins have no activity from the VCD")
    if not activity["vcd"]:
        raise FlowReportError(f"{path}: no pin took its activity from the VCD")
    missing = [name for name in (*POWER_GROUPS, "Total") if name not in groups]
    if missing:
        raise FlowReportError(f"{path}: no power line for {', '.join(missing)}")
    for name in (*POWER_GROUPS, "Total"):
        if groups[name] <= 0:
            raise FlowReportError(f"{path}: {name} power is {groups[name]:g} mW")
    parts = sum(groups[name] for name in groups if name != "Total")
    if not math.isclose(parts, groups["Total"], rel_tol=1e-3):
        raise FlowReportError(f"{path}: the groups do not add up to the total {groups['Total']:g} mW")
    found = {"logic_power_mw": groups["Total"]}
    for name, label in POWER_GROUPS.items():
        found[f"logic_power_{label}_mw"] = groups[name]
    return found


# FIGURES

def figures(work):
    work = Path(work)
    report = work / ROUTED_REPORT
    routed = read_figures(report, REPORT_FIGURES)
    counts = {name: _count(report, name, routed[name]) for name in COUNT_FIGURES}
    if not 0 < routed["fanout_limit"] < 1e6:
        raise FlowReportError(f"{report}: no fanout limit to count against ({routed['fanout_limit']:g})")
    unconnected = check_annotation(report)
    check_slack(report, routed)
    enables = read_enable_delays(report)

    power = {}
    for folder, report, suffix in (("power", POWER_REPORT, ""),
                                   (FULL_CODE_FOLDER, FULL_CODE_POWER_REPORT, "_full_code")):
        check_simulation(work / folder / "simulation.log")
        activity = work / folder / "activity.vcd"
        unknown = count_unknown_values(activity)
        if unknown:
            raise FlowReportError(f"{activity}: {unknown} changes to an unknown value")
        check_annotation(work / report)
        power.update({name.replace("logic_power", f"logic_power{suffix}"): value
                      for name, value in read_power(work / report).items()})

    runtime = read_figures(work / RUNTIME, ("runtime_s", "report_s"))
    drc = count_drc_violations(work / DRC_REPORT)
    violators = sum(counts[f"{kind}_violators"] for kind in ("slew", "capacitance", "fanout"))
    found = {
        "violations": drc + counts["antenna_nets"] + violators,
        "drc_violations": drc,
        "antenna_nets": counts["antenna_nets"],
        "slew_violators": counts["slew_violators"],
        "capacitance_violators": counts["capacitance_violators"],
        "fanout_violators": counts["fanout_violators"],
        "unconnected_drivers": unconnected,
    }
    for corner in TIMING_CORNERS:
        found[f"slack_{corner}_ns"] = min(routed[f"setup_{corner}_ns"], routed[f"hold_{corner}_ns"])
    for corner in TIMING_CORNERS:
        for check in ("setup", "hold"):
            found[f"{check}_{corner}_ns"] = routed[f"{check}_{corner}_ns"]
    found.update(enables)
    found.update(power)
    found.update({
        "cells": counts["cells"],
        "flip_flops": counts["flip_flops"],
        "area_um2": routed["area_um2"],
        "runtime_min": runtime["runtime_s"] / 60,
        "report_min": runtime["report_s"] / 60,
    })
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulda.flow")
    parser.add_argument("work", nargs="?", help="the flow's work folder (build/flow)")
    parser.add_argument("--write-stimulus", metavar="FILE", help="write the activity run's stimulus and stop")
    parser.add_argument("--full-code", action="store_true", help="with --write-stimulus, hold code 63")
    arguments = parser.parse_args(argv)
    if arguments.write_stimulus:
        write_stimulus(arguments.write_stimulus, full_code=arguments.full_code)
        return 0
    if not arguments.work:
        parser.error("the work folder is needed")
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
