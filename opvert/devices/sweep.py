"""Device transfer sweeps"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from opvert import spice
from opvert.temperature import spice_temperature

VDS_LINEAR = 0.05
VGS_START = -0.4
VGS_STEP = 0.005
OXIDE_PATTERN = re.compile(r"^\s*(toxe|epsrox)\s+(\S+)\s*$")
EPSILON_0 = 8.8541878128e-12


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float

    @property
    def polarity(self):
        short = self.model.removeprefix("sky130_fd_pr__")
        if short.startswith(("nfet", "special_nfet")):
            return "n"
        if short.startswith(("pfet", "special_pfet")):
            return "p"
        raise ValueError(f"cannot tell the polarity of {self.model}")

    @property
    def label(self):
        return f"{self.model.removeprefix('sky130_fd_pr__')} {self.width:g}/{self.length:g}"


WATCHED_DEVICES = (
    Device("sky130_fd_pr__nfet_01v8", 5, 1),
    Device("sky130_fd_pr__pfet_01v8", 5, 1),
    Device("sky130_fd_pr__nfet_01v8_lvt", 5, 1),
    Device("sky130_fd_pr__pfet_01v8_lvt", 5, 1),
    Device("sky130_fd_pr__pfet_01v8_hvt", 5, 1),
)


@dataclass
class Curve:
    vgs: np.ndarray
    current: np.ndarray
    vds: float


DRAINS = ("linear", "saturation")
RUN_MARKER = re.compile(r"^opvert sweep t=(\S+) drain=(\S+)\s*$", re.MULTILINE)
OPTIONS_MARKER = re.compile(rf"^{spice.OPTIONS_MARKER}\s*$", re.MULTILINE)


@dataclass
class SweepResult:
    devices: tuple
    oxide_capacitance: dict
    linear: dict
    saturation: dict
    requested: tuple
    simulated: tuple
    failed: dict

    def temperature_error_k(self):
        errors = [abs(s - r) for s, r in zip(self.simulated, self.requested) if s is not None]
        if not errors:
            raise spice.UnparsedLine("no analysis reported its simulated temperature")
        return max(errors)


def instance_lines(devices):
    lines = []
    for index, device in enumerate(devices, 1):
        gate, drain = ("gn", "dn") if device.polarity == "n" else ("gp", "dp")
        lines.append(f"vm{index} {drain} d{index} 0")
        lines.append(f"x{index} d{index} {gate} 0 0 {device.model} w={device.width:g} l={device.length:g}")
    return "\n".join(lines)


def oxide_probe_lines(devices):
    lines = []
    for index, device in enumerate(devices, 1):
        lines.append(f'echo "opvert oxide {index}"')
        lines.append(f"showmod m.x{index}.m{device.model} : toxe epsrox")
    return "\n".join(lines)


def build_deck(config, devices):
    currents = " ".join(f"i(vm{index})" for index in range(1, len(devices) + 1))
    return spice.render("device_sweep.sp", {
        "MODELS": config.models_line(),
        "OPTIONS": config.options,
        "VDS_LINEAR": f"{VDS_LINEAR:g}",
        "VDD": f"{config.vdd:g}",
        "VGS_START": f"{VGS_START:g}",
        "VGS_STEP": f"{VGS_STEP:g}",
        "DEVICES": instance_lines(devices),
        "OXIDE_PROBES": oxide_probe_lines(devices),
        "TEMPERATURES": " ".join(spice_temperature(t) for t in config.temperatures),
        "CURRENTS": currents,
    })


def read_oxide(log_text, devices):
    capacitance = {}
    blocks = re.split(r'^opvert oxide (\d+)\s*$', log_text, flags=re.MULTILINE)
    found = {}
    for number, body in zip(blocks[1::2], blocks[2::2]):
        values = {}
        for line in body.splitlines():
            match = OXIDE_PATTERN.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        found[int(number)] = values
    for index, device in enumerate(devices, 1):
        values = found.get(index, {})
        if "toxe" not in values or "epsrox" not in values:
            raise spice.UnparsedLine(f"ngspice printed no toxe and epsrox for {device.label}")
        capacitance[device] = values["epsrox"] * EPSILON_0 / values["toxe"]
    return capacitance


def check_gate_sweep(path, vgs, vdd):
    points = int(round((vdd - VGS_START) / VGS_STEP)) + 1
    if len(vgs) != points or abs(vgs[0] - VGS_START) > VGS_STEP / 100 or abs(vgs[-1] - vdd) > VGS_STEP / 100:
        raise spice.UnparsedLine(
            f"{path} holds {len(vgs)} gate points from {vgs[0]:g} V to {vgs[-1]:g} V, "
            f"expected {points} from {VGS_START:g} V to {vdd:g} V")


def read_curves(run_dir, prefix, temperature_text, devices, vds, vdd):
    columns = [f"i(vm{index})" for index in range(1, len(devices) + 1)]
    path = Path(run_dir) / f"{prefix}_{temperature_text}.txt"
    data = spice.read_wrdata(path, columns)
    check_gate_sweep(path, data["sweep"], vdd)
    return {device: Curve(data["sweep"], np.abs(data[column]), vds)
            for device, column in zip(devices, columns)}


def split_runs(output):
    markers = list(RUN_MARKER.finditer(output))
    options = OPTIONS_MARKER.search(output)
    runs = []
    for index, marker in enumerate(markers):
        if index + 1 < len(markers):
            end = markers[index + 1].start()
        elif options and options.start() > marker.end():
            end = options.start()
        else:
            end = len(output)
        runs.append((marker.group(1), marker.group(2), output[marker.end():end]))
    return output[:markers[0].start()] if markers else output, runs


def progress_printer(count):
    started = []

    # print a line as each temperature's linear sweep starts
    def show(line):
        marker = RUN_MARKER.match(line)
        if marker and marker.group(2) == "linear":
            started.append(marker.group(1))
            print(f"  sweep {marker.group(1)} C ({len(started)} of {count})", flush=True)
    return show


def run_sweep(config, run_dir, devices=WATCHED_DEVICES, strict=True, quiet=False):
    on_line = None if quiet else progress_printer(len(config.temperatures))
    run = spice.run_ngspice(build_deck(config, devices), run_dir, "device_sweep", on_line=on_line)
    preamble, runs = split_runs(run.output)

    # check that every run was started in the order asked
    expected = [(spice_temperature(t), drain) for t in config.temperatures for drain in DRAINS]
    started = [(text, drain) for text, drain, _ in runs]
    if started != expected:
        status = f", and ngspice {spice.exit_status(run.returncode)}" if run.returncode != 0 else ""
        raise spice.SimulationError(
            f"ngspice started {len(started)} of {len(expected)} sweeps in the expected order{status}; "
            f"see {run.log}")
    oxide = read_oxide(preamble, devices)

    # check that ngspice ran with the configuration's options
    spice.verify_start_up(run.output, run.log)
    spice.verify_options(config.options, run.output, run.log)

    # read back the simulated temperature of every run
    simulated = []
    for _, _, body in runs:
        temperatures = spice.simulated_temperatures(body)
        simulated.append(temperatures[0] if len(temperatures) == 1 else None)
    requested = [t for t in config.temperatures for _ in DRAINS]

    # read the curves, recording a run that wrote nothing as failed
    curves = {drain: {} for drain in DRAINS}
    failed = {}
    for (t, drain), temperature in zip([(t, d) for t in config.temperatures for d in DRAINS], simulated):
        vds = VDS_LINEAR if drain == "linear" else config.vdd
        try:
            curves[drain][t] = read_curves(run_dir, drain, spice_temperature(t), devices, vds, config.vdd)
        except spice.MissingOutput as error:
            failed[(t, drain)] = str(error)
        if temperature is None:
            failed.setdefault((t, drain), "ngspice reported no single simulated temperature")

    # an error with every output written, or any failure on the command line, stops the run
    errors = run.error_lines()
    if errors and not failed:
        raise spice.SimulationError(f"ngspice reported an error ({errors[0]}); see {run.log}")
    if run.returncode != 0 and not failed:
        raise spice.SimulationError(f"ngspice {spice.exit_status(run.returncode)}; see {run.log}")
    if failed and strict:
        first = next(iter(failed))
        status = f", and ngspice {spice.exit_status(run.returncode)}" if run.returncode != 0 else ""
        raise spice.SimulationError(
            f"{len(failed)} sweeps failed, the first at {first[0]:g} C ({first[1]}): "
            f"{errors[0] if errors else failed[first]}{status}; see {run.log}")
    for key in failed:
        failed[key] = f"{failed[key]} ({errors[0]})" if errors else failed[key]

    return SweepResult(
        devices=tuple(devices),
        oxide_capacitance=oxide,
        linear=curves["linear"],
        saturation=curves["saturation"],
        requested=tuple(requested),
        simulated=tuple(simulated),
        failed=failed,
    )
