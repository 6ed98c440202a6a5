"""Figures of the logic's run through the stock flow, read from its reports."""

import re
import tomllib
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCK_GROUP = "word_clock"

HEADING = re.compile(r"^corner (\S+) (\S+)$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(-?\d+(?:\.\d+)?)$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_TOTAL = re.compile(r"Number of violations = (\d+)\.?$")
DESIGN_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")
DENSITY = re.compile(r"^(?:export\s+)?PLACE_DENSITY\s*[:?]?=\s*(.*?)\s*$")
CELL_ROW = re.compile(r"^(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)$")

# cell types that carry no logic: well taps, end caps, fill, antenna diodes and the ties of unused pins
PHYSICAL_CELLS = ("Tap cell", "Endcap cell", "Fill cell", "Antenna cell", "Tie cell")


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


def utilisation_percent(text):
    """Core utilisation in percent from the log of the floorplan's last step, which reports the design
    area once, taps included."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("Design area")]
    if len(lines) != 1:
        raise ValueError(f"expected one design-area line in the floorplan's log, found {len(lines)}")
    match = DESIGN_AREA.match(lines[0])
    if not match:
        raise ValueError(f"unparsed design area {lines[0]!r}")
    return float(match.group(2))


def place_density(text):
    """The placer's target density from the flow's configuration: one assignment of a fraction."""
    values = []
    for line in text.splitlines():
        match = DENSITY.match(line.split("#")[0].strip())
        if match:
            values.append(match.group(1))
    if len(values) != 1:
        raise ValueError(f"expected one PLACE_DENSITY in the flow's configuration, found {len(values)}")
    try:
        density = float(values[0])
    except ValueError:
        raise ValueError(f"unparsed PLACE_DENSITY {values[0]!r}") from None
    if not 0.0 < density <= 1.0:
        raise ValueError(f"PLACE_DENSITY {density:g} is not a fraction of the core")
    return density


def derate_bound(text, row="timing_derate"):
    """The least derate in percent that the limits give the derate row."""
    limits = tomllib.loads(text)
    rows = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise ValueError(f"expected one {row} row in the limits, found {len(rows)}")
    bound = rows[0].get("min")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)):
        raise ValueError(f"the {row} row has no numeric min")
    return float(bound)


def cell_count(text):
    """Cells of the routed logic from the final report's cell-type table, less taps, end caps, fill,
    antenna diodes and ties. The table's rows must add up to its total."""
    starts = [number for number, line in enumerate(text.splitlines()) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise ValueError(f"expected one cell-type table in the final report, found {len(starts)}")
    counts, total = {}, None
    for line in text.splitlines()[starts[0] + 1:]:
        match = CELL_ROW.match(line.strip())
        if not match or not line.startswith(" "):
            break
        kind, count = match.group(1), int(match.group(2))
        if kind == "Total":
            total = count
            break
        if kind in counts:
            raise ValueError(f"cell type {kind!r} repeated")
        counts[kind] = count
    if total is None:
        raise ValueError("the cell-type table has no total")
    if sum(counts.values()) != total:
        raise ValueError(f"the cell types add up to {sum(counts.values())}, not the table's total {total}")
    return total - sum(counts.get(kind, 0) for kind in PHYSICAL_CELLS)


def floorplan_faults(figures, density_pct, derate_min_pct):
    """Why a floorplan must not be routed: its utilisation above the placer's density, or its derate
    below the least that the limits allow. An empty list lets it route."""
    utilisation, derate = figures["core_utilisation_pct"], figures["derate_pct"]
    faults = []
    if utilisation > density_pct:
        faults.append(f"its utilisation of {utilisation:g}% is above the placer's density of {density_pct:g}%")
    if derate < derate_min_pct:
        faults.append(f"its constraints derate by {derate:g}%, less than the {derate_min_pct:g}% required")
    return faults


def require(paths):
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing flow output: {', '.join(missing)}")


def read_floorplan(results, logs):
    """Utilisation and derate of the floorplan: the last step's log and the constraints written there."""
    results, logs = Path(results), Path(logs)
    paths = {"log": logs / "2_4_floorplan_pdn.log", "sdc": results / "2_floorplan.sdc"}
    require(paths)
    return {"core_utilisation_pct": utilisation_percent(paths["log"].read_text(errors="replace")),
            "derate_pct": derate_percent(paths["sdc"].read_text())}


def read(reports, results, logs):
    """Every figure of the routed logic from a finished run's folders; a missing file fails."""
    reports, results, logs = Path(reports), Path(results), Path(logs)
    paths = {"corners": reports / "6_corners.rpt", "sdc": results / "6_corners.sdc",
             "drc": reports / "5_route_drc.rpt", "route": logs / "5_2_route.log", "final": logs / "6_report.log"}
    require(paths)
    figures = slacks(paths["corners"].read_text())
    figures["derate_pct"] = derate_percent(paths["sdc"].read_text())
    figures["route_violations"] = route_violations(paths["drc"].read_text(), paths["route"].read_text())
    figures["cell_count"] = cell_count(paths["final"].read_text(errors="replace"))
    return figures
