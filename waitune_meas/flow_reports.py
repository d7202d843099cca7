import math
import re
import xml.etree.ElementTree as ElementTree

from .waveform import MeasurementError

ROUTER_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("slew_violations", "capacitance_violations", "antenna_violations", "unrouted_nets")
NO_PATH_NS = 1e6    # OpenSTA gives 1e30 s as the slack of a corner with no constrained path


# ROUTER

def route_violations(report, log):
    """Entries of the detailed router's last DRC report. The count must agree with the
    total that the router's log gives after its last iteration."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise MeasurementError(f"route DRC report: unread line {line.strip()!r}")
    totals = ROUTER_TOTAL.findall(log)
    if not totals:
        raise MeasurementError("the router's log gives no violation total")
    if int(totals[-1]) != count:
        raise MeasurementError(
            f"route DRC report lists {count} violations, the router's log {totals[-1]}")
    return count


# LAYOUT

def layout_violations(lyrdb):
    """Items of a KLayout report database (the flow's DRC of its GDS)."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as err:
        raise MeasurementError(f"KLayout DRC report: unreadable ({err})") from err
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError("KLayout DRC report: no report database with items")
    return len(items.findall("item"))


# TIMING SESSION

def corner_figures(text):
    """Slacks (ns) and counts that one corner's timing session wrote, each exactly once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in SLACKS + COUNTS or match.group(1) in values:
            raise MeasurementError(f"timing figures: unread line {line.strip()!r}")
        values[match.group(1)] = match.group(2)
    missing = [name for name in SLACKS + COUNTS if name not in values]
    if missing:
        raise MeasurementError(f"timing figures: no {', '.join(missing)}")
    figures = {}
    for name in SLACKS:
        try:
            figures[name] = float(values[name])
        except ValueError as err:
            raise MeasurementError(f"{name} reads {values[name]!r}, no number") from err
        if not math.isfinite(figures[name]) or abs(figures[name]) >= NO_PATH_NS:
            raise MeasurementError(f"{name} is {values[name]}: no constrained path")
    for name in COUNTS:
        if not values[name].isdigit():
            raise MeasurementError(f"{name} reads {values[name]!r}, no count")
        figures[name] = int(values[name])
    return figures
