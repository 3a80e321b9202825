"""Opvert command line"""

import argparse
import dataclasses
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

from opvert import baseline
from opvert import compare as comparison
from opvert import config as configuration
from opvert import lock, spice
from opvert.cells import build as cell_build
from opvert.cells import characterize, corners, kit, mapping, ranges
from opvert.cells import report as cell_report
from opvert.cells import watch as cell_watch
from opvert.devices import geometries, report, watch
from opvert.devices.replay import REPLAY_FIGURES
from opvert.inversion import model as inversion_model
from opvert.inversion import run as inversion_run
from opvert.inversion import study as inversion_study
from opvert.timing import dcalc
from opvert.timing import report as timing_report

DEVICE_WATCH_BENCHMARK_S = 30.0
SHOWN_FAILURES = 5
CELL_BASELINE_BUDGET_S = 300.0
CELL_BASELINE_CONFIGS = ("tt", "ff")
DCALC_BENCHMARK_S = 120.0
EXIT_SAME = 0
EXIT_MOVED = 1
EXIT_ERROR = 2
BUILD_ROOT = Path("build")
DCALC_ROOT = BUILD_ROOT / "dcalc"
CORNER_INCLUDE = re.compile(r'^\s*\.include\s+"?\S*/corners/([a-z]+)\.spice"?\s*$', re.IGNORECASE)


class ExtractionFailed(RuntimeError):
    """The command line stops when an extraction window is empty."""


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fresh_folder(path):
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def with_extrapolated(config, celsius):
    if not celsius:
        return config
    extra = [float(t) for t in celsius]
    return configuration.from_mapping(config.name, {
        "models": str(config.models), "section": config.section, "options": config.options,
        "vdd": config.vdd, "fit_temperatures": list(config.fit_temperatures),
        "unseen_temperatures": list(config.unseen_temperatures),
        "extrapolated_temperatures": sorted(set(config.extrapolated_temperatures) | set(extra)),
    })


def remove_results(out_dir, names):
    # remove a run's old results first, so that a failed run leaves none beside it
    for name in names:
        path = Path(out_dir) / name
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink(missing_ok=True)


def command_devices(arguments):
    config = with_extrapolated(configuration.load(arguments.config), arguments.extrapolate)
    out_dir = Path(arguments.out or f"build/devices/{config.name}")
    remove_results(out_dir, report.RESULT_FILES)
    run_dir = fresh_folder(out_dir / "run")
    generator = f"opvert devices {arguments.config}"
    if arguments.extrapolate:
        generator += " --extrapolate " + " ".join(arguments.extrapolate)

    # sweep, extract, fit and replay
    print(f"device watch {config.name}: {len(config.temperatures)} temperatures, "
          f"{len(watch.watched_devices())} devices, run folder {run_dir}", flush=True)
    result = watch.run_watch(config, run_dir)
    report.write(result, out_dir, generator)

    # print the replay and the CPU time
    for parameter in watch.PARAMETERS:
        figure = REPLAY_FIGURES[parameter][0]
        print(f"  {figure} = {result.worst(parameter):.4g}")
    print(f"  temperature_error_k = {result.temperature_error_k:.4g}")
    print(f"  extraction_failures = {result.extraction_failures()}")
    print(f"wrote {out_dir}/coefficients.json and {out_dir}/summary.md")
    print(f"device watch CPU time {cpu_seconds():.1f} s (benchmark {DEVICE_WATCH_BENCHMARK_S:.0f} s)")

    failures = failure_lines(result)
    if failures:
        raise ExtractionFailed(failure_message(f"{len(failures)} extraction failures", failures,
                                               f"the full list is in {out_dir / report.SUMMARY}"))
    return 0


def failure_lines(result):
    return [f"{item.device.label} {report.failure_text(failure)}"
            for item in result.devices for failure in item.failures]


def failure_message(heading, failures, full_list):
    # name the first few failures, each on its own line, and say where the rest are
    shown = [f"  {line}" for line in failures[:SHOWN_FAILURES]]
    rest = len(failures) - len(shown)
    last = f"  and {rest} more; {full_list}" if rest else f"  {full_list}"
    return "\n".join([heading, *shown, last])


def header_sections(path):
    # the process sections whose corner files the header includes
    found = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = CORNER_INCLUDE.match(line)
        if match and match.group(1) not in found:
            found.append(match.group(1))
    return found


def bench_configuration(use_header=True):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise configuration.ConfigError(f"{name} is not set; the bench runs under signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    config = configuration.load(Path("configs") / f"{corner}.toml")
    if config.section != os.environ["SIGNOFF_PROCESS"]:
        raise configuration.ConfigError(
            f"configs/{corner}.toml loads section {config.section}, but the corner's process is "
            f"{os.environ['SIGNOFF_PROCESS']}")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise configuration.ConfigError(f"the signoff header {header} does not exist")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise configuration.ConfigError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} is not a number") from None
    configuration.check_vdd(vdd)
    loaded = header_sections(header)
    if loaded != [config.section]:
        raise configuration.ConfigError(
            f"the signoff header {header} loads the corner files of {', '.join(loaded) or 'no section'}, "
            f"but configs/{corner}.toml asks for {config.section}")
    if not use_header:
        return config
    return dataclasses.replace(config, header=header, vdd=vdd)


def command_bench(arguments):
    if arguments.name == "baseline":
        return bench_baseline()
    if arguments.name == "cell-baseline":
        return bench_cell_baseline()
    if arguments.name == "dcalc":
        return bench_dcalc(arguments.seed)
    config = bench_configuration()
    run_dir = fresh_folder(Path(os.environ["SIGNOFF_DIR"]) / "watch")
    result = watch.run_watch(config, run_dir, strict=False)
    report.write(result, Path(os.environ["SIGNOFF_DIR"]), "opvert bench replay")

    # a line per device, then the worst of each figure
    for item in result.devices:
        errors = ", ".join(f"{p} {item.replay[p]:.4g} {report.REPLAY_UNITS[p]}" for p in watch.PARAMETERS)
        print(f"# {item.device.label}: replay {errors}; extraction failures {len(item.failures)}")
        if item.failures:
            first = item.failures[0]
            print(f"# {item.device.label}: first failure {first.parameter} at {first.celsius:g} C, {first.reason}")
    for parameter in watch.PARAMETERS:
        worst = result.worst(parameter)
        print(f"{REPLAY_FIGURES[parameter][0]} = {'nan' if math.isnan(worst) else f'{worst:.6g}'}")
    print(f"extraction_failures = {result.extraction_failures()}")
    print(f"temperature_error_k = {result.temperature_error_k:.6g}")
    return 0


def bench_baseline():
    # rerun the configuration as opvert baseline ran it, with its own library line and options
    config = bench_configuration(use_header=False)
    stored = baseline.read_devices(baseline.path_for(config.name))
    comparison.check_conditions(stored, comparison.planned(config, f"configs/{config.name}.toml"))
    run_dir = fresh_folder(Path(os.environ["SIGNOFF_DIR"]) / "watch")
    result = watch.run_watch(config, run_dir, strict=False)
    fresh = comparison.from_watch(result, f"configs/{config.name}.toml")
    moves = comparison.compare(stored, fresh, comparison.load_bounds())

    # a line per move, then the count
    print(f"# configs/{config.name}.toml against {stored.source}: {len(fresh.devices)} devices, "
          f"extraction failures {result.extraction_failures()}")
    for move in moves:
        print(f"# moved: {comparison.format_move(move)}")
    print(f"moved = {len(moves)}")
    return 0


def bench_cell_baseline():
    # run once for every committed configuration, since no corner bears on it
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if not signoff_dir:
        raise configuration.ConfigError("SIGNOFF_DIR is not set; the bench runs under signoff")
    cpu_start = cpu_seconds()
    bound, turn_bound = comparison.load_cell_bounds(), comparison.load_turn_bound()
    stored = {name: baseline.read_cells(baseline.cell_path_for(name)) for name in CELL_BASELINE_CONFIGS}
    configs = {name: configuration.load(Path("configs") / f"{name}.toml") for name in CELL_BASELINE_CONFIGS}
    for name in CELL_BASELINE_CONFIGS:
        comparison.check_points(stored[name], comparison.planned(configs[name], f"configs/{name}.toml",
                                                                 stored[name].temperatures))
        comparison.check_supplies(stored[name], inversion_model.GRID_SUPPLIES)

    # measure each configuration at the stored points and supplies, and count the moves
    moved = 0
    for name in CELL_BASELINE_CONFIGS:
        run_dir = fresh_folder(Path(signoff_dir) / "cell_baseline" / name)
        fresh = cell_watch.measure(configs[name], run_dir, temperatures=stored[name].temperatures,
                                   supplies=stored[name].supplies, out=lambda text: print(f"# {text}", flush=True))
        moves = comparison.compare_cells(stored[name], fresh, bound, turn_bound)
        print(f"# configs/{name}.toml against {stored[name].source}: {len(fresh.delays)} arc edges, "
              f"{len(fresh.supplies)} inversion supplies, {len(moves)} moved")
        for move in moves:
            print(f"# moved: {comparison.format_move(move)}")
        moved += len(moves)
    print(f"# CPU {cpu_seconds() - cpu_start:.1f} s (budget {CELL_BASELINE_BUDGET_S:.0f} s)")
    print(f"moved = {moved}")
    return 0


def corner_environment():
    # read the corner that signoff names, and check its parts against the name
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise configuration.ConfigError(f"{name} is not set; the bench runs under signoff")
    corner = corners.parse_corner(os.environ["SIGNOFF_CORNER"])
    try:
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise configuration.ConfigError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} or SIGNOFF_TEMP "
                                        f"{os.environ['SIGNOFF_TEMP']} is not a number") from None
    if (corner.process, corner.vdd, corner.temperature) != (os.environ["SIGNOFF_PROCESS"], vdd, temperature):
        raise configuration.ConfigError(
            f"corner {corner.name} is not process {os.environ['SIGNOFF_PROCESS']} at {vdd:g} V and "
            f"{temperature:g} C, as signoff gives it")
    return corner


def dcalc_inputs(corner):
    # find the configuration and the written libraries of one corner
    config = configuration.load(Path("configs") / f"{corner.process}.toml")
    libraries = sorted((cell_build.LIBRARY_ROOT / corner.name).glob("*.lib"))
    if not libraries:
        raise dcalc.MissingInput(f"{cell_build.LIBRARY_ROOT / corner.name} holds no written library")
    return config, libraries


def dcalc_corner(corner, seed, run_dir, points_path, jobs=1):
    # check the written libraries of one corner at unseen points, and print the figures
    config, libraries = dcalc_inputs(corner)
    cpu_start = cpu_seconds()
    figures = dcalc.run_bench(libraries, cell_build.EXTRACTED, config.models_line(), config.options, corner.name,
                              corner.temperature, corner.vdd, seed, run_dir, points_path, jobs,
                              out=lambda text: print(text, flush=True))
    print(f"# CPU {cpu_seconds() - cpu_start:.1f} s, of which the combinational cells "
          f"{figures['combinational_cpu_s']:.1f} s (benchmark {DCALC_BENCHMARK_S:.0f} s for these)")
    print(f"misses = {figures['misses']}")
    print(f"unchecked_arcs = {figures['unchecked_arcs']}")
    print(f"worst_pct = {figures['worst_pct']:.6g}")
    return figures


def bench_dcalc(seed):
    if seed is None:
        raise configuration.ConfigError("the dcalc bench needs --seed")
    corner = corner_environment()
    signoff_dir = Path(os.environ["SIGNOFF_DIR"])
    figures = dcalc_corner(corner, seed, fresh_folder(signoff_dir / "dcalc"), signoff_dir / dcalc.POINTS_FILE)
    return 1 if figures["failed"] else 0


def command_dcalc(arguments):
    # read every corner's libraries and draw its points before the first run
    names = [corners.parse_corner(name) for name in arguments.corners]
    for corner in names:
        config, libraries = dcalc_inputs(corner)
        dcalc.plan(libraries, cell_build.EXTRACTED, corner.vdd, corner.temperature, arguments.seed)

    # check each corner in its own fresh folder
    for corner in names:
        run_dir = fresh_folder(Path(arguments.out) / corner.name)
        print(f"# {corner.name}: written to {run_dir}", flush=True)
        figures = dcalc_corner(corner, arguments.seed, run_dir, run_dir / dcalc.POINTS_FILE, arguments.jobs)
        if figures["failed"]:
            return EXIT_ERROR
    return 0


def stored_side(argument):
    # read a stored result set, or load and check a configuration without running it
    path = Path(argument)
    if path.suffix == ".toml":
        return configuration.load(path)
    if path.suffix == ".json":
        return baseline.read_coefficients(path)
    return baseline.read_stored(path)


def command_compare(arguments):
    sides = [stored_side(argument) for argument in (arguments.a, arguments.b)]
    cells = arguments.cells or any(isinstance(side, comparison.CellResultSet) for side in sides)
    if cells and any(isinstance(side, comparison.ResultSet) for side in sides):
        raise comparison.CompareError("a cell result set cannot be compared with a device result set")
    bounds = comparison.load_cell_bounds() if cells else comparison.load_bounds()

    # refuse sides measured at another supply or other temperatures before any run
    known = [comparison.planned(side, argument, cell_watch.BASELINE_TEMPERATURES if cells else None)
             if isinstance(side, configuration.Configuration) else side
             for argument, side in zip((arguments.a, arguments.b), sides)]
    (comparison.check_points if cells else comparison.check_conditions)(*known)
    if cells and any(isinstance(side, configuration.Configuration) for side in sides):
        for side in sides:
            if isinstance(side, comparison.CellResultSet):
                comparison.check_supplies(side, inversion_model.GRID_SUPPLIES)

    # run the configurations only once every stored side has been read
    sets = []
    for name, argument, side in zip("ab", (arguments.a, arguments.b), sides):
        if isinstance(side, configuration.Configuration):
            run_dir = fresh_folder(Path(arguments.out) / name / "run")
            if cells:
                print(f"measuring the cells of {argument} at their measurement points in {run_dir}", flush=True)
                side = cell_watch.measure(side, run_dir, source=argument)
            else:
                print(f"running the device watch on {argument} in {run_dir}", flush=True)
                side = comparison.from_watch(watch.run_watch(side, run_dir, strict=False), argument)
        sets.append(side)
    a, b = sets
    moves = (comparison.compare_cells(a, b, bounds, comparison.load_turn_bound()) if cells
             else comparison.compare(a, b, bounds))

    # list every move, worst first
    print(f"A: {a.source} ({a.name}), B: {b.source} ({b.name}), bounds from opvert/bounds.toml")
    for move in moves:
        print(f"  {comparison.format_move(move)}")
    print(f"moved = {len(moves)}")
    return EXIT_MOVED if moves else EXIT_SAME


def command_report(arguments):
    if len(arguments.configs) > 2:
        raise report.ReportError(f"the report takes one or two configurations, not {len(arguments.configs)}")
    out_dir = Path(arguments.out)
    generator = "opvert report " + " ".join(arguments.configs)
    if arguments.extrapolate:
        generator += " --extrapolate " + " ".join(arguments.extrapolate)

    # check every configuration, then remove the old report
    configs = [with_extrapolated(configuration.load(argument), arguments.extrapolate)
               for argument in arguments.configs]
    if len(configs) == 2:
        comparison.check_conditions(*(comparison.planned(config, argument)
                                      for config, argument in zip(configs, arguments.configs)))
    remove_results(out_dir, report.REPORT_FILES)

    # run every configuration in its own folder
    results = []
    for side, argument, config in zip("ab", arguments.configs, configs):
        run_dir = fresh_folder(out_dir / "runs" / side)
        print(f"device watch {argument}: {len(config.temperatures)} temperatures, run folder {run_dir}",
              flush=True)
        results.append(watch.run_watch(config, run_dir, strict=False))

    # compare two configurations, A against B
    moves = None
    if len(results) == 2:
        sets = [comparison.from_watch(result, argument) for result, argument in zip(results, arguments.configs)]
        moves = comparison.compare(*sets, comparison.load_bounds())
        print(f"moved = {len(moves)}")
    path = report.write_report(results, out_dir, generator, moves)
    print(f"wrote {path}")
    return 0


def command_baseline(arguments):
    if arguments.cells:
        return command_cell_baseline(arguments)
    for argument in arguments.configs:
        config = configuration.load(argument)
        out_dir = Path("build/devices") / config.name
        run_dir = fresh_folder(out_dir / "run")
        print(f"baseline of {argument}: run folder {run_dir}", flush=True)
        result = watch.run_watch(config, run_dir)
        failures = failure_lines(result)
        if failures:
            raise ExtractionFailed(failure_message(
                f"no baseline is written from a run with {len(failures)} extraction failures", failures,
                f"opvert devices {argument} lists them all in its summary.md"))
        text = baseline.device_text(comparison.from_watch(result, argument), config, argument)
        path = baseline.path_for(config.name, arguments.root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path} ({len(text.encode())} bytes)")
    return 0


def command_cell_baseline(arguments):
    configs = [(argument, configuration.load(argument)) for argument in arguments.configs]
    for argument, config in configs:
        run_dir = fresh_folder(Path("build/cell_baseline") / config.name)
        print(f"cell baseline of {argument}: run folder {run_dir}", flush=True)
        fresh = cell_watch.measure(config, run_dir, source=argument)
        text = baseline.cell_text(fresh, config, f"--cells {argument}")
        path = baseline.cell_path_for(config.name, arguments.root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path} ({len(text.encode())} bytes)")
    return 0


def command_grid_report(arguments):
    config = configuration.load(arguments.config)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if not commit:
        raise cell_report.GridReportError("git gives no commit for the report")
    kit_corners = [name for name in corners.grid_corners(config.section) if name in corners.KIT_CORNERS]
    path = cell_report.write_report(
        Path("."), cell_build.liberty_cells(), config.section, Path(arguments.signoff), kit_corners,
        Path(arguments.out), f"opvert grid-report {arguments.config}", arguments.build_run, arguments.signoff_run,
        commit=commit)
    print(f"wrote {path}")
    return 0


def command_timing_report(arguments):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if not commit:
        raise timing_report.TimingReportError("git gives no commit for the report")
    names = [corners.parse_corner(name).name for name in arguments.corner]
    kit_corners = [name for name in names if name in corners.KIT_CORNERS]
    generator = "opvert timing-report " + " ".join(f"--corner {name}" for name in names)
    path = timing_report.write_report(Path(arguments.signoff), names, kit_corners, Path(arguments.out), generator,
                                      commit)

    # print every miss but the kit's entries, which the report lists
    misses = timing_report.read_misses(Path(arguments.signoff), names, kit_corners)
    for source in timing_report.SOURCES:
        found = [entry for entry in misses if entry.source == source]
        print(f"{source}: {len(found)} misses" + (" (listed in the report)" if source == "kit" else ""))
        if source != "kit":
            for entry in found:
                print(f"  {timing_report.miss_text(entry)}")
    print(f"wrote {path}")
    return 0


def command_cells(arguments):
    if arguments.grid and arguments.corner:
        raise ValueError("name corners with --corner or build the grid with --grid, not both")
    if arguments.grid:
        names = corners.grid_corners(configuration.load(arguments.config).section)
    elif arguments.corner:
        names = arguments.corner
    else:
        raise ValueError("name at least one corner with --corner, or build the grid with --grid")
    # name the run by the commit it starts at, since a commit may come while it runs
    config = configuration.load(arguments.config) if arguments.grid else None
    if arguments.grid:
        inversion_run.check_extrapolated(arguments.extrapolate or ())
        name = run_name(f"opvert cells {arguments.config} --grid")
    _, failures = cell_build.build(arguments.config, names, jobs=arguments.jobs)

    # run the inversion study over the whole supply range beside the grid
    if arguments.grid:
        out_dir = inversion_study.INVERSION_ROOT / f"{config.name}_grid"
        inversion_study.run_study(config, inversion_model.STUDY_SUPPLIES, out_dir, name,
                                  extrapolated=arguments.extrapolate or (), jobs=arguments.jobs)
        print(f"wrote {out_dir / 'report.md'}")
    return EXIT_ERROR if failures else EXIT_SAME


def run_name(command):
    # name the run by its command and the commit it ran at
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                               timeout=30)
        commit = found.stdout.strip() if found.returncode == 0 else ""
    except (OSError, subprocess.TimeoutExpired):
        commit = ""
    return f"`{command}` at commit {commit}" if commit else f"`{command}` outside a git checkout"


def command_inversion(arguments):
    config = configuration.load(arguments.config)
    supplies = arguments.supply or inversion_model.GRID_SUPPLIES
    out_dir = Path(arguments.out or inversion_study.INVERSION_ROOT / config.name)
    command = f"opvert inversion {arguments.config}" + "".join(f" --supply {v:g}" for v in arguments.supply or ())
    command += "".join(f" --extrapolate {t:g}" for t in arguments.extrapolate or ())
    found = inversion_study.run_study(config, supplies, out_dir, run_name(command),
                                      extrapolated=arguments.extrapolate or (), jobs=arguments.jobs)
    print(f"wrote {out_dir / 'report.md'}, {out_dir / 'comparison.txt'} and {out_dir / 'inversion.json'}")
    return EXIT_SAME if found else EXIT_ERROR


def command_loads(arguments):
    inputs = cell_build.check_inputs(arguments.config, [arguments.corner])
    corner = inputs.corners[0]
    for cell in inputs.cells:
        load = ranges.largest_load(inputs.config, corner, inputs.kit_cells[cell], inputs.ranges[cell],
                                   inputs.conventions, Path("build/loads") / cell)
        print(f"{cell}: {load:.3g} pF", flush=True)
    return 0


def command_map(arguments):
    repeated = sorted({name for name in arguments.corner if arguments.corner.count(name) > 1})
    if repeated:
        raise mapping.MappingError(f"corner {', '.join(repeated)} is named more than once")

    # remove the old results, then read every corner's written cells before Yosys starts
    for name in arguments.corner:
        mapping.clear_results(name)
    sets = [mapping.read_written_set(name) for name in arguments.corner]
    mapping.require_yosys()

    # map and prove each corner, and go on past a corner that fails
    failed = []
    for written in sets:
        try:
            result = mapping.map_corner(written, generator=f"opvert map --corner {written.corner}")
        except mapping.MappingError as error:
            print(f"{written.corner}: not mapped, {type(error).__name__}: {error}", flush=True)
            failed.append(written.corner)
            continue
        print("\n".join(mapping.summary_lines(result)), flush=True)
        print(f"  wrote {result.folder / mapping.REPORT}", flush=True)
    if failed:
        print(f"opvert: {len(failed)} of {len(sets)} corners not mapped and proved: {', '.join(failed)}",
              file=sys.stderr)
        return EXIT_ERROR
    return EXIT_SAME


def command_geometries(arguments):
    geometries.update()
    return 0


def parser():
    top = argparse.ArgumentParser(prog="opvert", description="temperature regression bench for sky130 cells")
    commands = top.add_subparsers(dest="command", required=True)

    devices = commands.add_parser("devices", help="run the device watch on a configuration")
    devices.add_argument("config", help="configuration file, such as configs/tt.toml")
    devices.add_argument("--extrapolate", nargs="+", metavar="CELSIUS",
                         help="also simulate these temperatures outside -40 C to 125 C, marked extrapolated")
    devices.add_argument("--out", help="output folder (default build/devices/NAME)")
    devices.set_defaults(handler=command_devices)

    bench = commands.add_parser("bench", help="a signoff bench; prints its figures")
    bench.add_argument("name", choices=["replay", "baseline", "cell-baseline", "dcalc"])
    bench.add_argument("--seed", type=int, help="seed of the dcalc bench's points")
    bench.set_defaults(handler=command_bench)

    check_dcalc = commands.add_parser("dcalc", help="report_dcalc at unseen points against ngspice, per corner")
    check_dcalc.add_argument("corners", nargs="+", metavar="CORNER", help="corners of build/lib, such as tt_025C_1v80")
    check_dcalc.add_argument("--seed", type=int, required=True, help="seed of the points")
    check_dcalc.add_argument("--out", default=str(DCALC_ROOT), help="run folder (default build/dcalc)")
    check_dcalc.add_argument("-j", "--jobs", type=int, default=1, help="cells at once (default 1)")
    check_dcalc.set_defaults(handler=command_dcalc)

    timing = commands.add_parser("timing-report", help="error histograms and misses of the written timing models")
    timing.add_argument("--corner", action="append", required=True, help="a corner of signoff's run (repeatable)")
    timing.add_argument("--signoff", default="build/signoff/cells", help="signoff's report folder of the cells")
    timing.add_argument("--out", default="build/timing", help="report folder (default build/timing)")
    timing.set_defaults(handler=command_timing_report)

    write_baseline = commands.add_parser("baseline", help="write the committed baseline of configurations")
    write_baseline.add_argument("configs", nargs="+", metavar="CONFIG", help="configuration files")
    write_baseline.add_argument("--root", default="baseline", help="baseline folder (default baseline)")
    write_baseline.add_argument("--cells", action="store_true",
                                help="write the cell part (arc delays at the measurement points), not the device part")
    write_baseline.set_defaults(handler=command_baseline)

    compare = commands.add_parser("compare", help="list the quantities that moved beyond their bounds")
    compare.add_argument("a", help="configuration (.toml), coefficients.json or baseline file")
    compare.add_argument("b", help="configuration (.toml), coefficients.json or baseline file")
    compare.add_argument("--out", default="build/compare", help="run folders for configurations")
    compare.add_argument("--cells", action="store_true",
                         help="compare the cell results of two configurations in place of their device results")
    compare.set_defaults(handler=command_compare)

    device_report = commands.add_parser("report", help="device report with plots of one or two configurations")
    device_report.add_argument("configs", nargs="+", metavar="CONFIG", help="one or two configuration files")
    device_report.add_argument("--extrapolate", nargs="+", metavar="CELSIUS",
                               help="also simulate these temperatures outside -40 C to 125 C, marked extrapolated")
    device_report.add_argument("--out", default="build/devices", help="output folder (default build/devices)")
    device_report.set_defaults(handler=command_report)

    cells = commands.add_parser("cells", help="characterise the watched cells and write Liberty per corner")
    cells.add_argument("config", help="configuration file whose section is the corners' process")
    cells.add_argument("--corner", action="append", metavar="NAME",
                       help="corner named as the kit names it (tt_025C_1v80); repeat for more")
    cells.add_argument("--grid", action="store_true",
                       help="build the 24 corners of the temperature and supply grid of the configuration's section")
    cells.add_argument("--extrapolate", type=float, action="append", metavar="CELSIUS",
                       help="with --grid, also sweep at this temperature outside -40 C to 125 C (marked extrapolated)")
    cells.add_argument("-j", "--jobs", type=int, help="parallel ngspice processes (default and most: the core count)")
    cells.set_defaults(handler=command_cells)

    inversion = commands.add_parser(
        "inversion", help="sweep every arc edge over temperature, detect its turns and compare the prediction")
    inversion.add_argument("config", help="configuration file, such as configs/tt.toml")
    inversion.add_argument("--supply", type=float, action="append", metavar="VOLTS",
                           help="supply to sweep (default: the four grid supplies); repeat for more")
    inversion.add_argument("--extrapolate", type=float, action="append", metavar="CELSIUS",
                           help="also sweep at this temperature outside -40 C to 125 C (marked extrapolated)")
    inversion.add_argument("--out", help="report folder (default build/inversion/NAME)")
    inversion.add_argument("-j", "--jobs", type=int, help="parallel ngspice processes (default and most: the core count)")
    inversion.set_defaults(handler=command_inversion)

    loads = commands.add_parser(
        "loads", help="print the load at which each cell's output transition reaches 1.5 ns")
    loads.add_argument("config", help="configuration file")
    loads.add_argument("--corner", required=True, metavar="NAME", help="corner named as the kit names it")
    loads.set_defaults(handler=command_loads)

    map_corners = commands.add_parser(
        "map", help="map the isolation wrapper onto each corner's written cells with Yosys and prove it")
    map_corners.add_argument("--corner", action="append", required=True, metavar="NAME",
                             help="corner whose build/lib/NAME holds the written cells; repeat for more")
    map_corners.set_defaults(handler=command_map)

    grid_report = commands.add_parser(
        "grid-report", help="report the grid's delays at the measurement points and the kit corners' median errors")
    grid_report.add_argument("config", help="configuration whose section names the grid, such as configs/tt.toml")
    grid_report.add_argument("--signoff", default="build/signoff/grid", help="signoff's report folder of the grid")
    grid_report.add_argument("--build-run", required=True, help="the grid build that made the records, in words")
    grid_report.add_argument("--signoff-run", required=True, help="the signoff run of the grid, in words")
    grid_report.add_argument("--out", default="build/cells/grid_report.md", help="report file")
    grid_report.set_defaults(handler=command_grid_report)

    cell_geometries = commands.add_parser(
        "geometries", help="collect the watched cells' devices from their extracted netlists")
    cell_geometries.set_defaults(handler=command_geometries)
    return top


def outside_build(path):
    build = BUILD_ROOT.resolve()
    path = Path(path).resolve()
    return path != build and build not in path.parents


def written_folders(arguments):
    # the folders a command writes into; a bench writes only into the folder signoff gives it
    command = arguments.command
    if command == "bench":
        return []
    if command == "compare":
        runs = any(Path(side).suffix == ".toml" for side in (arguments.a, arguments.b))
        return [Path(arguments.out)] if runs else []
    if command == "devices":
        return [Path(arguments.out or BUILD_ROOT / "devices" / Path(arguments.config).stem)]
    if command == "report":
        return [Path(arguments.out)]
    if command == "baseline":
        return [BUILD_ROOT, Path(arguments.root)]
    if command == "grid-report":
        return [Path(arguments.out).parent]
    if command == "cells":
        folders = [cell_build.LIBRARY_ROOT, cell_build.RUN_ROOT, cell_build.EXTRACTED, cell_build.EXTRACT_LOGS]
        return folders + ([inversion_study.INVERSION_ROOT] if arguments.grid else [])
    if command == "map":
        return [mapping.MAP_ROOT]
    if command in ("dcalc", "timing-report"):
        return [Path(arguments.out)]
    if command == "inversion":
        return [Path(arguments.out or inversion_study.INVERSION_ROOT)]
    return [BUILD_ROOT]


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        # lock the build folder, or a folder outside it, before anything there is removed or written
        folders = written_folders(arguments)
        for folder in folders:
            lock.take(folder if outside_build(folder) else BUILD_ROOT)
            lock.writable(folder)
        return arguments.handler(arguments)
    except (configuration.ConfigError, spice.SimulationError, ExtractionFailed, geometries.GeometryError,
            report.ReportError, cell_build.BuildError, cell_report.GridReportError,
            characterize.CharacterisationError, kit.KitError, mapping.MappingError, lock.FolderLocked,
            lock.FolderNotWritable, dcalc.DcalcError, timing_report.TimingReportError,
            dcalc.reference.DirectRunError, dcalc.sta.StaError, ValueError) as error:
        print(f"opvert: {type(error).__name__}: {error}", file=sys.stderr)
        return EXIT_ERROR

    # Give an unforeseen failure the error status too, because Python's own status 1 would
    # read as "something moved" to a script that runs opvert compare.
    except Exception:
        traceback.print_exc()
        print("opvert: the command stopped on an unforeseen error", file=sys.stderr)
        return EXIT_ERROR
    finally:
        lock.release_all()
