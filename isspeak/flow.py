"""Figures of the logic's run through the stock flow, read from its reports."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCK_GROUP = "word_clock"

HEADING = re.compile(r"^corner (\S+) (\S+)$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(-?\d+(?:\.\d+)?)$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_TOTAL = re.compile(r"Number of violations = (\d+)\.?$")


def slacks(text):
    """Worst slack in ns of each corner and check, from the per-corner report of slack by path group.

    The report holds a 'corner NAME CHECK' line, then OpenSTA's table of groups and slacks in ps.
    Every corner must have both checks and the word clock's group; any other line fails.
    """
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        heading = HEADING.match(line)
        if heading:
            current = heading.groups()
            if current[0] not in CORNERS or current[1] not in CHECKS:
                raise ValueError(f"line {number}: unknown corner or check in {line!r}")
            if current in found:
                raise ValueError(f"line {number}: {current[0]} {current[1]} repeated")
            found[current] = {}
            continue
        group = GROUP.match(line)
        if not group or current is None:
            raise ValueError(f"line {number}: unparsed {line!r}")
        found[current][group.group(1)] = float(group.group(2))

    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            groups = found.get((corner, check))
            if groups is None:
                raise ValueError(f"no {check} slack at the {corner} corner")
            if CLOCK_GROUP not in groups:
                raise ValueError(f"no {CLOCK_GROUP} group in the {check} slack at the {corner} corner")
            result[f"{check}_slack_{corner}_ns"] = min(groups.values()) / 1000.0
    return result


def derate_percent(text):
    """On-chip variation derate in percent from the timed SDC: the smaller of the early and late margins.

    A side that has no set_timing_derate line counts as no derate. The SDC must create a clock,
    so that an empty or foreign file fails.
    """
    if "create_clock" not in text:
        raise ValueError("the SDC creates no clock")
    early, late = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line)
        if not match:
            raise ValueError(f"unparsed derate {line!r}")
        options, factor = match.group(1).split(), float(match.group(2))
        if ("-early" in options) == ("-late" in options):
            raise ValueError(f"derate with neither or both of -early and -late: {line!r}")
        (early if "-early" in options else late).append(factor)
    if not early or not late:
        return 0.0
    return round(100.0 * min(1.0 - max(early), min(late) - 1.0), 6)


def route_violations(drc_text, log_text):
    """Violations left by the detailed router: the entries of its DRC report, which must agree with
    the count in its log's last summary."""
    entries = sum(1 for line in drc_text.splitlines() if VIOLATION.match(line))
    totals = [int(match.group(1)) for match in map(ROUTE_TOTAL.search, log_text.splitlines()) if match]
    if not totals:
        raise ValueError("the router's log gives no count of violations")
    if totals[-1] != entries:
        raise ValueError(f"the router's log counts {totals[-1]} violations, its DRC report {entries}")
    return entries


def read(reports, results, logs):
    """Every figure of the flow bench from a finished run's folders; a missing file fails."""
    reports, results, logs = Path(reports), Path(results), Path(logs)
    paths = {"corners": reports / "6_corners.rpt", "sdc": results / "6_corners.sdc",
             "drc": reports / "5_route_drc.rpt", "route": logs / "5_2_route.log"}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing flow output: {', '.join(missing)}")
    figures = slacks(paths["corners"].read_text())
    figures["derate_pct"] = derate_percent(paths["sdc"].read_text())
    figures["route_violations"] = route_violations(paths["drc"].read_text(), paths["route"].read_text())
    return figures
