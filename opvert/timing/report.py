"""Timing error report"""

import csv
import json
import os
import shutil
import statistics
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from matplotlib import rc_context
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from opvert.cells.corners import CornerError, parse_corner
from opvert.cells.report import (DELAY_AND_SLEW_TABLES, GarbledReference, MissingReference, ZeroKitValue, finite,
                                 read_reference_rows)
from opvert.timing.dcalc import POINTS_FILE
from opvert.timing.dcalc import POINTS_HEADER as DCALC_HEADER
from opvert.timing.points import POINT_NAMES

LIMITS = Path("signoff/cells.limits.toml")
REPORT_NAME = "report.md"
SOURCES = ("kit", "signoff", "dcalc")
SOURCE_TITLES = {"kit": "The kit's tables", "signoff": "Direct runs by signoff", "dcalc": "Points of the dcalc bench"}
CLASSES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
           ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
PERCENT_EDGES = tuple(range(-20, 21, 2))
PS_EDGES = tuple(range(-20, 21, 2))
KIT_PS_EDGES = tuple(range(-100, 101, 10))
COARSE_EDGES = (-10, -5, -2, 2, 5, 10)
COARSE_LABELS = ("< -10 %", "-10 to -5", "-5 to -2", "-2 to 2", "2 to 5", "5 to 10", "> 10 %")
RUN_SPREAD = 1e-9
DPI = 100


class TimingReportError(RuntimeError):
    """The timing report cannot be written from this signoff folder."""


class BadCorner(TimingReportError):
    """A corner is not named as the kit names its corners."""


class MissingSource(TimingReportError):
    """A file that the report reads is missing or cannot be read."""


class GarbledSource(TimingReportError):
    """A source has a wrong header, row, name or value."""


class ZeroReference(GarbledSource):
    """A reference value of zero leaves the error in % undefined."""


class UnequalRuns(GarbledSource):
    """The ngspice runs of one arcs item give different values."""


class MissingVerdict(TimingReportError):
    """signoff's report.json gives no verdict."""


class MissingCorner(TimingReportError):
    """signoff's report.json holds no direct run at a named corner."""


class UnnamedCorner(TimingReportError):
    """signoff's report.json holds a direct run at a corner that was not named."""


class ForeignOutput(TimingReportError):
    """The output folder holds files that no timing report wrote."""


@dataclass(frozen=True)
class Entry:
    source: str
    corner: str
    cell: str
    arc: str
    arc_class: str
    place: str
    model_ps: float
    reference_ps: float
    miss: bool

    @property
    def error_ps(self):
        return self.model_ps - self.reference_ps

    @property
    def error_pct(self):
        # Take the reference's magnitude, so that a negative setup or hold time keeps the sign of its error in ps.
        return 100 * (self.model_ps - self.reference_ps) / abs(self.reference_ps)


@dataclass(frozen=True)
class Findings:
    verdict: str
    limits: Path
    limit_pct: float
    sections: dict


def bin_counts(errors, edges):
    """counts of the underflow bin, each bin between two edges and the overflow bin; a value on an edge is
    counted in the bin above it, the last edge included"""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"bin edges {list(edges)} must be at least two and strictly increasing")
    bins = np.searchsorted(edges, np.asarray(errors, dtype=float), side="right")
    return [int(count) for count in np.bincount(bins, minlength=len(edges) + 1)]


def corner_names(names):
    if isinstance(names, str):
        raise BadCorner(f"corners must be named in a list, not as the one string {names!r}")
    chosen = []
    for name in names:
        try:
            name = parse_corner(name).name
        except CornerError as error:
            raise BadCorner(str(error)) from None
        if name not in chosen:
            chosen.append(name)
    return chosen


def read_limit(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MissingSource(f"{path} cannot be read: {error}") from None
    try:
        limit = tomllib.loads(text)["limits"]["reference_extracted_pct"]
    except tomllib.TOMLDecodeError as error:
        raise GarbledSource(f"{path} cannot be read as TOML: {error}") from None
    except (KeyError, TypeError):
        raise GarbledSource(f"{path} gives no [limits] reference_extracted_pct") from None
    if not finite(limit) or limit <= 0:
        raise GarbledSource(f"{path}: reference_extracted_pct must be a positive number, not {limit!r}")
    return float(limit)


def kit_entries(path, corner, limit_pct):
    path = Path(path)
    if not path.is_file():
        raise MissingSource(f"{path} is missing, and kit corner {corner} needs it")
    try:
        rows = read_reference_rows(path)
    except ZeroKitValue as error:
        raise ZeroReference(str(error)) from None
    except GarbledReference as error:
        raise GarbledSource(str(error)) from None
    except MissingReference as error:
        raise MissingSource(str(error)) from None

    # class each row, and judge delays and slews alone against the limit
    entries = []
    for row in rows:
        judged = row.table in DELAY_AND_SLEW_TABLES
        arc_class = row.table if judged else f"{row.timing_type} {row.table}"
        entry = Entry("kit", corner, row.cell, row.arc, arc_class, row.index, row.own, row.kit, False)
        entries.append(replace(entry, miss=judged and abs(entry.error_pct) > limit_pct))
    return entries


def read_signoff_report(signoff_dir):
    path = Path(signoff_dir) / "report.json"
    if not path.is_file():
        raise MissingSource(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise GarbledSource(f"{path} cannot be read as JSON: {error}") from None
    if not isinstance(report, dict):
        raise GarbledSource(f"{path} does not hold a JSON object")
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict.strip():
        raise MissingVerdict(f"{path} gives no verdict")
    return path, report


def parse_item_name(path, name):
    parts = name.split("/") if isinstance(name, str) else []
    if (len(parts) not in (5, 6) or not all(parts) or parts[2] not in ("delay", "slew")
            or parts[4] not in ("rise", "fall") or (len(parts) == 6 and parts[5] != "between")):
        raise GarbledSource(f"{path}: arcs item {name!r} is not named CELL/CORNER/delay|slew/RELATED-PIN/rise|fall "
                            "with an optional /between")
    cell, corner, quantity, arc, edge = parts[:5]
    return cell, corner, quantity, arc, edge, len(parts) == 6


def single_run(path, name, runs):
    if not isinstance(runs, list) or not runs:
        raise GarbledSource(f"{path}: arcs item {name} ngspice_ps must be a list of one or more runs, not {runs!r}")
    for value in runs:
        if not finite(value):
            raise GarbledSource(f"{path}: arcs item {name} ngspice_ps holds {value!r}, which is not a finite number")

    # Repeated runs of one deck agree, so runs that differ were not of one point and none is the reference.
    low, high = min(runs), max(runs)
    if high - low > RUN_SPREAD * max(abs(low), abs(high)):
        raise UnequalRuns(f"{path}: arcs item {name} ngspice_ps holds runs from {low!r} to {high!r} ps, "
                          "which differ, so the item has no single reference")
    return float(runs[0])


def signoff_entries(path, report, corners):
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise GarbledSource(f"{path} holds no checks.arcs.items") from None
    if not isinstance(items, list):
        raise GarbledSource(f"{path}: checks.arcs.items is not a list")

    # read every item that carries a table value and ngspice's
    entries = {corner: [] for corner in corners}
    for item in items:
        if not isinstance(item, dict):
            raise GarbledSource(f"{path}: checks.arcs.items holds {item!r}, which is not an object")
        carried = [key in item for key in ("table_ps", "ngspice_ps")]
        if not any(carried):
            continue
        name = item.get("name")
        if not all(carried):
            raise GarbledSource(f"{path}: arcs item {name} carries only one of table_ps and ngspice_ps")
        cell, corner, quantity, arc, edge, between = parse_item_name(path, name)
        if corner not in entries:
            raise UnnamedCorner(f"{path}: arcs item {name} lies at corner {corner}, which was not named, "
                                "so its error would go unreported")
        table = item["table_ps"]
        if not finite(table):
            raise GarbledSource(f"{path}: arcs item {name} table_ps {table!r} is not a finite number")
        reference = single_run(path, name, item["ngspice_ps"])
        if reference == 0:
            raise ZeroReference(f"{path}: arcs item {name} ngspice_ps is zero, so the error in % is undefined")
        status = item.get("status")
        if not isinstance(status, str) or not status:
            raise GarbledSource(f"{path}: arcs item {name} gives no status")
        entries[corner].append(Entry("signoff", corner, cell, arc, CLASSES[quantity, edge],
                                     "between" if between else "grid point", float(table), reference,
                                     status != "pass"))

    # check that every named corner was run
    for corner, found in entries.items():
        if not found:
            raise MissingCorner(f"{path} holds no direct run at corner {corner}")
    return entries


def read_number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not finite(value):
        raise GarbledSource(f"{path} line {line}: {column} {text!r} is not a finite number")
    return value


def read_flag(text, path, line, column):
    if text not in ("0", "1"):
        raise GarbledSource(f"{path} line {line}: {column} {text!r} must be 0 or 1")
    return text == "1"


def dcalc_entries(path, corner):
    path = Path(path)
    if not path.is_file():
        raise MissingSource(f"{path} is missing, and corner {corner} needs the dcalc bench's points")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MissingSource(f"{path} cannot be read: {error}") from None

    # check the header
    reader = csv.reader(text.splitlines())
    if next(reader, None) != DCALC_HEADER:
        raise GarbledSource(f"{path} line 1: the header must be {','.join(DCALC_HEADER)}")

    # read each point's delay and slew, with the bench's own judgement of each
    entries = []
    for fields in reader:
        line = reader.line_num
        if len(fields) != len(DCALC_HEADER):
            raise GarbledSource(f"{path} line {line} has {len(fields)} fields, not {len(DCALC_HEADER)}")
        row = dict(zip(DCALC_HEADER, fields))
        if not row["cell"] or "-" not in row["arc"]:
            raise GarbledSource(f"{path} line {line}: a row must name its cell and its arc as RELATED-PIN")
        if row["edge"] not in ("rise", "fall"):
            raise GarbledSource(f"{path} line {line}: edge {row['edge']!r} must be rise or fall")
        if row["point"] not in POINT_NAMES:
            raise GarbledSource(f"{path} line {line}: point {row['point']!r} must be one of {', '.join(POINT_NAMES)}")
        slew, load = (read_number(row[column], path, line, column) for column in ("slew_ns", "load_pf"))
        place = f"{row['point']} (slew {slew:.4g} ns, load {load:.4g} pF)"
        if row["side_state"]:
            place += f", {row['side_state']}"
        for quantity in ("delay", "slew"):
            model = read_number(row[f"liberty_{quantity}_ps"], path, line, f"liberty_{quantity}_ps")
            reference = read_number(row[f"ngspice_{quantity}_ps"], path, line, f"ngspice_{quantity}_ps")
            if reference == 0:
                raise ZeroReference(f"{path} line {line}: ngspice_{quantity}_ps is zero, "
                                    "so the error in % is undefined")
            miss = read_flag(row[f"{quantity}_miss"], path, line, f"{quantity}_miss")
            entries.append(Entry("dcalc", corner, row["cell"], row["arc"], CLASSES[quantity, row["edge"]], place,
                                 model, reference, miss))
    if not entries:
        raise GarbledSource(f"{path} holds no rows")
    return entries


def collect(signoff_dir, corners, kit_corners, limits=LIMITS):
    corners, kit_corners = corner_names(corners), corner_names(kit_corners)
    if not corners and not kit_corners:
        raise TimingReportError("name at least one corner")
    signoff_dir = Path(signoff_dir)
    limit_pct = read_limit(limits)
    path, report = read_signoff_report(signoff_dir)

    # read each source at each of its corners
    sections = {}
    for corner in kit_corners:
        sections["kit", corner] = kit_entries(signoff_dir / "models" / f"reference.{corner}.csv", corner, limit_pct)
    for corner, entries in signoff_entries(path, report, corners).items():
        sections["signoff", corner] = entries
    for corner in corners:
        sections["dcalc", corner] = dcalc_entries(signoff_dir / "spec" / "dcalc" / corner / POINTS_FILE,
                                                  corner)
    return Findings(report["verdict"], Path(limits), limit_pct, sections)


def miss_order(entry):
    return (SOURCES.index(entry.source), entry.corner, entry.cell, entry.arc, entry.arc_class, entry.place)


def sorted_misses(findings):
    return sorted((entry for entries in findings.sections.values() for entry in entries if entry.miss),
                  key=miss_order)


def read_misses(signoff_dir, corners, kit_corners, *, limits=LIMITS):
    """every miss of every source, sorted by source, corner, cell and arc"""
    return sorted_misses(collect(signoff_dir, corners, kit_corners, limits))


def miss_text(entry):
    return (f"{entry.source} {entry.corner} {entry.cell} {entry.arc} {entry.arc_class} at {entry.place}: "
            f"model {entry.model_ps:.2f} ps, reference {entry.reference_ps:.2f} ps, "
            f"error {entry.error_pct:+.2f} % ({entry.error_ps:+.2f} ps)")


def class_order(entries):
    classes = {entry.arc_class for entry in entries}
    return ([table for table in DELAY_AND_SLEW_TABLES if table in classes]
            + sorted(classes - set(DELAY_AND_SLEW_TABLES)))


def by_class(entries):
    return {arc_class: [entry for entry in entries if entry.arc_class == arc_class]
            for arc_class in class_order(entries)}


def draw_histogram(axes, errors, edges, unit):
    counts = bin_counts(errors, edges)
    width = edges[1] - edges[0]

    # draw the bins inside the edges, then the underflow and overflow bins apart at the ends
    axes.bar(edges[:-1], counts[1:-1], width=np.diff(edges), align="edge", color="tab:blue",
             edgecolor="white", linewidth=0.5)
    ends = (edges[0] - 3 * width, edges[-1] + 2 * width)
    axes.bar(ends, (counts[0], counts[-1]), width=width, align="edge", color="0.55", edgecolor="white",
             linewidth=0.5)
    for start, count in zip(ends, (counts[0], counts[-1])):
        if count:
            axes.annotate(str(count), (start + width / 2, count), ha="center", va="bottom", fontsize=7,
                          xytext=(0, 1), textcoords="offset points")

    # label the ends by their ranges
    middle = [edge for edge in edges if edge % (5 * width) == 0]
    axes.set_xticks([ends[0] + width / 2, *middle, ends[1] + width / 2],
                    labels=[f"< {edges[0]:g}", *(f"{edge:g}" for edge in middle), f"\u2265 {edges[-1]:g}"])
    axes.set_xlim(ends[0] - width / 2, ends[1] + 1.5 * width)
    axes.axvline(0, color="0.3", linewidth=0.6)
    axes.set_xlabel(f"signed error ({unit})", fontsize=8)
    axes.set_ylabel("entries", fontsize=8)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.tick_params(labelsize=7)
    axes.margins(y=0.15)


def plot_section(path, title, entries, ps_edges=PS_EDGES):
    classes = by_class(entries)

    # Draw without anti-aliasing, which keeps each figure small.
    with rc_context({"lines.antialiased": False, "patch.antialiased": False, "text.antialiased": False}):
        figure = Figure(figsize=(10, 1.9 * len(classes) + 0.8), layout="constrained")
        FigureCanvasAgg(figure)
        grid = figure.subplots(len(classes), 2, squeeze=False)

        # draw one pair of panels per arc class, % on the left and ps on the right
        for row, (arc_class, members) in zip(grid, classes.items()):
            draw_histogram(row[0], [entry.error_pct for entry in members], PERCENT_EDGES, "%")
            draw_histogram(row[1], [entry.error_ps for entry in members], ps_edges, "ps")
            for axes in row:
                axes.set_title(f"{arc_class}, {len(members)} entr{'y' if len(members) == 1 else 'ies'}", fontsize=9,
                               loc="left")

        figure.suptitle(title, fontsize=11)
        figure.savefig(path, dpi=DPI, format="png")
    return path


def summary_table(entries):
    lines = ["| Arc class | Entries | Median error (%) | Median error (ps) | " + " | ".join(COARSE_LABELS) + " |",
             "|---|---|---|---|" + "---|" * len(COARSE_LABELS)]
    for arc_class, members in by_class(entries).items():
        percent = [entry.error_pct for entry in members]
        ps = [entry.error_ps for entry in members]
        coarse = bin_counts(percent, COARSE_EDGES)
        lines.append(f"| {arc_class} | {len(members)} | {statistics.median(percent):.2f} | "
                     f"{statistics.median(ps):.2f} | " + " | ".join(str(count) for count in coarse) + " |")
    return lines


def miss_table(misses):
    lines = ["| Source | Corner | Cell | Arc | Arc class | Point or index | Model (ps) | Reference (ps) | "
             "Error (%) | Error (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in misses:
        lines.append(f"| {entry.source} | {entry.corner} | {entry.cell} | {entry.arc} | {entry.arc_class} | "
                     f"{entry.place} | {entry.model_ps:.2f} | {entry.reference_ps:.2f} | {entry.error_pct:+.2f} | "
                     f"{entry.error_ps:+.2f} |")
    return lines


def constraint_sentence(entries):
    constraints = [abs(entry.error_pct) for entry in entries if entry.arc_class not in DELAY_AND_SLEW_TABLES]
    if not constraints:
        return "This corner holds no constraint entries."
    return f"At the median, the written constraints lie {statistics.median(constraints):.0f} % from the kit's here."


def markdown(findings, figures, signoff_dir, generator, commit):
    limit = f"{findings.limit_pct:g} %"
    lines = ["# Timing error report", "",
             f"This report was generated by `{generator}` at commit {commit}. Its figures come from signoff's "
             f"folder {signoff_dir}, whose verdict is {findings.verdict}.", "",
             "## Errors", "",
             "The error of an entry is its model less its reference, in ps and in % of the reference. The % is "
             "taken of the reference's magnitude, so that a negative reference (a setup or hold time can be "
             "negative) keeps the sign of its error in ps. A positive error means that the model gives the larger "
             "value.", "",
             "| Source | Model | Reference | Miss |", "|---|---|---|---|",
             "| The kit's tables | the written entry (own_ps in models/reference.CORNER.csv) | the kit's entry "
             f"(kit_ps) | a delay or slew entry more than {limit} from the kit's (reference_extracted_pct in "
             f"{findings.limits}) |",
             "| Direct runs by signoff | the table value of an arcs item in report.json (table_ps) | ngspice's run "
             "(ngspice_ps) | an item whose status is not pass |",
             "| Points of the dcalc bench | the Liberty value at the point (liberty_delay_ps, liberty_slew_ps in "
             "spec/dcalc/CORNER/dcalc_points.csv) | ngspice's run (ngspice_delay_ps, ngspice_slew_ps) | a value "
             "that the bench marked in delay_miss or slew_miss |", "",
             "Every entry belongs to an arc class. A delay or slew belongs to its table (cell_rise, cell_fall, "
             "rise_transition, fall_transition), and a constraint to its timing type and table "
             "(setup_falling rise_constraint).", "",
             "Each figure holds one pair of histograms per arc class, the signed error in % on the left and in ps "
             "on the right. Both have bins 2 wide from -20 to 20, but for the kit's tables, whose errors reach "
             "tens of ps on slow arcs, the ps histograms have bins 10 ps wide from -100 ps to 100 ps. An underflow "
             "and an overflow bin are drawn apart at the ends. Each text table gives the count, the median signed "
             "errors and the counts in coarse bins of the error in %. A value exactly on a bin edge is counted in "
             "the bin above it. This is "
             "numpy's convention for every edge but the last, and here the last edge follows it too, so an error "
             "of exactly 20 is counted as overflow and one of exactly 10 % in the bin > 10 %.", ""]

    # write one section per source, with a figure and a table per corner
    for source in SOURCES:
        corners = [corner for found, corner in findings.sections if found == source]
        if not corners:
            continue
        lines += [f"## {SOURCE_TITLES[source]}", ""]
        if source == "kit":
            lines += ["Constraints enter the histograms but are never listed as misses, because the kit defines "
                      "its constraints differently.", ""]
        for corner in corners:
            entries = findings.sections[source, corner]
            lines += [f"### {corner}", "", f"![{SOURCE_TITLES[source]} at {corner}]({figures[source, corner]})", "",
                      *summary_table(entries), ""]
            if source == "kit":
                lines += [constraint_sentence(entries), ""]

    # list every miss of every source
    misses = sorted_misses(findings)
    counts = {source: sum(entry.source == source for entry in misses) for source in SOURCES}
    lines += ["## Misses", "",
              "The list holds every miss of every source, sorted by source in the order above, then by corner, "
              f"cell and arc. There are {len(misses)} misses ({counts['kit']} of the kit's tables, "
              f"{counts['signoff']} of the direct runs and {counts['dcalc']} of the dcalc bench).", ""]
    lines += miss_table(misses) if misses else ["No source holds a miss."]
    return "\n".join(lines) + "\n"


def remove_earlier(path):
    if not path.exists() and not path.is_symlink():
        return
    if path.is_symlink() or not path.is_dir():
        raise ForeignOutput(f"{path} is not a folder of an earlier timing report, so it is left alone")
    written = [child for child in path.iterdir()
               if child.is_file() and not child.is_symlink() and (child.name == REPORT_NAME or child.suffix == ".png")]
    foreign = [child.name for child in path.iterdir() if child not in written]
    if foreign:
        raise ForeignOutput(f"{path} holds {sorted(foreign)[0]}, which no timing report writes, so it is left alone")
    shutil.rmtree(path)


def write_report(signoff_dir, corners, kit_corners, out_dir, generator, commit, *, limits=LIMITS):
    """reads signoff_dir's kit tables at kit_corners, and its report.json and dcalc points at corners;
    writes out_dir/report.md and one figure per source and corner, and returns the report's path"""
    out = Path(out_dir)
    partial = out.with_name(out.name + ".partial")

    # remove an earlier report, so that a failed run leaves none that reads as good
    for path in (out, partial):
        remove_earlier(path)
    findings = collect(signoff_dir, corners, kit_corners, limits)

    # write into a fresh folder, then put it in place
    partial.mkdir(parents=True)
    try:
        figures = {}
        for number, (source, corner) in enumerate(findings.sections, 1):
            print(f"timing report: figure {number} of {len(findings.sections)}, {source} at {corner}", flush=True)
            title = f"{SOURCE_TITLES[source]} at {corner}, commit {commit}"
            ps_edges = KIT_PS_EDGES if source == "kit" else PS_EDGES
            figures[source, corner] = plot_section(partial / f"{source}.{corner}.png", title,
                                                   findings.sections[source, corner], ps_edges).name
        (partial / REPORT_NAME).write_text(markdown(findings, figures, signoff_dir, generator, commit))
        os.replace(partial, out)
    finally:
        if partial.exists():
            shutil.rmtree(partial)
    return out / REPORT_NAME
