"""Direct temperature sweeps"""

import math
import re

import numpy as np

from opvert.cells import characterize, measure
from opvert.cells.characterize import CharacterisationError
from opvert.inversion import model

SUPPLY_TOLERANCE_V = 1e-6
PRINTED_SUPPLY = re.compile(r"^\s*@(\S+)\[dc\]\s*=\s*(\S+)\s*$", re.IGNORECASE)
RELTOL = re.compile(r"\breltol=\S+", re.IGNORECASE)
CROSSING_AGREEMENT = 0.01
TIGHT_SETTLE_START = 0.25
# ngspice runs at this relative tolerance when the options name none
NGSPICE_RELTOL = "1e-3"


class SweepError(CharacterisationError):
    """A direct sweep could not be measured."""


class SupplyMismatch(SweepError):
    """ngspice holds another supply than the one asked."""


class CrossingMismatch(SweepError):
    """The node crossings of an arc do not add up to its delay."""


def set_supply(runner, vdd, config_options):
    # move every power pin and the current tolerance to the new supply
    power = [name.lower() for name, pg_type in runner.supplies if pg_type in characterize.POWER_TYPES]
    commands = [f"alter vsup_{name} = {vdd:.6g}" for name in power]
    commands.append(f"option abstol={vdd * 1e-9:.4g}")
    commands += [f"print @vsup_{name}[dc]" for name in power]
    lines = runner.session.run(commands)

    # read each supply back before any transient runs at it
    found = {}
    for line in lines:
        match = PRINTED_SUPPLY.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SupplyMismatch(f"{runner.cell.name}: ngspice printed '{line.strip()}', which is not a "
                                     f"supply in volts; see {runner.session.log}") from None
    for name in power:
        value = found.get(f"vsup_{name}")
        if value is None or not math.isfinite(value) or abs(value - vdd) > SUPPLY_TOLERANCE_V:
            raise SupplyMismatch(f"{runner.cell.name}: vsup_{name} holds {value} V where {vdd:g} V was asked; "
                                 f"see {runner.session.log}")
    runner.vdd = vdd
    runner.options = characterize.cell_options(config_options, vdd)


def edge_delays(runner, points, temperature):
    runner.set_temperature(temperature)
    return {key: delay * 1e3 for key, (_, delay) in runner.point_edges(points).items()}


def tight_delays(runner, points, temperature):
    # rerun at a tight relative tolerance and a small step cap, then return to the run's own options
    own = runner.options
    found = RELTOL.search(own)
    back = found.group(0) if found else f"reltol={NGSPICE_RELTOL}"
    tight = f"reltol={model.REPEAT_RELTOL:g}"
    runner.session.run([f"option {tight}"])
    runner.options = RELTOL.sub(tight, own) if found else f"{own} {tight}"
    runner.step_cap_ns = model.REPEAT_STEP_PS * 1e-3

    # Start from a quarter of the usual settling tail, because under the step cap the flat tail costs most of the
    # run. A run whose output has not settled is repeated with a four times longer tail, once more than usual.
    runner.settle_start = TIGHT_SETTLE_START
    runner.settle_tries = characterize.SETTLE_TRIES + 1
    try:
        delays = edge_delays(runner, points, temperature)
    finally:
        runner.session.run([f"option {back}"])
        runner.options = own
        runner.step_cap_ns = None
        runner.settle_start = 1.0
        runner.settle_tries = characterize.SETTLE_TRIES
    return delays


def internal_nets(transistors, ports):
    ports = {port.lower() for port in ports}
    nets = []
    for transistor in transistors:
        for net in (transistor.drain, transistor.gate, transistor.source):
            if net.lower() not in ports and net not in nets:
                nets.append(net)
    return nets


def node_crossings(runner, transient, nets, name="nodes.txt"):
    # save the internal nets for this one transient only, because they slow every other run
    vectors = [f"v({transient.pin.lower()})", f"v({runner.output.lower()})"]
    vectors += [f"v(xdut.{net.lower()})" for net in nets]
    commands = ["delete all", f"save {' '.join(vectors)}", *runner.commands(transient, name, 1.0, vectors=vectors),
                "delete all", f"save {' '.join(runner.saved)}"]
    output = runner.session.run(commands)
    runner.check_temperatures(output, 1)
    path = runner.session.run_dir / name
    data = characterize.read_wave(path, ["time", "input", "output", *nets], vectors)
    path.unlink()
    return crossings_of(data, transient.pin, runner.output, nets, runner.ramp_start(transient), runner.vdd)


def crossings_of(data, pin, output, nets, start_ns, vdd):
    # take the first half-supply crossing after the ramp starts of every net that changes side, in seconds
    time = np.asarray(data["time"], dtype=float)
    found = {}
    for label, net in [("input", pin), ("output", output), *[(net, net) for net in nets]]:
        wave = np.asarray(data[label], dtype=float)
        before = float(np.interp(start_ns, time, wave))
        after = float(wave[-1])
        if (before - vdd / 2) * (after - vdd / 2) >= 0:
            continue
        edge = "rise" if after > before else "fall"
        try:
            found[net] = (measure.crossing(time, wave, vdd / 2, edge, after=start_ns) * 1e-9, edge)
        except measure.MeasurementError as error:
            raise SweepError(f"{net} changes side but its crossing was not found: {error}") from None
    for net in (pin, output):
        if net not in found:
            raise SweepError(f"{net} does not cross half the supply in the crossing run")
    return found


def check_crossings(cell, arc, edge, found, pin, output, delay_ps):
    # the input and output crossings must give the arc's own delay back
    crossed = (found[output][0] - found[pin][0]) * 1e12
    if abs(crossed - delay_ps) > CROSSING_AGREEMENT * abs(delay_ps):
        raise CrossingMismatch(f"{cell} {arc} {edge}: the crossings give {crossed:.4g} ps where the arc's delay "
                               f"is {delay_ps:.4g} ps")


def sweep_supply(runner, points, temperatures, repeat=True, crossings_at=None, nets=(), extrapolated=()):
    # sweep every arc edge over the temperatures at this supply
    delays = {}
    for temperature in temperatures:
        for key, value in edge_delays(runner, points, temperature).items():
            delays.setdefault(key, []).append(value)
    record = {"delays": delays}

    # measure the repeatability against a tight rerun at three temperatures
    if repeat:
        tight = {temperature: tight_delays(runner, points, temperature) for temperature in model.REPEAT_TEMPERATURES}
        record["tight"] = tight
        record["repeatability"] = {
            key: max(abs(tight[t][key] - delays[key][temperatures.index(t)]) for t in model.REPEAT_TEMPERATURES)
            for key in delays}

    # read the internal node crossings of the slowest side state at one temperature
    if crossings_at is not None:
        runner.set_temperature(crossings_at)
        record["crossings"] = {}
        for (arc, edge), (transient, delay) in runner.point_edges(points).items():
            found = node_crossings(runner, transient, nets)
            check_crossings(runner.cell.name, arc, edge, found, transient.pin, runner.output, delay * 1e3)
            record["crossings"][arc, edge] = {"delay_ps": delay * 1e3, "nets": found}

    # simulate temperatures outside the kit's range only when asked, and keep them apart
    record["extrapolated"] = {}
    for temperature in extrapolated:
        record["extrapolated"][temperature] = edge_delays(runner, points, temperature)
    return record
