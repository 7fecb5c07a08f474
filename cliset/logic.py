"""Logic bench and flow figures"""

import json
import math
import re

DONE = "chopgen_tb: done"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DRC_ERRORS = "detailedroute__route__drc_errors"


def bench_counts(text, names=("failures", "reset_unknown")):
    """Return the counts that one finished testbench run printed, by name."""
    if DONE not in text:
        raise ValueError("the testbench did not finish")
    counts = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in counts:
            raise ValueError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise ValueError(f"the testbench printed no {', '.join(missing)}")
    return counts


def worst_slack(report, check):
    """Return the worst slack in ns that report_worst_slack printed for check (max or min)."""
    if check not in ("max", "min"):
        raise ValueError(f"unknown check {check!r}")
    values = [value for kind, value in WORST_SLACK.findall(report) if kind == check]
    if len(values) != 1:
        raise ValueError(f"expected one 'worst slack {check}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise ValueError(f"worst slack {check} is not a number: {values[0]!r}") from None
    if not math.isfinite(slack):
        raise ValueError(f"worst slack {check} is {values[0]}, so no path is timed")
    return slack


def lowest(slacks, period):
    """Return the lowest of the corners' slacks, each of which must be a timed path's."""
    values = list(slacks)
    if not values:
        raise ValueError("no slack to compare")
    for value in values:
        if not math.isfinite(value) or abs(value) > period:
            raise ValueError(f"slack {value} ns is beyond the {period} ns period, so no path is timed")
    return min(values)


def route_violations(metrics_text):
    """Return the detailed router's violation count from its metrics JSON."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ValueError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_ERRORS not in metrics:
        raise ValueError(f"the route metrics have no {DRC_ERRORS}")
    count = metrics[DRC_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{DRC_ERRORS} is not a count: {count!r}")
    return count


def netlist_cells(verilog):
    """Return the (instance, cell) pairs of a gate netlist, with escapes removed."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", verilog, flags=re.S)
    pairs = re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", text, re.M)
    return sorted((instance.replace("\\", ""), cell) for cell, instance in pairs)


def placed_cells(listing):
    """Return the (instance, cell) pairs and unpowered pin count from the flow's cell listing."""
    pairs = []
    unpowered = 0
    for line in listing.splitlines():
        fields = line.split()
        if not fields or fields[0] != "cell":
            continue
        if len(fields) != 4 or not fields[3].isdigit():
            raise ValueError(f"garbled cell line: {line!r}")
        pairs.append((fields[1].replace("\\", ""), fields[2]))
        unpowered += int(fields[3])
    if not pairs:
        raise ValueError("the cell listing is empty")
    return sorted(pairs), unpowered
