"""Liberty build of the watched cells"""

import contextlib
import json
import os
import resource
import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from opvert import config as configuration
from opvert.cells import characterize, kit, latch, liberty, points
from opvert.cells.corners import parse_corner
from opvert.cells.model import CellModel, KitCell, KitConventions
from opvert.cells.session import NgspiceSession, SessionError
from opvert.devices import geometries

PACKAGE = Path(__file__).resolve().parent.parent
CELLS_FILE = PACKAGE / "cells.toml"
SIGNOFF_CONFIG = Path("signoff/cells.toml")
EXTRACTED = Path("build/extracted")
EXTRACT_LOGS = Path("build/extract_cells")
LIBRARY_ROOT = Path("build/lib")
RUN_ROOT = Path("build/cells")
STAGING_ROOT = RUN_ROOT / "staging"
BENCHMARK_CPU_S = {"combinational": 40.0, "latch": 120.0}


class BuildError(RuntimeError):
    """The Liberty build cannot start or a cell failed at a corner."""


class CornerProcessMismatch(BuildError):
    """A corner's process is not the configuration's section."""


class HeaderMismatch(BuildError):
    """The header written for a kit corner disagrees with the kit's own."""


class BadLeftOut(BuildError):
    """An entry of the cells left out names an unknown cell or corner, or gives no reason."""


class RepeatedName(BuildError):
    """A corner or cell is named twice."""


@dataclass(frozen=True)
class CellProcess:
    cell: str
    vdd: float
    deck: str
    run_dir: str
    kit_cell: KitCell
    cell_range: characterize.CellRange
    conventions: KitConventions
    options: str
    points: dict

    @property
    def kind(self):
        return "latch" if self.kit_cell.latch else "combinational"


@dataclass(frozen=True)
class Task(CellProcess):
    corners: tuple = ()


@dataclass(frozen=True)
class Inputs:
    config: configuration.Configuration
    corners: tuple
    cells: tuple
    kit_cells: dict
    ranges: dict
    conventions: KitConventions
    left_out: dict
    points: dict


def liberty_cells(path=CELLS_FILE):
    path = Path(path)
    try:
        cells = configuration.read_toml(path, BuildError)["liberty"]["cells"]
    except (KeyError, TypeError):
        raise BuildError(f"{path} holds no [liberty] cells list") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise BuildError(f"{path}: [liberty] cells must be a list of cell names")
    return tuple(cells)


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextlib.contextmanager
def characteriser(task, name):
    # start from an empty run folder, so that no log of an earlier run is left beside this one
    if Path(task.run_dir).exists():
        shutil.rmtree(task.run_dir)
    session = NgspiceSession(task.deck, task.run_dir, name)
    try:
        yield latch.characteriser_for(task.kit_cell)(session, task.kit_cell, task.vdd, task.conventions,
                                                     task.cell_range, task.options)
    finally:
        session.close()


def run_task(task):
    cpu_start, wall_start = cpu_now(), time.monotonic()
    results, errors = {}, {}
    try:
        with characteriser(task, "char") as runner:

            # characterise each corner of this supply in one session
            for name in task.corners:
                corner = parse_corner(name)
                try:
                    results[name] = runner.run_corner(corner.temperature, task.points)
                except characterize.CharacterisationError as error:
                    errors[name] = f"{type(error).__name__}: {error}"
    except (SessionError, characterize.CharacterisationError) as error:
        for name in task.corners:
            if name not in results:
                errors.setdefault(name, f"{type(error).__name__}: {error}")
    return {"task": task, "results": results, "errors": errors,
            "cpu": cpu_now() - cpu_start, "wall": time.monotonic() - wall_start}


def finished(function, tasks, workers):
    # Run a single worker in this process, because a pool of one only adds a fork.
    if workers <= 1:
        yield from map(function, tasks)
        return
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for future in as_completed([pool.submit(function, task) for task in tasks]):
            yield future.result()


def corner_groups(corners):
    groups = {}
    for corner in corners:
        groups.setdefault(corner.vdd, []).append(corner.name)
    return groups


def left_out_cells(path=CELLS_FILE):
    path = Path(path)
    entries = configuration.read_toml(path, BuildError).get("liberty", {}).get("left_out", [])
    if not isinstance(entries, list):
        raise BadLeftOut(f"{path}: [[liberty.left_out]] must be a list of tables")
    known = liberty_cells(path)

    # map each corner to the cells left out of its written library, with their reasons
    left_out = {}
    for number, entry in enumerate(entries, 1):
        where = f"{path}: left_out entry {number}"
        if not isinstance(entry, dict) or set(entry) != {"cell", "corners", "reason"}:
            raise BadLeftOut(f"{where} must hold exactly cell, corners and reason")
        if entry["cell"] not in known:
            raise BadLeftOut(f"{where} names {entry['cell']}, which is not among the [liberty] cells")
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise BadLeftOut(f"{where} gives no reason")
        if not isinstance(entry["corners"], list) or not entry["corners"]:
            raise BadLeftOut(f"{where} names no corner")
        for name in entry["corners"]:
            parse_corner(name)
            if entry["cell"] in left_out.setdefault(name, {}):
                raise BadLeftOut(f"{where} leaves {entry['cell']} out of {name} a second time")
            left_out[name][entry["cell"]] = entry["reason"]
    return left_out


def write_cell(result, task, corner, generator, folder, left_out=False):
    model = CellModel(task.kit_cell, corner.name, result.capacitance, result.arcs, result.leakage,
                      {pin.name: task.cell_range.max_load for pin in task.kit_cell.outputs},
                      task.cell_range.max_slew, input_power=result.input_power, constraints=result.constraints,
                      input_power_when=result.input_power_when)
    header = liberty.corner_header(corner, [task.kit_cell])
    if corner.kit_ships:
        disagreements = kit.check_corner_header(corner, header)
        if disagreements:
            raise HeaderMismatch(f"{corner.name}: the written header disagrees with the kit's: {disagreements[0]}")

    # write the library and the frozen grid into the corner's staging folder, a left-out library beside the grid
    path = folder / ("grid/left_out" if left_out else "lib") / f"{task.cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.write_library([model], task.conventions, header, generator))
    record = folder / "grid" / f"{task.cell}.grid.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"cell": task.cell, "corner": corner.name, "transients": result.transients,
                                  "grids": result.grids, "points": result.points}, indent=1) + "\n")
    return path


def check_inputs(config_path, corner_names, cells=None):
    config = configuration.load(config_path)

    # check every corner's name, range and process
    if not corner_names:
        raise BuildError("name at least one corner")
    repeated = sorted({name for name in corner_names if list(corner_names).count(name) > 1})
    if repeated:
        raise RepeatedName(f"corner {repeated[0]} is named more than once")
    corners = tuple(parse_corner(name) for name in corner_names)
    for corner in corners:
        if corner.process != config.section:
            raise CornerProcessMismatch(f"corner {corner.name} is of process {corner.process}, "
                                        f"but {config_path} loads section {config.section}")

    cells, kit_cells, ranges, chosen = check_cells(cells)
    return Inputs(config, corners, cells, kit_cells, ranges, kit.read_conventions(), left_out_cells(), chosen)


def check_cells(cells=None):
    # check every cell against the kit, the cell ranges and the measurement points
    cells = tuple(cells or liberty_cells())
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise RepeatedName(f"cell {repeated[0]} is listed more than once")
    kit_cells = {cell: kit.read_cell(cell) for cell in cells}
    ranges = characterize.read_ranges()
    missing = [cell for cell in cells if cell not in ranges]
    if missing:
        raise characterize.RangeError(f"{characterize.RANGES_FILE} has no entry for {', '.join(missing)}")
    return cells, kit_cells, ranges, points.cell_points(points.read_points(), kit_cells, ranges)


def remove_corner_results(root, corners):
    # remove the corners' old results, so that a failed run leaves none that reads as good
    for corner in corners:
        for folder in (root / LIBRARY_ROOT / corner.name, root / RUN_ROOT / corner.name):
            if folder.exists():
                shutil.rmtree(folder)
    if (root / STAGING_ROOT).exists():
        shutil.rmtree(root / STAGING_ROOT)


def make_tasks(inputs, netlists, root):
    tasks = []
    for vdd, names in corner_groups(inputs.corners).items():
        options = characterize.cell_options(inputs.config.options, vdd)
        for cell in inputs.cells:
            deck = characterize.cell_deck(inputs.kit_cells[cell], str(netlists[cell]), inputs.config.models_line(),
                                          options, vdd)
            run_dir = root / RUN_ROOT / "runs" / f"{inputs.config.section}_{vdd:.2f}V" / cell
            tasks.append(Task(cell, vdd, deck, str(run_dir), inputs.kit_cells[cell], inputs.ranges[cell],
                              inputs.conventions, options, inputs.points[cell], tuple(names)))

    # Start the slowest processes first, so that the latch's do not run alone at the end.
    return sorted(tasks, key=lambda task: -BENCHMARK_CPU_S[task.kind])


def place_corner(root, name):
    # put the grid records in place first, so that a library folder never stands without them
    staged = root / STAGING_ROOT / name
    for part, target in (("grid", root / RUN_ROOT / name), ("lib", root / LIBRARY_ROOT / name)):
        target.parent.mkdir(parents=True, exist_ok=True)
        os.replace(staged / part, target)
    return sorted((root / LIBRARY_ROOT / name).glob("*.lib"))


def build(config_path, corner_names, jobs=None, root=Path("."), cells=None, out=print):
    root = Path(root)
    inputs = check_inputs(config_path, corner_names, cells)
    cores = len(os.sched_getaffinity(0))
    jobs = min(jobs or cores, cores)
    remove_corner_results(root, inputs.corners)

    # extract the netlists that signoff simulates
    out(f"extracting {len(inputs.cells)} cells with signoff extract {SIGNOFF_CONFIG}")
    netlists = geometries.extract(inputs.cells, root=root, to=EXTRACTED, out=EXTRACT_LOGS, config=SIGNOFF_CONFIG,
                                  cores=min(jobs, len(inputs.cells)))

    # one process per cell, section and supply
    tasks = make_tasks(inputs, netlists, root)
    workers = min(jobs, len(tasks))
    out(f"characterising {len(inputs.cells)} cells at {', '.join(corner_names)} in {len(tasks)} processes, "
        f"{workers} at a time")

    written, failures = [], []
    complete = {corner.name: 0 for corner in inputs.corners}
    wall_start = time.monotonic()
    total_cpu = 0.0
    try:
        for done, outcome in enumerate(finished(run_task, tasks, workers), 1):
            task = outcome["task"]
            total_cpu += outcome["cpu"]
            per_corner = outcome["cpu"] / len(task.corners)
            benchmark = BENCHMARK_CPU_S[task.kind]
            out(f"[{done}/{len(tasks)}] {task.cell} {inputs.config.section} {task.vdd:g} V "
                f"({', '.join(task.corners)}): "
                f"CPU {outcome['cpu']:.1f} s ({per_corner:.1f} s a corner, benchmark {benchmark:.0f} s), "
                f"wall {outcome['wall']:.1f} s")
            for name in task.corners:
                if name in outcome["errors"]:
                    failures.append(f"{task.cell} {name}: {outcome['errors'][name]}")
                    continue
                reason = inputs.left_out.get(name, {}).get(task.cell)
                try:
                    write_cell(outcome["results"][name], task, parse_corner(name),
                               f"opvert cells {config_path} --corner {name}", root / STAGING_ROOT / name,
                               left_out=reason is not None)
                    complete[name] += 1
                except (liberty.LibertyError, kit.KitError, BuildError) as error:
                    failures.append(f"{task.cell} {name}: {type(error).__name__}: {error}")

        # put in place only the corners whose every cell was written
        for name, count in complete.items():
            if count == len(inputs.cells):
                written += place_corner(root, name)
                for cell, reason in sorted(inputs.left_out.get(name, {}).items()):
                    if cell in inputs.cells:
                        out(f"{cell} is left out of the written library at {name} ({reason}); "
                            f"its Liberty is {RUN_ROOT / name / 'left_out' / (cell + '.lib')}")
            else:
                out(f"corner {name} is not written: {len(inputs.cells) - count} of {len(inputs.cells)} cells failed")
    finally:
        if (root / STAGING_ROOT).exists():
            shutil.rmtree(root / STAGING_ROOT)
    out(f"wrote {len(written)} libraries; CPU {total_cpu:.1f} s, wall {time.monotonic() - wall_start:.1f} s")
    for line in failures:
        out(f"failed: {line}")
    return written, failures
