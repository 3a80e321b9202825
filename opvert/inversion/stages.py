"""Critical path stages of a timing arc"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from opvert.devices import geometries
from opvert.devices.sweep import Device

EDGES = ("rise", "fall")
TERMINALS = 4


class StageError(ValueError):
    """The stages of an arc cannot be read from its netlist and crossings."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    device: Device


@dataclass(frozen=True)
class Crossing:
    time_s: float
    edge: str

    def __post_init__(self):
        if self.edge not in EDGES:
            raise StageError(f"a crossing has edge '{self.edge}', not rise or fall")
        if not isinstance(self.time_s, (int, float)) or not math.isfinite(self.time_s):
            raise StageError(f"a crossing has time {self.time_s!r}, which is not a finite number of seconds")


@dataclass(frozen=True)
class Stage:
    net: str
    edge: str
    previous: str
    drivers: tuple
    delay_s: float


def read_transistors(netlist, cell):
    path = Path(netlist)
    geometries.read_netlist(path, cell)

    # read the nets of every X line inside the subcircuit, which read_netlist has already checked
    transistors = []
    inside = False
    for number, line in geometries.logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            transistors.append(transistor(path, number, line))
    return transistors


def transistor(path, number, line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    nets = tokens[1:first - 1]
    if len(nets) != TERMINALS:
        raise StageError(f"{path}:{number}: {tokens[0]} names {len(nets)} nets, not drain, gate, source "
                         f"and bulk: {line.strip()}")
    return Transistor(tokens[0], *nets, geometries.transistor(path, number, line))


def name_order(transistor):
    # order X2 before X10
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", transistor.name)]


def group_of(transistors, net, rails):
    # gather the nets joined to net through channels, stopping at the rails
    nets = {net}
    waiting = [net]
    while waiting:
        current = waiting.pop()
        for device in transistors:
            ends = (device.drain, device.source)
            if current not in ends:
                continue
            other = ends[1] if current == ends[0] else ends[0]
            if other not in rails and other not in nets:
                nets.add(other)
                waiting.append(other)
    return [device for device in transistors if device.drain in nets or device.source in nets]


def on_at_end(device, crossings, power, ground):
    # read the gate's final level from its crossing or its rail
    gate = device.gate
    if gate in crossings:
        high = crossings[gate].edge == "rise"
    elif gate in (power, ground):
        high = gate == power
    else:
        # a gate that never crossed may hold either level, so its device may conduct
        return True
    return high if device.device.polarity == "n" else not high


def paths_to_rail(transistors, net, edge, crossings, power, ground):
    polarity, rail = ("n", ground) if edge == "fall" else ("p", power)
    conducting = [device for device in transistors
                  if device.device.polarity == polarity and on_at_end(device, crossings, power, ground)]

    # walk every simple channel path of one polarity, on at the end, from net to the rail
    paths = []

    def walk(current, path, visited):
        for device in conducting:
            ends = (device.drain, device.source)
            if current not in ends or device in path:
                continue
            other = ends[1] if current == ends[0] else ends[0]
            if other == rail:
                paths.append(path + [device])
            elif other not in visited and other not in (power, ground):
                walk(other, path + [device], visited | {other})

    walk(net, [], {net})
    if not paths:
        raise StageError(f"{net} {'falling' if edge == 'fall' else 'rising'} has no path of {polarity} devices "
                         f"to {rail} that conduct once the arc has switched")
    return paths


def trigger(transistors, net, crossings, input_pin, power, ground):
    paths = paths_to_rail(transistors, net, crossings[net].edge, crossings, power, ground)
    gates = sorted({device.gate for path in paths for device in path} - {power, ground})

    # take the last gate net of a conducting path to cross before net
    arrival = crossings[net].time_s
    earlier = [gate for gate in gates if gate in crossings and crossings[gate].time_s < arrival]
    if earlier:
        last = max(crossings[gate].time_s for gate in earlier)
        latest = [gate for gate in earlier if crossings[gate].time_s == last]
        if len(latest) > 1:
            raise StageError(f"{net} has {len(latest)} triggers crossing at the same time "
                             f"({', '.join(latest)}), so its cause is ambiguous")
        return latest[0], paths

    # During a slow input ramp a first stage can cross before the input does. The input is then
    # taken as the trigger of a path that it gates, and the stage gets a negative delay.
    if input_pin in gates:
        return input_pin, paths
    raise StageError(f"{net} has no trigger: no gate net of its conducting paths "
                     f"({', '.join(gates) or 'none'}) crossed before it")


def drivers(paths, net, edge, cause):
    # Take the shortest conducting path through a device gated by the trigger. Paths of equal length are
    # ordered by the names of their transistors from net to the rail, so the choice is repeatable.
    gated = [path for path in paths if any(device.gate == cause for device in path)]
    if not gated:
        raise StageError(f"{net} {'falling' if edge == 'fall' else 'rising'} has no conducting path "
                         f"through a device gated by its trigger {cause}")
    chosen = min(gated, key=lambda path: (len(path), [name_order(device) for device in path]))
    return tuple(device.device for device in chosen)


def critical_path(transistors, input_pin, output_pin, crossings, power="VPWR", ground="VGND"):
    rails = {power, ground}
    transistors = list(transistors)

    # check the pins
    if output_pin == input_pin:
        raise StageError(f"the output {output_pin} is the input pin")
    if output_pin in rails:
        raise StageError(f"the output {output_pin} is a rail")
    if not any(output_pin in (device.drain, device.source) for device in transistors):
        raise StageError(f"the output {output_pin} drives no transistor channel")
    if input_pin not in crossings:
        raise StageError(f"the input {input_pin} has no crossing")
    if output_pin not in crossings:
        raise StageError(f"the output {output_pin} has no crossing")

    # trace back from the output to the input
    stages = []
    net = output_pin
    seen = {net}
    while net != input_pin:
        if not group_of(transistors, net, rails):
            raise StageError(f"the trace reached {net}, which drives no transistor channel, "
                             f"before reaching the input {input_pin}")
        cause, paths = trigger(transistors, net, crossings, input_pin, power, ground)
        if cause in seen:
            raise StageError(f"the trace from {output_pin} reaches {cause} a second time")
        seen.add(cause)
        edge = crossings[net].edge
        stages.append(Stage(net, edge, cause, drivers(paths, net, edge, cause),
                            crossings[net].time_s - crossings[cause].time_s))
        net = cause
    return tuple(reversed(stages))


def weights(stages):
    shares = [max(stage.delay_s, 0.0) for stage in stages]
    total = sum(shares)
    if not total > 0:
        raise StageError(f"the {len(stages)} stages have no positive delay to share")
    return tuple(share / total for share in shares)
