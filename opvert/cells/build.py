"""Liberty build of the watched cells"""

import json
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from opvert import config as configuration
from opvert.cells import characterize, kit, liberty
from opvert.cells.corners import parse_corner
from opvert.cells.model import CellModel
from opvert.cells.session import NgspiceSession, SessionError
from opvert.devices import geometries

PACKAGE = Path(__file__).resolve().parent.parent
CELLS_FILE = PACKAGE / "cells.toml"
SIGNOFF_CONFIG = Path("signoff/cells.toml")
EXTRACTED = Path("build/extracted")
EXTRACT_LOGS = Path("build/extract_cells")
LIBRARY_ROOT = Path("build/lib")
RUN_ROOT = Path("build/cells")
BENCHMARK_CPU_S = 40.0


class BuildError(RuntimeError):
    """The Liberty build cannot start or a cell failed at a corner."""


class CornerProcessMismatch(BuildError):
    """A corner's process is not the configuration's section."""


class HeaderMismatch(BuildError):
    """The header written for a kit corner disagrees with the kit's own."""


@dataclass(frozen=True)
class Task:
    cell: str
    config_path: str
    vdd: float
    corners: tuple
    netlist: str
    run_dir: str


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


def run_task(task):
    cpu_start, wall_start = cpu_now(), time.monotonic()
    results, errors = {}, {}
    session = None
    try:
        # build the deck from the kit's pins and the extracted netlist
        config = configuration.load(task.config_path)
        kit_cell = kit.read_cell(task.cell)
        conventions = kit.read_conventions()
        cell_range = characterize.read_ranges()[task.cell]
        ports = characterize.netlist_ports(task.netlist, task.cell)
        options = characterize.cell_options(config.options, task.vdd)
        deck = characterize.build_deck(kit_cell, task.netlist, ports, config.models_line(), options, task.vdd)

        # characterise each corner of this supply in one session
        session = NgspiceSession(deck, task.run_dir, "char")
        runner = characterize.CellCharacteriser(session, kit_cell, task.vdd, conventions, cell_range, options)
        for name in task.corners:
            corner = parse_corner(name)
            try:
                results[name] = runner.run_corner(corner.temperature)
            except characterize.CharacterisationError as error:
                errors[name] = f"{type(error).__name__}: {error}"
    except (SessionError, characterize.CharacterisationError, kit.KitError,
            configuration.ConfigError) as error:
        for name in task.corners:
            if name not in results:
                errors.setdefault(name, f"{type(error).__name__}: {error}")
    finally:
        if session is not None:
            session.close()
    return {"task": task, "results": results, "errors": errors,
            "cpu": cpu_now() - cpu_start, "wall": time.monotonic() - wall_start}


def corner_groups(corners):
    groups = {}
    for corner in corners:
        groups.setdefault(corner.vdd, []).append(corner.name)
    return groups


def write_cell(result, task, corner, conventions, generator, root):
    kit_cell = kit.read_cell(task.cell)
    cell_range = characterize.read_ranges()[task.cell]
    model = CellModel(kit_cell, corner.name, result.capacitance, result.arcs, result.leakage,
                      {pin.name: cell_range.max_load for pin in kit_cell.outputs}, cell_range.max_slew)
    header = liberty.corner_header(corner, [kit_cell])
    if corner.kit_ships:
        disagreements = kit.check_corner_header(corner, header)
        if disagreements:
            raise HeaderMismatch(f"{corner.name}: the written header disagrees with the kit's: {disagreements[0]}")

    # write the library and the frozen grid beside the run
    path = root / LIBRARY_ROOT / corner.name / f"{task.cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.write_library([model], conventions, header, generator))
    record = root / RUN_ROOT / corner.name / f"{task.cell}.grid.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"cell": task.cell, "corner": corner.name, "transients": result.transients,
                                  "grids": result.grids}, indent=1) + "\n")
    return path


def build(config_path, corner_names, jobs=None, root=Path("."), cells=None, out=print):
    root = Path(root)
    config = configuration.load(config_path)
    corners = [parse_corner(name) for name in corner_names]
    for corner in corners:
        if corner.process != config.section:
            raise CornerProcessMismatch(f"corner {corner.name} is of process {corner.process}, "
                                        f"but {config_path} loads section {config.section}")
    cells = tuple(cells or liberty_cells())
    conventions = kit.read_conventions()
    jobs = jobs or len(os.sched_getaffinity(0))

    # extract the netlists that signoff simulates
    out(f"extracting {len(cells)} cells with signoff extract {SIGNOFF_CONFIG}")
    netlists = geometries.extract(cells, root=root, to=EXTRACTED, out=EXTRACT_LOGS, config=SIGNOFF_CONFIG,
                                  cores=min(jobs, len(cells)))

    # one process per cell, section and supply
    tasks = []
    for vdd, names in corner_groups(corners).items():
        for cell in cells:
            run_dir = root / RUN_ROOT / "runs" / f"{config.section}_{vdd:.2f}V" / cell
            tasks.append(Task(cell, str(config_path), vdd, tuple(names), str(netlists[cell]), str(run_dir)))
    out(f"characterising {len(cells)} cells at {', '.join(corner_names)} in {len(tasks)} processes, "
        f"{min(jobs, len(tasks))} at a time")

    written, failures = [], []
    wall_start = time.monotonic()
    total_cpu = 0.0
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        for outcome in pool.map(run_task, tasks):
            task = outcome["task"]
            total_cpu += outcome["cpu"]
            per_corner = outcome["cpu"] / len(task.corners)
            out(f"{task.cell} {config.section} {task.vdd:g} V ({', '.join(task.corners)}): "
                f"CPU {outcome['cpu']:.1f} s ({per_corner:.1f} s a corner, benchmark {BENCHMARK_CPU_S:.0f} s), "
                f"wall {outcome['wall']:.1f} s")
            for name in task.corners:
                if name in outcome["errors"]:
                    failures.append(f"{task.cell} {name}: {outcome['errors'][name]}")
                    continue
                try:
                    written.append(write_cell(outcome["results"][name], task, parse_corner(name), conventions,
                                              f"opvert cells {config_path} --corner {name}", root))
                except (liberty.LibertyError, kit.KitError, BuildError) as error:
                    failures.append(f"{task.cell} {name}: {type(error).__name__}: {error}")
    out(f"wrote {len(written)} libraries; CPU {total_cpu:.1f} s, wall {time.monotonic() - wall_start:.1f} s")
    for line in failures:
        out(f"failed: {line}")
    return written, failures
