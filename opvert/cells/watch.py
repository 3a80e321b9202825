"""Cell watch at the measurement points"""

import os
import time
from dataclasses import dataclass
from pathlib import Path

from opvert.compare import CellResultSet
from opvert.cells import build, characterize, kit
from opvert.cells.corners import HIGHEST_TEMPERATURE, LOWEST_TEMPERATURE
from opvert.cells.session import SessionError
from opvert.devices import geometries

BASELINE_TEMPERATURES = (-40.0, 25.0, 125.0)
EDGES = ("rise", "fall")


class PointRunError(build.BuildError):
    """A cell could not be measured at its measurement points."""


@dataclass(frozen=True)
class PointTask(build.CellProcess):
    temperatures: tuple = ()


def run_point_task(task):
    cpu_start, wall_start = build.cpu_now(), time.monotonic()
    delays, error = {}, None
    try:
        with build.characteriser(task, "points") as runner:

            # measure every arc edge at its point, temperature by temperature in one session
            for temperature in task.temperatures:
                runner.set_temperature(temperature)
                delays[temperature] = runner.point_delays(task.points)
    except (SessionError, characterize.CharacterisationError) as failure:
        error = f"{type(failure).__name__}: {failure}"
    return {"task": task, "delays": delays, "error": error,
            "cpu": build.cpu_now() - cpu_start, "wall": time.monotonic() - wall_start}


def check_temperatures(temperatures):
    if not temperatures:
        raise PointRunError("name at least one temperature")
    for temperature in temperatures:
        if not LOWEST_TEMPERATURE <= temperature <= HIGHEST_TEMPERATURE:
            raise PointRunError(f"{temperature:g} C lies outside -40 C to 125 C, where the kit's models are "
                                f"trusted, and enters no result")


def measure(config, run_root, temperatures=BASELINE_TEMPERATURES, jobs=None, root=Path("."), source=None,
            cells=None, out=print):
    root, run_root = Path(root), Path(run_root)
    check_temperatures(temperatures)

    # read the cells, their ranges and points before any simulation
    cells, kit_cells, ranges, chosen = build.check_cells(cells)
    conventions = kit.read_conventions()
    cores = len(os.sched_getaffinity(0))
    jobs = min(jobs or cores, cores)

    # extract the netlists into the run folder
    netlists = geometries.extract(cells, root=root, to=(run_root / "extracted").resolve(),
                                  out=(run_root / "extract_logs").resolve(), config=build.SIGNOFF_CONFIG,
                                  cores=min(jobs, len(cells)))

    # one process per cell at the configuration's supply, the latch first
    options = characterize.cell_options(config.options, config.vdd)
    tasks = sorted((PointTask(cell, config.vdd,
                              characterize.cell_deck(kit_cells[cell], str(netlists[cell]), config.models_line(),
                                                     options, config.vdd),
                              str(run_root / cell), kit_cells[cell], ranges[cell], conventions, options,
                              chosen[cell], tuple(temperatures)) for cell in cells),
                   key=lambda task: -build.BENCHMARK_CPU_S[task.kind])
    workers = min(jobs, len(tasks))
    out(f"measuring {len(cells)} cells of {config.name} at their measurement points, {config.vdd:g} V, "
        f"{' '.join(f'{t:g}' for t in temperatures)} C, {workers} processes at a time")

    # run the processes and keep every failure
    outcomes, failures = [], []
    for done, outcome in enumerate(build.finished(run_point_task, tasks, workers), 1):
        task = outcome["task"]
        out(f"[{done}/{len(tasks)}] {task.cell} {config.section} {task.vdd:g} V: CPU {outcome['cpu']:.1f} s, "
            f"wall {outcome['wall']:.1f} s")
        if outcome["error"]:
            failures.append(f"{task.cell}: {outcome['error']}")
        outcomes.append(outcome)
    if failures:
        raise PointRunError("; ".join(failures))
    return result_set(config, cells, tasks, outcomes, temperatures, source or f"configs/{config.name}.toml")


def result_set(config, cells, tasks, outcomes, temperatures, source):
    delays_of = {outcome["task"].cell: outcome["delays"] for outcome in outcomes}
    found, delays = {}, {}

    # keep the cell list's order, whatever order the processes finished in
    for task in sorted(tasks, key=lambda task: cells.index(task.cell)):
        for arc, point in task.points.items():
            found[task.cell, arc] = (point.slew_ns, point.load_pf)
            for edge in EDGES:
                if edge in delays_of[task.cell][temperatures[0]].get(arc, {}):
                    delays[task.cell, arc, edge] = tuple(delays_of[task.cell][t][arc][edge] * 1e3
                                                         for t in temperatures)
    return CellResultSet(config.name, source, config.vdd, tuple(float(t) for t in temperatures), found, delays)
