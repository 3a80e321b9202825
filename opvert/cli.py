"""Opvert command line"""

import argparse
import dataclasses
import math
import os
import resource
import shutil
import sys
from pathlib import Path

from opvert import config as configuration
from opvert import spice
from opvert.devices import report, watch
from opvert.devices.replay import REPLAY_FIGURES

DEVICE_WATCH_BENCHMARK_S = 30.0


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


def command_devices(arguments):
    config = configuration.load(arguments.config)
    if arguments.extrapolate:
        extra = [float(t) for t in arguments.extrapolate]
        config = configuration.from_mapping(config.name, {
            "models": str(config.models), "section": config.section, "options": config.options,
            "vdd": config.vdd, "fit_temperatures": list(config.fit_temperatures),
            "unseen_temperatures": list(config.unseen_temperatures),
            "extrapolated_temperatures": sorted(set(config.extrapolated_temperatures) | set(extra)),
        })
    out_dir = Path(arguments.out or f"build/devices/{config.name}")
    run_dir = fresh_folder(out_dir / "run")
    generator = f"opvert devices {arguments.config}"
    if arguments.extrapolate:
        generator += " --extrapolate " + " ".join(arguments.extrapolate)

    # sweep, extract, fit and replay
    print(f"device watch {config.name}: {len(config.temperatures)} temperatures, "
          f"{len(watch.sweep.WATCHED_DEVICES)} devices, run folder {run_dir}", flush=True)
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
    failures = [f"{item.device.label} {failure.parameter} at {failure.celsius:g} C: {failure.reason}"
                for item in result.devices for failure in item.failures]
    if failures:
        raise ExtractionFailed("; ".join(failures))
    return 0


def bench_configuration():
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
    return dataclasses.replace(config, header=header, vdd=vdd)


def command_bench(arguments):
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
    bench.add_argument("name", choices=["replay"])
    bench.set_defaults(handler=command_bench)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (configuration.ConfigError, spice.SimulationError, ExtractionFailed, ValueError) as error:
        print(f"opvert: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
