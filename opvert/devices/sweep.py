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


@dataclass
class SweepResult:
    devices: tuple
    oxide_capacitance: dict
    linear: dict
    saturation: dict
    requested: tuple
    simulated: tuple

    def temperature_error_k(self):
        return max(abs(s - r) for s, r in zip(self.simulated, self.requested))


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


def read_curves(run_dir, prefix, temperature_text, devices, vds):
    columns = [f"i(vm{index})" for index in range(1, len(devices) + 1)]
    data = spice.read_wrdata(Path(run_dir) / f"{prefix}_{temperature_text}.txt", columns)
    return {device: Curve(data["sweep"], np.abs(data[column]), vds)
            for device, column in zip(devices, columns)}


def run_sweep(config, run_dir, devices=WATCHED_DEVICES):
    log = spice.run_ngspice(build_deck(config, devices), run_dir, "device_sweep")

    # read the simulated temperature of every analysis
    simulated = spice.simulated_temperatures(log)
    requested = [t for t in config.temperatures for _ in ("linear", "saturation")]
    if len(simulated) != len(requested):
        raise spice.UnparsedLine(
            f"ngspice reported {len(simulated)} analyses, expected {len(requested)}; see {run_dir}")

    # read the curves of every temperature
    linear, saturation = {}, {}
    for t in config.temperatures:
        text = spice_temperature(t)
        linear[t] = read_curves(run_dir, "linear", text, devices, VDS_LINEAR)
        saturation[t] = read_curves(run_dir, "saturation", text, devices, config.vdd)

    return SweepResult(
        devices=tuple(devices),
        oxide_capacitance=read_oxide(log, devices),
        linear=linear,
        saturation=saturation,
        requested=tuple(requested),
        simulated=tuple(simulated),
    )
