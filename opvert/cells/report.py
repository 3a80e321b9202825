"""Cell grid report"""

import csv
import json
import math
import os
import statistics
from dataclasses import dataclass
from pathlib import Path

from opvert.cells.corners import GRID_SUPPLIES, GRID_TEMPERATURES, corner_name, parse_corner

RUN_ROOT = Path("build/cells")
REFERENCE_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
DELAYS_AND_SLEWS = "delays and slews"
DELAY_AND_SLEW_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class GridReportError(RuntimeError):
    """The grid report cannot be written from these records and references."""


class MissingRecord(GridReportError):
    """A corner folder or a cell's grid record is missing."""


class GarbledRecord(GridReportError):
    """A grid record is not JSON or does not hold the measurement points."""


class NonFiniteDelay(GarbledRecord):
    """A grid record holds a delay that is not a finite number."""


class PointMismatch(GridReportError):
    """Two corners measured one arc at different points."""


class MissingReference(GridReportError):
    """signoff's comparison with a kit corner is missing or cannot be read."""


class GarbledReference(GridReportError):
    """signoff's comparison with a kit corner has a wrong header or row."""


class ZeroKitValue(GarbledReference):
    """A kit value of zero leaves the relative error undefined."""


class MissingVerdict(GridReportError):
    """signoff's report.json is missing or gives no verdict."""


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float
    delays_ns: dict


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_record(path, cell, corner):
    path = Path(path)
    if not path.parent.is_dir():
        raise MissingRecord(f"{path} is missing: there is no corner folder {path.parent}")
    if not path.is_file():
        raise MissingRecord(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise GarbledRecord(f"{path} cannot be read as JSON: {error}") from None

    # check that the record is the one its name promises
    if not isinstance(record, dict):
        raise GarbledRecord(f"{path} does not hold a JSON object")
    for key, expected in (("cell", cell), ("corner", corner)):
        if record.get(key) != expected:
            raise GarbledRecord(f"{path} names {key} {record.get(key)!r}, not {expected}")
    points = record.get("points")
    if not isinstance(points, dict) or not points:
        raise GarbledRecord(f"{path} holds no measurement points")

    # read each arc's point and the delay of each edge measured there
    arcs = {}
    for arc, entry in points.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("delay_ns"), dict) or not entry["delay_ns"]:
            raise GarbledRecord(f"{path}: arc {arc} must hold slew_ns, load_pf and the delay_ns of its edges")
        for key in ("slew_ns", "load_pf"):
            if not finite(entry.get(key)) or entry[key] <= 0:
                raise GarbledRecord(f"{path}: arc {arc} {key} must be a positive number")
        for edge, delay in entry["delay_ns"].items():
            if not finite(delay):
                raise NonFiniteDelay(f"{path}: arc {arc} {edge} delay {delay!r} is not a finite number")
        arcs[arc] = Point(float(entry["slew_ns"]), float(entry["load_pf"]),
                          {edge: float(delay) for edge, delay in entry["delay_ns"].items()})
    return arcs


def corner_grid(process, temperatures, supplies):
    return {(t, v): parse_corner(corner_name(process, t, v)).name for t in temperatures for v in supplies}


def read_records(root, cell, corners):
    records = {name: read_record(Path(root) / RUN_ROOT / name / f"{cell}.grid.json", cell, name)
               for name in corners.values()}

    # every record must hold every arc and edge that any corner holds, so that no table cell is empty
    first = next(iter(records.values()))
    arcs = {arc: list(point.delays_ns) for arc, point in first.items()}
    for record in records.values():
        for arc, point in record.items():
            edges = arcs.setdefault(arc, [])
            edges += [edge for edge in point.delays_ns if edge not in edges]
    for name, record in records.items():
        path = Path(root) / RUN_ROOT / name / f"{cell}.grid.json"
        for arc, edges in arcs.items():
            if arc not in record:
                raise GarbledRecord(f"{path} holds no point for arc {arc}, which other corners measured")
            missing = [edge for edge in edges if edge not in record[arc].delays_ns]
            if missing:
                raise GarbledRecord(f"{path}: arc {arc} holds no {missing[0]} delay, which other corners measured")

    # one arc is measured at one point at every corner
    first_name = next(iter(records))
    for arc in arcs:
        chosen = records[first_name][arc]
        for name, record in records.items():
            point = record[arc]
            if (point.slew_ns, point.load_pf) != (chosen.slew_ns, chosen.load_pf):
                raise PointMismatch(
                    f"{cell} {arc} is measured at {chosen.slew_ns:g} ns and {chosen.load_pf:g} pF at {first_name} "
                    f"but at {point.slew_ns:g} ns and {point.load_pf:g} pF at {name}, "
                    "and one table cannot mix two points")
    return records, arcs


def significant(value, digits=4):
    if value == 0:
        return f"{0:.{digits - 1}f}"
    exponent = math.floor(math.log10(abs(float(f"{value:.{digits - 1}e}"))))
    decimals = digits - 1 - exponent
    return f"{round(value, decimals):.{max(decimals, 0)}f}"


def delay_table(records, arc, edge, corners, temperatures, supplies):
    lines = ["| T (C) | " + " | ".join(f"{v:.2f} V" for v in supplies) + " |",
             "|---|" + "---|" * len(supplies)]
    for t in temperatures:
        values = [significant(records[corners[t, v]][arc].delays_ns[edge] * 1000) for v in supplies]
        lines.append(f"| {t:g} | " + " | ".join(values) + " |")
    return lines


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise GarbledReference(f"{path} line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GarbledReference(f"{path} line {line}: {text!r} is not a finite number")
    return value


@dataclass(frozen=True)
class ReferenceRow:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own: float
    kit: float


def read_reference_rows(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MissingReference(f"{path} cannot be read: {error}") from None

    # check the header, then read each row's names and its two values
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != REFERENCE_HEADER:
        raise GarbledReference(f"{path} line 1: the header must be {','.join(REFERENCE_HEADER)}")
    rows = []
    for fields in reader:
        line = reader.line_num
        if len(fields) != len(REFERENCE_HEADER):
            raise GarbledReference(f"{path} line {line} has {len(fields)} fields, not {len(REFERENCE_HEADER)}")
        own, kit = number(fields[5], path, line), number(fields[6], path, line)
        if kit == 0:
            raise ZeroKitValue(f"{path} line {line}: the kit value is zero, so the error is undefined")
        rows.append(ReferenceRow(*fields[:5], own, kit))
    if not rows:
        raise GarbledReference(f"{path} holds no rows")
    return rows


def read_reference(path):
    return [(row.table, row.own, row.kit) for row in read_reference_rows(path)]


def median_errors(rows):
    # group the relative errors in % by table
    errors = {}
    for table, own, kit in rows:
        errors.setdefault(table, []).append(100 * (own - kit) / kit)
    errors = {table: errors[table] for table in sorted(errors)}

    # Pool the delay and slew tables alone, as signoff's reference median does, because constraints are
    # defined differently in the kit and are not judged against it.
    pooled = [100 * (own - kit) / kit for table, own, kit in rows if table in DELAY_AND_SLEW_TABLES]
    if pooled:
        errors[DELAYS_AND_SLEWS] = pooled
    return {table: (len(values), statistics.median(abs(e) for e in values), statistics.median(values))
            for table, values in errors.items()}


def read_verdict(signoff_dir):
    path = Path(signoff_dir) / "report.json"
    try:
        verdict = json.loads(path.read_text()).get("verdict")
    except (OSError, UnicodeDecodeError, ValueError, AttributeError) as error:
        raise MissingVerdict(f"{path} cannot be read as signoff's report: {error}") from None
    if not isinstance(verdict, str) or not verdict.strip():
        raise MissingVerdict(f"{path} gives no verdict")
    return verdict


def markdown(delays, errors, process, signoff_dir, verdict, generator, commit, build_run, signoff_run):
    lines = [f"# Cell grid report, process {process}", "",
             f"This report was generated by `{generator}` at commit {commit}.", "",
             "## Delay at the measurement points", "",
             "Each table gives the delay in ps of one output edge of an arc at the arc's measurement point, "
             "with one row per temperature and one column per supply.", ""]
    for heading, table in delays:
        lines += [heading, "", *table, ""]
    lines += [f"These delays were measured by {build_run}.", "",
              "## Median error against the kit's tables", "",
              "The error of an entry is (own - kit) / kit, taken over every entry that signoff compared "
              "with the kit's Liberty. The row of delays and slews pools the four delay and slew tables and "
              "leaves the constraints out, as signoff's own median does, because the kit defines its "
              "constraints differently.", ""]
    for corner, medians in errors.items():
        lines += [f"### {corner}", "",
                  "| Table | Rows | Median absolute error (%) | Median signed error (%) |", "|---|---|---|---|"]
        lines += [f"| {table} | {count} | {absolute:.2f} | {signed:.2f} |"
                  for table, (count, absolute, signed) in medians.items()]
        lines.append("")
    if not errors:
        lines += ["No kit corner was asked for.", ""]
    lines += [f"These errors were computed by {signoff_run} in {signoff_dir}, whose verdict is {verdict}."]
    return "\n".join(lines) + "\n"


def write_report(root, cells, process, signoff_dir, kit_corners, out, generator, build_run, signoff_run,
                 temperatures=GRID_TEMPERATURES, supplies=GRID_SUPPLIES, *, commit):
    """reads root/build/cells/CORNER/CELL.grid.json for every grid corner and cell, and
    signoff_dir/models/reference.CORNER.csv for each kit corner; writes `out` (a path) and returns it"""
    out = Path(out)
    partial = out.with_name(out.name + ".partial")

    # remove an earlier report, so that a failed run leaves none that reads as good
    for path in (out, partial):
        path.unlink(missing_ok=True)
    if not cells:
        raise GridReportError("name at least one cell")

    # read every cell's records and lay out its tables
    temperatures, supplies = sorted(temperatures), sorted(supplies)
    corners = corner_grid(process, temperatures, supplies)
    delays = []
    for cell in cells:
        records, arcs = read_records(root, cell, corners)
        for arc, edges in arcs.items():
            point = next(iter(records.values()))[arc]
            for edge in edges:
                heading = (f"{cell} {arc}, {edge} edge, at an input slew of {point.slew_ns:g} ns "
                           f"and a load of {point.load_pf:g} pF:")
                delays.append((heading, delay_table(records, arc, edge, corners, temperatures, supplies)))

    # read signoff's comparison at each kit corner, and its verdict
    errors = {}
    for name in kit_corners:
        name = parse_corner(name).name
        errors[name] = median_errors(read_reference(Path(signoff_dir) / "models" / f"reference.{name}.csv"))
    verdict = read_verdict(signoff_dir)

    # write beside the report, then put it in place
    text = markdown(delays, errors, process, signoff_dir, verdict, generator, commit, build_run, signoff_run)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        partial.write_text(text)
        os.replace(partial, out)
    finally:
        partial.unlink(missing_ok=True)
    return out
