"""report_dcalc bench"""

import csv
import io
import os
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from opvert import spice
from opvert.cells import liberty
from opvert.cells.characterize import NetlistPortError, netlist_ports
from opvert.timing import points as check_points
from opvert.timing import reference, sta

ERROR_PCT = 5.0
ERROR_PS = 2.0
POINTS_PER_EDGE = 3
SUPPLY_TOLERANCE = 1e-6
DELAY_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
POINTS_HEADER = ["cell", "arc", "edge", "point", "slew_ns", "load_pf", "side_state", "liberty_delay_ps",
                 "ngspice_delay_ps", "delay_miss", "liberty_slew_ps", "ngspice_slew_ps", "slew_miss"]
POINTS_FILE = "dcalc_points.csv"


class DcalcError(RuntimeError):
    """The dcalc bench cannot run on these inputs."""


class MissingInput(DcalcError):
    """A library, netlist or folder that the bench reads is missing."""


class UnsupportedLibrary(DcalcError):
    """A written library is of a form the bench does not check."""


class SupplyMismatch(DcalcError):
    """A library's voltage_map or operating conditions disagree with the corner."""


class IndexMismatch(DcalcError):
    """The delay and transition tables of one arc edge have different indexes."""


@dataclass(frozen=True)
class ArcEdge:
    cell: str
    related_pin: str
    pin: str
    edge: str
    slew_index: tuple
    load_index: tuple

    @property
    def arc(self):
        return f"{self.related_pin}-{self.pin}"


@dataclass
class CellPlan:
    path: Path
    library: reference.Library
    tables: dict
    netlist: Path
    ports: list
    edges: list = field(default_factory=list)
    points: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Compared:
    cell: str
    arc: str
    edge: str
    point: str
    slew_ns: float
    load_pf: float
    side_state: str
    liberty_delay_ps: float
    ngspice_delay_ps: float
    liberty_slew_ps: float
    ngspice_slew_ps: float

    @property
    def delay_miss(self):
        return misses(self.liberty_delay_ps, self.ngspice_delay_ps)

    @property
    def slew_miss(self):
        return misses(self.liberty_slew_ps, self.ngspice_slew_ps)


# judge one value
def error_pct(model_ps, reference_ps):
    return 100 * (model_ps - reference_ps) / abs(reference_ps) if reference_ps else float("inf")


def misses(model_ps, reference_ps):
    """a value misses when it differs from the reference by more than 5 % or 2 ps, whichever is larger"""
    return abs(model_ps - reference_ps) > max(ERROR_PCT / 100 * abs(reference_ps), ERROR_PS)


# read a written library
def read_library(path, vdd, temperature):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} does not exist")
    tables = liberty.read_library(path)
    if len(tables["cells"]) != 1:
        raise UnsupportedLibrary(f"{path} holds {len(tables['cells'])} cells, not one")
    conditions = tables["operating_conditions"]
    if abs(conditions.voltage - vdd) > SUPPLY_TOLERANCE or abs(conditions.temperature - temperature) > 1e-6:
        raise SupplyMismatch(f"{path} is written for {conditions.voltage:g} V and {conditions.temperature:g} C, "
                             f"not the corner's {vdd:g} V and {temperature:g} C")
    group = parse_liberty(path.read_text())
    cell_group = group.get_groups("cell")[0]
    cell = liberty.plain(cell_group.args[0])
    where = f"{path} cell {cell}"

    # read the thresholds and the rails
    thresholds = {name: float(liberty.attribute(group, name, str(path))) for name in liberty.THRESHOLDS}
    derate = float(liberty.attribute(group, "slew_derate_from_library", str(path)))
    voltage_map = tables["voltage_map"]
    rails = {}
    for pg_pin in cell_group.get_groups("pg_pin"):
        name = liberty.plain(pg_pin.args[0])
        level = voltage_map.get(liberty.plain(liberty.attribute(pg_pin, "voltage_name", f"{where} pg_pin {name}")))
        if level is None or not (abs(level) < SUPPLY_TOLERANCE or abs(level - vdd) < SUPPLY_TOLERANCE):
            raise SupplyMismatch(f"{where} pg_pin {name} is at {level} V, neither 0 nor the corner's {vdd:g} V")
        rails[name] = level

    # read the pins, the output's function and each arc's when
    inputs, outputs, timing_types, whens = [], [], {}, {}
    for pin in cell_group.get_groups("pin"):
        name = liberty.plain(pin.args[0])
        direction = liberty.plain(liberty.attribute(pin, "direction", f"{where} pin {name}"))
        (inputs if direction == "input" else outputs).append((name, pin))
    if len(outputs) != 1:
        raise UnsupportedLibrary(f"{where} has {len(outputs)} outputs; the bench checks cells of one")
    output, output_group = outputs[0]
    function = liberty.plain(liberty.attribute(output_group, "function", f"{where} pin {output}"))
    for timing in output_group.get_groups("timing"):
        related = liberty.plain(liberty.attribute(timing, "related_pin", f"{where} pin {output} timing"))
        timing_types[related] = liberty.plain(liberty.attribute(timing, "timing_type", f"{where} arc {related}"))
        if timing.get_attributes("when"):
            whens[related] = liberty.plain(liberty.attribute(timing, "when", f"{where} arc {related}"))
    library = reference.Library(cell, tuple(name for name, _ in inputs), output, function, rails, thresholds,
                                derate, tables["cells"][cell]["latch"], timing_types, whens)
    return library, tables["cells"][cell]["arcs"]


def arc_edges(library, arcs):
    edges = []
    for (related, pin), tables in sorted(arcs.items()):
        for edge, (delay_name, slew_name) in DELAY_TABLES.items():
            if delay_name not in tables and slew_name not in tables:
                continue
            if delay_name not in tables or slew_name not in tables:
                raise UnsupportedLibrary(f"{library.cell} arc {related} to {pin} has one of {delay_name} and "
                                         f"{slew_name} without the other")
            delay, slew = tables[delay_name], tables[slew_name]
            if list(delay.index_1) != list(slew.index_1) or list(delay.index_2) != list(slew.index_2):
                raise IndexMismatch(f"{library.cell} arc {related} to {pin}: {delay_name} and {slew_name} have "
                                    f"different indexes")
            edges.append(ArcEdge(library.cell, related, pin, edge, tuple(delay.index_1), tuple(delay.index_2)))
    return edges


def check_ports(library, ports, netlist):
    expected = set(library.inputs) | {library.output} | set(library.rails)
    if set(ports) != expected:
        raise UnsupportedLibrary(f"{netlist} ports {' '.join(ports)} are not the library's pins "
                                 f"{' '.join(sorted(expected))}")


def plan(libraries, netlist_dir, vdd, temperature, seed):
    """reads every library, draws every point and plans every copy, before anything runs"""
    plans = []
    for path in sorted(libraries):
        library, arcs = read_library(path, vdd, temperature)
        netlist = Path(netlist_dir) / f"{library.cell}.spice"
        try:
            ports = netlist_ports(netlist, library.cell)
        except NetlistPortError as error:
            raise MissingInput(str(error)) from None
        check_ports(library, ports, netlist)
        cell_plan = CellPlan(Path(path), library, arcs, netlist, ports)
        for arc_edge in arc_edges(library, arcs):
            drawn = check_points.draw_points(arc_edge.slew_index, arc_edge.load_index, seed)
            cell_plan.edges.append(arc_edge)
            for point in drawn:
                key = f"{arc_edge.related_pin}-{arc_edge.pin}-{arc_edge.edge}-{point.name}"
                copies = reference.stimuli(library, arc_edge.related_pin, arc_edge.edge, key, point.slew,
                                           point.load)
                cell_plan.points[key] = (arc_edge, point, copies)
        plans.append(cell_plan)
    if not plans:
        raise MissingInput("no written library was found for the corner")
    return plans


@dataclass
class CellOutcome:
    cell: str
    compared: list
    error: str | None
    cpu_s: float


def side_text(side_state):
    return "&".join(f"{pin}={level}" for pin, level in side_state)


def compare_cell(cell_plan, sta_result, measured, vdd, temperature):
    compared = []
    copies = [copy for _, _, group in cell_plan.points.values() for copy in group]
    by_copy = dict(zip(copies, measured))
    for key, (arc_edge, point, group) in cell_plan.points.items():
        # take the slowest side state, the first on a tie
        slowest = max(group, key=lambda copy: by_copy[copy].delay_ns)
        found = sta_result.get(key, {})
        edge_key = (arc_edge.related_pin, slowest.input_edge, arc_edge.pin, arc_edge.edge)
        if edge_key not in found:
            raise sta.StaError(f"report_dcalc gave no {' '.join(edge_key)} edge at point {key}")
        table = found[edge_key]
        if abs(table.voltage - vdd) > SUPPLY_TOLERANCE or abs(table.temperature - temperature) > 1e-6:
            raise sta.StaError(f"report_dcalc used {table.voltage:g} V and {table.temperature:g} C at point {key}, "
                               f"not the corner's {vdd:g} V and {temperature:g} C")
        compared.append(Compared(
            cell_plan.library.cell, arc_edge.arc, arc_edge.edge, point.name, point.slew, point.load,
            side_text(slowest.side_state), table.delay_ns * 1000, by_copy[slowest].delay_ns * 1000,
            table.slew_ns * 1000, by_copy[slowest].slew_ns * 1000))
    return compared


def run_cell(cell_plan, libraries, run_dir, models_line, options, corner, temperature, vdd):
    started = os.times()
    run_dir = Path(run_dir)
    try:
        # ask OpenSTA at every point, in a fresh folder
        if run_dir.exists():
            shutil.rmtree(run_dir)
        (run_dir / "sta").mkdir(parents=True)
        requests = [sta.Request(key, arc_edge.related_pin, arc_edge.pin, point.slew, point.load)
                    for key, (arc_edge, point, _) in cell_plan.points.items()]
        sta_result = sta.run_dcalc(libraries, cell_plan.library.cell, list(cell_plan.library.inputs),
                                   cell_plan.library.output, requests, run_dir / "sta")

        # run every copy of every point in one ngspice process
        copies = [copy for _, _, group in cell_plan.points.values() for copy in group]
        measured = reference.run_reference(cell_plan.library, copies, cell_plan.ports, cell_plan.netlist,
                                           models_line, options, corner, temperature, vdd, run_dir / "ngspice")
        compared, error = compare_cell(cell_plan, sta_result, measured, vdd, temperature), None
    except (sta.StaError, reference.DirectRunError, spice.SimulationError) as failure:
        compared, error = [], f"{type(failure).__name__}: {failure}"
    finished = os.times()
    cpu = sum(finished[:4]) - sum(started[:4])
    return CellOutcome(cell_plan.library.cell, compared, error, cpu)


def worst_pct(rows):
    """the largest error in %, of a delay or a slew, whether or not it misses"""
    errors = [abs(error_pct(model, measured)) for row in rows
              for model, measured in ((row.liberty_delay_ps, row.ngspice_delay_ps),
                                      (row.liberty_slew_ps, row.ngspice_slew_ps))]
    return max(errors) if errors else float("nan")


def unchecked_arcs(plans, outcomes):
    """arcs with an edge that fewer than three points ran and compared on"""
    counts = {}
    for outcome in outcomes:
        for row in outcome.compared:
            counts[(row.cell, row.arc, row.edge)] = counts.get((row.cell, row.arc, row.edge), 0) + 1
    unchecked = set()
    for cell_plan in plans:
        for arc_edge in cell_plan.edges:
            if counts.get((arc_edge.cell, arc_edge.arc, arc_edge.edge), 0) < POINTS_PER_EDGE:
                unchecked.add((arc_edge.cell, arc_edge.arc))
    return sorted(unchecked)


def points_text(rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(POINTS_HEADER)
    for row in rows:
        writer.writerow([row.cell, row.arc, row.edge, row.point, f"{row.slew_ns:.6g}", f"{row.load_pf:.6g}",
                         row.side_state, f"{row.liberty_delay_ps:.6g}", f"{row.ngspice_delay_ps:.6g}",
                         int(row.delay_miss), f"{row.liberty_slew_ps:.6g}", f"{row.ngspice_slew_ps:.6g}",
                         int(row.slew_miss)])
    return buffer.getvalue()


def run_bench(libraries, netlist_dir, models_line, options, corner, temperature, vdd, seed, run_dir, points_path,
              jobs=1, out=print):
    """checks every arc edge of the corner's libraries at three unseen points; returns the figures"""
    run_dir = Path(run_dir)
    libraries = [Path(path) for path in libraries]
    for tool in ("sta", "ngspice"):
        if shutil.which(tool) is None:
            raise MissingInput(f"{tool} is not on PATH")
    plans = plan(libraries, netlist_dir, vdd, temperature, seed)
    out(f"# {corner}: {sum(len(p.edges) for p in plans)} arc edges of {len(plans)} cells, "
        f"{sum(len(p.points) for p in plans)} points, seed {seed}")

    # run one process a cell
    arguments = [(cell_plan, libraries, run_dir / cell_plan.library.cell, models_line, options, corner,
                  temperature, vdd) for cell_plan in plans]
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(run_cell, *zip(*arguments)))
    else:
        outcomes = [run_cell(*argument) for argument in arguments]

    # write the points, then the figures
    rows = [row for outcome in outcomes for row in outcome.compared]
    points_path = Path(points_path)
    partial = points_path.with_name(points_path.name + ".partial")
    partial.write_text(points_text(rows))
    os.replace(partial, points_path)
    for outcome in outcomes:
        out(f"# {outcome.cell}: {len(outcome.compared)} points compared, CPU {outcome.cpu_s:.1f} s"
            + (f", failed: {outcome.error}" if outcome.error else ""))
    for row in rows:
        for what, model, measured, missed in (("delay", row.liberty_delay_ps, row.ngspice_delay_ps, row.delay_miss),
                                              ("slew", row.liberty_slew_ps, row.ngspice_slew_ps, row.slew_miss)):
            if missed:
                out(f"# miss: {row.cell} {row.arc} {row.edge} {what} at {row.point} (slew {row.slew_ns:.4g} ns, "
                    f"load {row.load_pf:.4g} pF): Liberty {model:.2f} ps, ngspice {measured:.2f} ps, "
                    f"{error_pct(model, measured):+.2f} %")
    unchecked = unchecked_arcs(plans, outcomes)
    for cell, arc in unchecked:
        out(f"# unchecked: {cell} {arc}")
    return {
        "misses": sum(row.delay_miss + row.slew_miss for row in rows),
        "unchecked_arcs": len(unchecked),
        "worst_pct": worst_pct(rows),
        "failed": [outcome for outcome in outcomes if outcome.error],
        "combinational_cpu_s": sum(outcome.cpu_s for outcome, cell_plan in zip(outcomes, plans)
                                   if cell_plan.library.latch is None),
        "rows": rows,
    }
