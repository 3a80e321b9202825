"""Liberty build of the watched cells"""

import contextlib
import dataclasses
import json
import multiprocessing
import os
import resource
import shutil
import signal
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, as_completed, wait
from dataclasses import dataclass
from pathlib import Path

from opvert import config as configuration
from opvert import lock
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
STOP_MARKER = "FAILED"
POLL_S = 0.2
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
    number: int = 0
    staging: str = ""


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
def characteriser(task, name, started=None):
    # start from an empty run folder, so that no log of an earlier run is left beside this one
    if Path(task.run_dir).exists():
        shutil.rmtree(task.run_dir)
    session = NgspiceSession(task.deck, task.run_dir, name)
    try:
        if started is not None:
            started(getattr(getattr(session, "process", None), "pid", None))
        yield latch.characteriser_for(task.kit_cell)(session, task.kit_cell, task.vdd, task.conventions,
                                                     task.cell_range, task.options)
    finally:
        session.close()


class Events:
    """Where a task reports its session and each corner: the parent's handler, or a queue to the parent."""

    def __init__(self, handler=None):
        self.handler = handler

    def put(self, event):
        self.handler(event)


events = Events()


def start_worker(queue):
    # report through the pool's queue, and leave the parent's folder lock to the parent
    global events
    events = queue
    lock.forget_in_child()


def stopped(staging, name):
    return (Path(staging) / name / STOP_MARKER).exists()


def mark_stopped(staging, name, text):
    marker = Path(staging) / name / STOP_MARKER
    marker.parent.mkdir(parents=True, exist_ok=True)
    marker.write_text(text + "\n")


def report_failure(task, name, error):
    # mark the corner before reporting it, so that this worker's next task already skips it
    text = f"{type(error).__name__}: {error}"
    mark_stopped(task.staging, name, f"{task.cell}: {text}")
    events.put(("corner", task.number, name, None, text))


def run_task(task):
    cpu_start, wall_start = cpu_now(), time.monotonic()
    done = []

    # start no session when another cell has already failed every corner of this task
    if all(stopped(task.staging, name) for name in task.corners):
        for name in task.corners:
            events.put(("stopped", task.number, name))
        return {"number": task.number, "cpu": 0.0, "wall": 0.0, "started": False}
    try:
        with characteriser(task, "char", lambda pid: events.put(("session", task.number, pid))) as runner:

            # characterise each corner of this supply in one session, and skip a corner that has failed
            for name in task.corners:
                if stopped(task.staging, name):
                    events.put(("stopped", task.number, name))
                else:
                    try:
                        result = runner.run_corner(parse_corner(name).temperature, task.points)
                        events.put(("corner", task.number, name, result, None))
                    except characterize.CharacterisationError as error:
                        report_failure(task, name, error)
                done.append(name)
    except (SessionError, characterize.CharacterisationError) as error:
        for name in task.corners:
            if name not in done:
                report_failure(task, name, error)
    return {"number": task.number, "cpu": cpu_now() - cpu_start, "wall": time.monotonic() - wall_start,
            "started": True}


def finished(function, tasks, workers):
    # Run a single worker in this process, because a pool of one only adds a fork.
    if workers <= 1:
        yield from map(function, tasks)
        return
    with ProcessPoolExecutor(max_workers=workers, initializer=lock.forget_in_child) as pool:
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

    # Clear every staging folder too, because the caller holds the build lock and a folder left there
    # belongs to a run that was stopped.
    if (root / STAGING_ROOT).exists():
        shutil.rmtree(root / STAGING_ROOT)


def make_tasks(inputs, netlists, root, staging=None):
    tasks = []
    for vdd, names in corner_groups(inputs.corners).items():
        options = characterize.cell_options(inputs.config.options, vdd)
        for cell in inputs.cells:
            deck = characterize.cell_deck(inputs.kit_cells[cell], str(netlists[cell]), inputs.config.models_line(),
                                          options, vdd)
            run_dir = root / RUN_ROOT / "runs" / f"{inputs.config.section}_{vdd:.2f}V" / cell
            tasks.append(Task(cell, vdd, deck, str(run_dir), inputs.kit_cells[cell], inputs.ranges[cell],
                              inputs.conventions, options, inputs.points[cell], tuple(names),
                              staging=str(staging or root / STAGING_ROOT)))

    # Start the slowest processes first, so that the latch's do not run alone at the end.
    tasks.sort(key=lambda task: -BENCHMARK_CPU_S[task.kind])
    return [dataclasses.replace(task, number=number) for number, task in enumerate(tasks)]


def staged_cells(staged):
    # count the cells whose Liberty and grid record are on disk in a corner's staging folder
    libraries = {path.stem for folder in (staged / "lib", staged / "grid" / "left_out")
                 for path in folder.glob("*.lib")}
    records = {path.name.removesuffix(".grid.json") for path in (staged / "grid").glob("*.grid.json")}
    return libraries & records


def place_corner(root, staged, name):
    # put the grid records in place first, so that a library folder never stands without them
    for part, target in (("grid", root / RUN_ROOT / name), ("lib", root / LIBRARY_ROOT / name)):
        target.parent.mkdir(parents=True, exist_ok=True)
        if (staged / part).exists():
            os.replace(staged / part, target)
        else:
            target.mkdir()
    return sorted((root / LIBRARY_ROOT / name).glob("*.lib"))


def end_ngspice(pid):
    # end the process only while it is still an ngspice, because a finished one's id can be reused
    try:
        command = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")
    except OSError:
        return False
    if not any(Path(part.decode(errors="replace")).name == "ngspice" for part in command):
        return False
    try:
        os.kill(pid, signal.SIGKILL)
    except ProcessLookupError:
        return False
    return True


class Run:
    """One build's tasks, the corners that failed, and what each cell wrote."""

    def __init__(self, inputs, config_path, tasks, staging, out):
        self.inputs = inputs
        self.config_path = config_path
        self.tasks = tasks
        self.staging = staging
        self.out = out
        self.failures = []
        self.failed = {}
        self.stopped = {}
        self.futures = {}
        self.pids = {}
        self.finished = set()

    def handle(self, event):
        kind, number = event[0], event[1]
        task = self.tasks[number]
        if kind == "session":
            self.pids[number] = event[2]
            if self.all_stopped(task):
                self.end(number)
        elif kind == "stopped":
            self.stopped.setdefault(event[2], set()).add(task.cell)
        else:
            self.corner(task, *event[2:])

    def corner(self, task, name, result, error):
        # a result or error of a corner that has already failed is counted as stopped
        if name in self.failed:
            self.stopped.setdefault(name, set()).add(task.cell)
            if error is not None:
                self.out(f"stopped: {task.cell} {name}: {error}")
            return
        if error is None:
            reason = self.inputs.left_out.get(name, {}).get(task.cell)
            try:
                write_cell(result, task, parse_corner(name), f"opvert cells {self.config_path} --corner {name}",
                           self.staging / name, left_out=reason is not None)
                return
            except (liberty.LibertyError, kit.KitError, BuildError) as problem:
                error = f"{type(problem).__name__}: {problem}"
        self.fail(task, name, error)

    def fail(self, failing, name, error):
        # print the failure at once, mark the corner and stop its other cells
        self.failed[name] = failing.cell
        self.failures.append(f"{failing.cell} {name}: {error}")
        self.out(f"failed: {failing.cell} {name}: {error}")
        mark_stopped(self.staging, name, f"{failing.cell}: {error}")
        self.out(f"corner {name} will not be written; its other cells are stopped")
        for task in self.tasks:
            if task.number in self.finished or task is failing or not self.all_stopped(task):
                continue
            future = self.futures.get(task.number)
            if future is not None and future.cancel():
                continue
            self.end(task.number)

    def all_stopped(self, task):
        return all(name in self.failed for name in task.corners)

    def end(self, number):
        pid = self.pids.pop(number, None)
        if pid and end_ngspice(pid):
            self.out(f"ended ngspice pid {pid} of {self.tasks[number].cell}")


def drained(channel):
    while not channel.empty():
        yield channel.get()


def outcomes(run, workers):
    # Run a single worker in this process, because a pool of one only adds a fork.
    global events
    if workers <= 1:
        events = Events(run.handle)
        try:
            for task in run.tasks:
                yield task, run_task(task)
        finally:
            events = Events()
        return

    # A worker writes each report into the pipe before it returns, so a task's reports are all there
    # once its result is.
    context = multiprocessing.get_context("fork")
    channel = context.SimpleQueue()
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=start_worker,
                               initargs=(channel,))
    try:
        run.futures = {task.number: pool.submit(run_task, task) for task in run.tasks}
        numbers = {future: number for number, future in run.futures.items()}
        pending = set(numbers)
        while pending:
            done, pending = wait(pending, timeout=POLL_S, return_when=FIRST_COMPLETED)
            for event in drained(channel):
                run.handle(event)
            for future in done:
                number = numbers[future]
                run.finished.add(number)
                if future.cancelled():
                    yield run.tasks[number], {"number": number, "cpu": 0.0, "wall": 0.0, "started": False}
                else:
                    yield run.tasks[number], future.result()
    except BaseException:
        for future in run.futures.values():
            future.cancel()
        for number in list(run.pids):
            run.end(number)
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        channel.close()


def build(config_path, corner_names, jobs=None, root=Path("."), cells=None, out=print):
    root = Path(root)
    inputs = check_inputs(config_path, corner_names, cells)
    cores = len(os.sched_getaffinity(0))
    jobs = min(jobs or cores, cores)
    remove_corner_results(root, inputs.corners)
    staging = root / STAGING_ROOT / f"run_{os.getpid()}"
    staging.mkdir(parents=True)

    try:
        # extract the netlists that signoff simulates
        out(f"extracting {len(inputs.cells)} cells with signoff extract {SIGNOFF_CONFIG}")
        netlists = geometries.extract(inputs.cells, root=root, to=EXTRACTED, out=EXTRACT_LOGS,
                                      config=SIGNOFF_CONFIG, cores=min(jobs, len(inputs.cells)))

        # one process per cell, section and supply
        tasks = make_tasks(inputs, netlists, root, staging)
        workers = min(jobs, len(tasks))
        out(f"characterising {len(inputs.cells)} cells at {', '.join(corner_names)} in {len(tasks)} processes, "
            f"{workers} at a time")
        run = Run(inputs, config_path, tasks, staging, out)
        wall_start = time.monotonic()
        total_cpu = 0.0
        for done, (task, outcome) in enumerate(outcomes(run, workers), 1):
            total_cpu += outcome["cpu"]
            where = f"[{done}/{len(tasks)}] {task.cell} {inputs.config.section} {task.vdd:g} V ({', '.join(task.corners)})"
            if not outcome["started"]:
                out(f"{where}: not started, another cell failed its corners")
                continue
            per_corner = outcome["cpu"] / len(task.corners)
            out(f"{where}: CPU {outcome['cpu']:.1f} s ({per_corner:.1f} s a corner, "
                f"benchmark {BENCHMARK_CPU_S[task.kind]:.0f} s), wall {outcome['wall']:.1f} s")

        # put in place only the corners whose every cell is on disk in this run's staging folder
        written = []
        for corner in inputs.corners:
            name, staged = corner.name, staging / corner.name
            if name in run.failed:
                stopped = len(run.stopped.get(name, ()))
                failed = sum(1 for line in run.failures if line.split(":")[0].split()[-1] == name)
                out(f"corner {name} is not written: {failed} of {len(inputs.cells)} cells failed, "
                    f"{stopped} stopped")
                continue
            found = staged_cells(staged)
            if found != set(inputs.cells):
                message = (f"corner {name} is not written: {len(found)} of {len(inputs.cells)} cells have their "
                           f"Liberty and grid record on disk in {staged}")
                run.failures.append(message)
                out(message)
                continue
            written += place_corner(root, staged, name)
            for cell, reason in sorted(inputs.left_out.get(name, {}).items()):
                if cell in inputs.cells:
                    out(f"{cell} is left out of the written library at {name} ({reason}); "
                        f"its Liberty is {RUN_ROOT / name / 'left_out' / (cell + '.lib')}")
    finally:
        shutil.rmtree(staging, ignore_errors=True)
        with contextlib.suppress(OSError):
            (root / STAGING_ROOT).rmdir()
    out(f"wrote {len(written)} libraries; CPU {total_cpu:.1f} s, wall {time.monotonic() - wall_start:.1f} s")
    for line in run.failures:
        out(f"failed: {line}")
    return written, run.failures
