"""Inversion sweep runs"""

import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from opvert.cells import build, characterize, kit
from opvert.cells.corners import HIGHEST_SUPPLY, LOWEST_SUPPLY, SUPPLY_REASON
from opvert.cells.session import SessionError
from opvert.devices import geometries
from opvert.inversion import model, stages
from opvert.inversion.detect import detect
from opvert.inversion.sweep import internal_nets, set_supply, sweep_supply

CROSSING_TEMPERATURE = 25.0
EDGES = ("rise", "fall")


class SweepRunError(build.BuildError):
    """A cell could not be swept."""


@dataclass(frozen=True)
class SweepTask(build.CellProcess):
    supplies: tuple = ()
    config_options: str = ""
    netlist: str = ""
    temperatures: tuple = ()
    repeat: bool = True
    crossings: bool = False
    extrapolated: tuple = ()


@dataclass
class SweepSet:
    """Every arc edge of the swept cells, by supply."""
    name: str
    source: str
    vdd: float
    supplies: tuple
    temperatures: tuple
    points: dict
    delays: dict = field(default_factory=dict)
    repeatability: dict = field(default_factory=dict)
    crossings: dict = field(default_factory=dict)
    extrapolated: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)

    def delays_at(self, key, vdd, temperatures):
        # read one arc edge at the given temperatures of the sweep
        values = self.delays[key][vdd]
        return tuple(values[self.temperatures.index(float(t))] for t in temperatures)

    def detections(self, supplies=None):
        found = {}
        for key in self.delays:
            for vdd in supplies or self.supplies:
                found[key, vdd] = detect(model.SWEEP_TEMPERATURES,
                                         self.delays_at(key, vdd, model.SWEEP_TEMPERATURES),
                                         self.repeatability[key][vdd])
        return found


def check_supplies(supplies):
    if not supplies:
        raise SweepRunError("name at least one supply")
    for vdd in supplies:
        if not math.isfinite(vdd) or not LOWEST_SUPPLY <= vdd <= HIGHEST_SUPPLY:
            raise SweepRunError(f"supply {vdd:g} V lies outside {LOWEST_SUPPLY:.2f} V to {HIGHEST_SUPPLY:.2f} V "
                                f"({SUPPLY_REASON})")


def check_extrapolated(temperatures):
    for temperature in temperatures:
        if not math.isfinite(temperature):
            raise SweepRunError(f"extrapolated temperature {temperature!r} is not a number of degrees")
        if model.LOWEST_TEMPERATURE <= temperature <= model.HIGHEST_TEMPERATURE:
            raise SweepRunError(f"{temperature:g} C lies inside -40 C to 125 C, so it is no extrapolation")


def run_sweep_task(task):
    cpu_start, wall_start = build.cpu_now(), time.monotonic()
    records, error = {}, None
    try:
        nets = []
        if task.crossings:
            transistors = stages.read_transistors(task.netlist, task.cell)
            nets = internal_nets(transistors, characterize.netlist_ports(task.netlist, task.cell))
        with build.characteriser(task, "sweep") as runner:

            # sweep each supply in turn in the one session
            for vdd in task.supplies:
                set_supply(runner, vdd, task.config_options)
                records[vdd] = sweep_supply(runner, task.points, task.temperatures, task.repeat,
                                            CROSSING_TEMPERATURE if task.crossings else None, nets,
                                            task.extrapolated)
    except (SessionError, characterize.CharacterisationError, stages.StageError) as failure:
        error = f"{type(failure).__name__}: {failure}"
    return {"task": task, "records": records, "error": error,
            "cpu": build.cpu_now() - cpu_start, "wall": time.monotonic() - wall_start}


def measure(config, run_root, supplies, jobs=None, root=Path("."), source=None, cells=None, repeat=True,
            crossings=False, extrapolated=(), extra_temperatures=(), out=print):
    root, run_root = Path(root), Path(run_root)
    supplies = tuple(dict.fromkeys(float(vdd) for vdd in supplies))
    check_supplies(supplies)
    check_extrapolated(extrapolated)
    temperatures = tuple(sorted(set(model.SWEEP_TEMPERATURES) | {float(t) for t in extra_temperatures}))
    if not all(model.LOWEST_TEMPERATURE <= t <= model.HIGHEST_TEMPERATURE for t in temperatures):
        raise SweepRunError("a swept temperature lies outside -40 C to 125 C; name it as an extrapolation")

    # read the cells, their ranges and points before any simulation
    cells, kit_cells, ranges, chosen = build.check_cells(cells)
    conventions = kit.read_conventions()
    cores = len(os.sched_getaffinity(0))
    jobs = min(jobs or cores, cores)

    # extract the netlists into the run folder
    netlists = geometries.extract(cells, root=root, to=(run_root / "extracted").resolve(),
                                  out=(run_root / "extract_logs").resolve(), config=build.SIGNOFF_CONFIG,
                                  cores=min(jobs, len(cells)))

    # one process per cell, every supply in turn, the latch first
    first = supplies[0]
    options = characterize.cell_options(config.options, first)
    tasks = sorted((SweepTask(cell, first,
                              characterize.cell_deck(kit_cells[cell], str(netlists[cell]), config.models_line(),
                                                     options, first),
                              str(run_root / cell), kit_cells[cell], ranges[cell], conventions, options,
                              chosen[cell], supplies, config.options, str(netlists[cell]), temperatures, repeat,
                              crossings, tuple(float(t) for t in extrapolated)) for cell in cells),
                   key=lambda task: -build.BENCHMARK_CPU_S[task.kind])
    workers = min(jobs, len(tasks))
    out(f"sweeping {len(cells)} cells of {config.name} at {len(supplies)} supplies "
        f"({' '.join(f'{v:g}' for v in supplies)} V), {len(temperatures)} temperatures from "
        f"{temperatures[0]:g} C to {temperatures[-1]:g} C, {workers} processes at a time")

    # run the processes and keep every failure
    outcomes, failures = [], []
    for done, outcome in enumerate(build.finished(run_sweep_task, tasks, workers), 1):
        task = outcome["task"]
        out(f"[{done}/{len(tasks)}] {task.cell} {config.section}: CPU {outcome['cpu']:.1f} s, "
            f"wall {outcome['wall']:.1f} s")
        if outcome["error"]:
            failures.append(f"{task.cell}: {outcome['error']}")
        outcomes.append(outcome)
    if failures:
        raise SweepRunError("; ".join(failures))
    return sweep_set(config, cells, tasks, outcomes, supplies, temperatures, source or f"configs/{config.name}.toml")


def sweep_set(config, cells, tasks, outcomes, supplies, temperatures, source):
    records_of = {outcome["task"].cell: outcome["records"] for outcome in outcomes}
    result = SweepSet(config.name, source, config.vdd, supplies, temperatures, {})

    # keep the cell list's order, whatever order the processes finished in
    for task in sorted(tasks, key=lambda task: cells.index(task.cell)):
        result.netlists[task.cell] = task.netlist
        result.outputs[task.cell] = task.kit_cell.outputs[0].name
        result.cpu[task.cell] = next(o["cpu"] for o in outcomes if o["task"].cell == task.cell)
        for arc, point in task.points.items():
            result.points[task.cell, arc] = (point.slew_ns, point.load_pf)
        for vdd in supplies:
            record = records_of[task.cell][vdd]
            measured = [(arc, edge) for arc in task.points for edge in EDGES if (arc, edge) in record["delays"]]
            for arc, edge in measured:
                values = record["delays"][arc, edge]
                key = (task.cell, arc, edge)
                result.delays.setdefault(key, {})[vdd] = tuple(values)
                if "repeatability" in record:
                    result.repeatability.setdefault(key, {})[vdd] = record["repeatability"][arc, edge]
                if "crossings" in record:
                    result.crossings.setdefault(key, {})[vdd] = record["crossings"][arc, edge]
                for temperature, delays in record["extrapolated"].items():
                    result.extrapolated.setdefault(key, {}).setdefault(vdd, {})[temperature] = delays[arc, edge]
    if not result.delays:
        raise SweepRunError(f"the sweep of {config.name} measured no arc edge")
    return result
