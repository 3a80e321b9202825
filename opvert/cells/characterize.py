"""Cell characterisation"""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from opvert import spice
from opvert.config import read_toml
from opvert.cells import arcs, grid, measure
from opvert.cells.model import Curve, Leakage, Table, TimingArc
from opvert.cells.session import NgspiceSession
from opvert.devices import geometries

PACKAGE = Path(__file__).resolve().parent.parent
RANGES_FILE = PACKAGE / "cell_ranges.toml"
CELL_OPTIONS = "chgtol=1e-16 trtol=0.15"
PLACEMENT_POINTS = 40
RAMP_START_NS = 0.1
SETTLE_BASE_NS = 2.0
SETTLE_NS_PER_PF = 40.0
SETTLE_TRIES = 3
STEPS_PER_TRANSIENT = 20
CAPACITANCE_SLEW_NS = 0.1
LEAKAGE_GMIN = "1e-15"
NGSPICE_GMIN = "1e-12"
TEMPERATURE_TOLERANCE_K = 0.01
POWER_TYPES = ("primary_power", "backup_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")
TABLE_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
POWER_NAMES = {"rise": "rise_power", "fall": "fall_power"}
LOAD_CURRENT = "@cload[i]"
SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
PRINTED_CURRENT = re.compile(r"^\s*(i\(\S+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)


class CharacterisationError(RuntimeError):
    """A cell could not be characterised at a corner."""


class RangeError(CharacterisationError):
    """The cell range file is missing, garbled or lacks a cell."""


class NetlistPortError(CharacterisationError):
    """The extracted netlist does not define the cell with the kit's pins."""


class TemperatureMismatch(CharacterisationError):
    """ngspice simulated another temperature than the one asked."""


class MeasurementFailed(CharacterisationError):
    """A transient gave no delay or slew, so the cell stops at this corner."""


class LeakageReadError(CharacterisationError):
    """ngspice printed no readable supply current for a leakage state."""


@dataclass(frozen=True)
class CellRange:
    min_slew: float
    max_slew: float
    min_load: float
    max_load: float


@dataclass(frozen=True)
class Transient:
    pin: str
    input_edge: str
    output_edge: str | None
    side_state: tuple
    slew: float
    load: float


class Point(NamedTuple):
    delay: float | None
    slew: float | None
    energy: float


@dataclass
class CornerResult:
    arcs: list
    capacitance: dict
    leakage: list
    grids: dict = field(default_factory=dict)
    transients: int = 0
    input_power: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)
    input_power_when: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)


def read_ranges(path=RANGES_FILE):
    path = Path(path)
    data = read_toml(path, RangeError)

    # read the common slew range and each cell's loads
    ranges = {}
    try:
        slews = pair(data["slew_ns"], path, "slew_ns")
        for cell, entry in data["cell"].items():
            if not entry.get("reason"):
                raise RangeError(f"{path}: cell {cell} gives no reason for its loads")
            loads = pair(entry["load_pf"], path, f"{cell} load_pf")
            ranges[cell] = CellRange(*slews, *loads)
    except (KeyError, TypeError, AttributeError) as error:
        raise RangeError(f"{path} is garbled ({error!r})") from None
    return ranges


def pair(values, path, what):
    if not isinstance(values, list) or len(values) != 2:
        raise RangeError(f"{path}: {what} must be a pair of numbers")
    try:
        low, high = float(values[0]), float(values[1])
    except (TypeError, ValueError):
        raise RangeError(f"{path}: {what} must be a pair of numbers") from None
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise RangeError(f"{path}: {what} is not an increasing pair of finite positive numbers")
    return low, high


def netlist_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise NetlistPortError(f"{netlist} does not exist") from None
    for name, ports in SUBCKT_LINE.findall(text):
        if name == cell:
            return ports.split()
    raise NetlistPortError(f"{netlist} does not define {cell}")


def cell_deck(kit_cell, netlist, models_line, options, vdd):
    # read the netlist whole, so that one cut short is refused before any simulation
    geometries.read_netlist(netlist, kit_cell.name)
    ports = netlist_ports(netlist, kit_cell.name)
    return build_deck(kit_cell, netlist, ports, models_line, options, vdd)


def cell_options(config_options, vdd):
    # signoff's arcs run with an absolute current tolerance of vdd * 1 nA/V
    return f"{config_options} {CELL_OPTIONS} abstol={vdd * 1e-9:.4g}"


def build_deck(kit_cell, netlist, ports, models_line, options, vdd):
    pg_types = {pin.name: pin.pg_type for pin in kit_cell.pg_pins}
    inputs = [pin.name for pin in kit_cell.inputs]
    outputs = [pin.name for pin in kit_cell.outputs]
    if len(outputs) != 1:
        raise NetlistPortError(f"{kit_cell.name} has {len(outputs)} outputs; one is characterised")
    expected = set(pg_types) | set(inputs) | set(outputs)
    if set(ports) != expected:
        raise NetlistPortError(f"{netlist} ports {' '.join(ports)} are not the kit's pins {' '.join(sorted(expected))}")

    # tie each supply and well to its rail
    supplies = []
    for name, pg_type in pg_types.items():
        if pg_type in POWER_TYPES:
            level = vdd
        elif pg_type in GROUND_TYPES:
            level = 0.0
        else:
            raise NetlistPortError(f"{kit_cell.name} pg_pin {name} has pg_type {pg_type}, which has no rail here")
        supplies.append(f"vsup_{name.lower()} {name.lower()} 0 {level:g}")

    return spice.render("cell_char.sp", {
        "CELL": kit_cell.name,
        "VDD": f"{vdd:g}",
        "MODELS": models_line,
        "NETLIST": Path(netlist).resolve(),
        "OPTIONS": options,
        "SUPPLIES": "\n".join(supplies),
        "INPUTS": "\n".join(f"vin_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in inputs),
        "PORTS": " ".join(port.lower() for port in ports),
        "OUTPUT": outputs[0].lower(),
    })


class CellCharacteriser:
    """Characterises one cell at one supply, temperature by temperature, in one ngspice session."""

    def __init__(self, session, kit_cell, vdd, conventions, cell_range, options, progress=None):
        self.session = session
        self.options = options
        self.options_checked = False
        self.cell = kit_cell
        self.vdd = vdd
        self.conventions = conventions
        self.range = cell_range
        self.progress = progress or (lambda text: None)
        self.inputs = [pin.name for pin in kit_cell.inputs]
        self.output = kit_cell.outputs[0].name
        self.supplies = [(pin.name, pin.pg_type) for pin in kit_cell.pg_pins]
        self.supply_vectors = [f"i(vsup_{name.lower()})" for name, pg_type in self.supplies if pg_type in POWER_TYPES]
        self.temperature = None
        self.measured = {}
        self.count = 0
        self.function = kit_cell.outputs[0].function
        self.edges = self.arc_edges()
        self.step_cap_ns = None
        self.settle_start = 1.0
        self.settle_tries = SETTLE_TRIES
        # save only the vectors that are written, because saving every node costs a tenth of the time
        self.saved = [f"v({pin.lower()})" for pin in self.inputs] + [f"v({self.output.lower()})"]
        self.saved += [f"i(vin_{pin.lower()})" for pin in self.inputs] + self.supply_vectors + [LOAD_CURRENT]
        self.session.run(["set wr_singlescale", "set wr_vecnames", f"save {' '.join(self.saved)}"])

    def arc_edges(self):
        return arcs.arc_edges(self.function, self.inputs, self.output)

    def arc_type(self, related_pin):
        return arcs.timing_sense(self.function, self.inputs, related_pin), "combinational"

    # ramp and timing of one transient
    def ramp_start(self, transient):
        return RAMP_START_NS

    def ramp_ns(self, slew, input_edge):
        thresholds = self.conventions.thresholds
        span = (thresholds[f"slew_upper_threshold_pct_{input_edge}"]
                - thresholds[f"slew_lower_threshold_pct_{input_edge}"]) / 100
        return slew * self.conventions.slew_derate_from_library / span

    def stimulus(self, transient):
        # ramp the related pin and hold every side pin at its level
        start = self.ramp_start(transient)
        end = start + self.ramp_ns(transient.slew, transient.input_edge)
        low, high = (0.0, self.vdd) if transient.input_edge == "rise" else (self.vdd, 0.0)
        lines = [pwl_line(transient.pin, [(0.0, low), (start, low), (end, high)])]
        for pin, level in transient.side_state:
            lines.append(pwl_line(pin, [(0.0, self.vdd if level else 0.0)]))
        return lines, end

    def commands(self, transient, name, settle, with_current=False, with_supplies=False, vectors=None):
        lines, end = self.stimulus(transient)
        stop = end + settle * (SETTLE_BASE_NS + SETTLE_NS_PER_PF * transient.load)
        vectors = vectors or self.vectors(transient, with_current, with_supplies)
        lines.append(f"alter cload = {transient.load * 1e-12:.6e}")
        lines.append(self.tran_line(stop))
        lines.append(f"wrdata {name} {' '.join(vectors)}")
        lines.append("destroy all")
        return lines

    def tran_line(self, stop):
        largest = stop / STEPS_PER_TRANSIENT
        if self.step_cap_ns is not None:
            largest = min(largest, self.step_cap_ns)
        return f"tran {stop * 1e-12:.6e} {stop * 1e-9:.6e} 0 {largest * 1e-9:.6e}"

    def check_options(self):
        # read back the options in force once, after the first analysis has set them
        if self.options_checked:
            return
        lines = self.session.run([f"echo {spice.OPTIONS_MARKER}", "option"])
        spice.verify_options(self.options, "\n".join(lines), self.session.log)
        self.options_checked = True

    def vectors(self, transient, with_current=False, with_supplies=False):
        vectors = [f"v({transient.pin.lower()})", f"v({self.output.lower()})"]
        if with_current:
            vectors.append(f"i(vin_{transient.pin.lower()})")
        if with_supplies:
            vectors += self.supply_vectors + [LOAD_CURRENT]
        return vectors

    def columns(self, with_current=False, with_supplies=False):
        columns = ["time", "input", "output"] + (["current"] if with_current else [])
        return columns + (self.supply_vectors + ["load"] if with_supplies else [])

    def settled(self, transient, data):
        # a toggle that leaves the output alone must bring it back to its starting level
        if transient.output_edge is None:
            final = data["output"][0]
        else:
            final = self.vdd if transient.output_edge == "rise" else 0.0
        return abs(data["output"][-1] - final) <= measure.SETTLED_FRACTION * self.vdd

    def check_temperatures(self, lines, count):
        check_temperatures(lines, count, self.temperature)

    def simulate(self, transients, with_current=False, with_supplies=False):
        waves = [None] * len(transients)
        settle = [self.settle_start] * len(transients)
        pending = list(range(len(transients)))
        for attempt in range(self.settle_tries):
            commands = []
            for k in pending:
                commands += self.commands(transients[k], f"wave{k}.txt", settle[k], with_current, with_supplies)
            lines = self.session.run(commands)
            self.check_temperatures(lines, len(pending))
            self.count += len(pending)
            self.check_options()

            # read each waveform and rerun the unsettled ones with a longer tail
            unsettled = []
            for k in pending:
                path = self.session.run_dir / f"wave{k}.txt"
                data = read_wave(path, self.columns(with_current, with_supplies),
                                 self.vectors(transients[k], with_current, with_supplies))
                path.unlink()
                if not self.settled(transients[k], data):
                    unsettled.append(k)
                    settle[k] *= 4
                waves[k] = data
            pending = unsettled
            if not pending:
                return waves
        transient = transients[pending[0]]
        raise MeasurementFailed(
            f"{self.cell.name} {transient.pin} {transient.input_edge} at slew {transient.slew:.4g} ns, "
            f"load {transient.load:.4g} pF: the output had not settled after {self.settle_tries} transients")

    def measure(self, transients):
        return [(point.delay, point.slew) for point in self.measure_points(transients)]

    def measure_points(self, transients):
        # simulate only the points that no earlier sweep at this temperature has measured
        missing = list(dict.fromkeys(transient for transient in transients if transient not in self.measured))
        for transient, value in zip(missing, self.measure_new(missing) if missing else []):
            self.measured[transient] = value
        return [self.measured[transient] for transient in transients]

    def measure_new(self, transients):
        waves = self.simulate(transients, with_supplies=True)
        return [self.measure_wave(transient, data) for transient, data in zip(transients, waves)]

    def measure_wave(self, transient, data):
        start = self.ramp_start(transient)
        delay = slew = None
        try:
            # measure delay and slew where the output switches
            if transient.output_edge is not None:
                delay, slew = measure.delay_and_slew(
                    data["time"], data["input"], data["output"], self.vdd, transient.input_edge,
                    transient.output_edge, self.conventions.thresholds,
                    self.conventions.slew_derate_from_library, start)

            # take the energy of every power supply together
            energy = measure.energy(
                data["time"], data["input"], data["output"], [data[name] for name in self.supply_vectors],
                self.vdd, transient.input_edge, transient.output_edge, transient.load, start, data["load"])
        except measure.MeasurementError as error:
            raise MeasurementFailed(
                f"{self.cell.name} {transient.pin} {transient.input_edge} to {self.output} "
                f"{transient.output_edge or 'held'} at slew {transient.slew:.4g} ns, load {transient.load:.4g} pF: "
                f"{error}") from error
        return Point(delay, slew, energy)

    # one temperature
    def set_temperature(self, temperature):
        self.temperature = temperature
        self.measured = {}
        self.options_checked = False
        self.session.run([f"option temp = {temperature:g}"])

    def arc_groups(self):
        groups = {}
        for edge in self.edges:
            groups.setdefault((edge.related_pin, edge.output_edge), []).append(edge)
        return groups

    def placement(self, edges):
        slews = np.geomspace(self.range.min_slew, self.range.max_slew, PLACEMENT_POINTS)
        loads = np.geomspace(self.range.min_load, self.range.max_load, PLACEMENT_POINTS)
        fixed_loads = (loads[0], loads[PLACEMENT_POINTS // 2], loads[-1])
        fixed_slews = (slews[0], slews[PLACEMENT_POINTS // 2], slews[-1])

        # sweep slews at three loads and loads at three slews, for every side state
        slew_curves, load_curves = [], []
        for edge in edges:
            side = tuple(sorted(edge.side_state.items()))
            for load in fixed_loads:
                jobs = [Transient(edge.related_pin, edge.input_edge, edge.output_edge, side, s, load) for s in slews]
                delays, transitions = zip(*self.measure(jobs))
                slew_curves += [np.array(delays), np.array(transitions)]
            for slew in fixed_slews:
                jobs = [Transient(edge.related_pin, edge.input_edge, edge.output_edge, side, slew, c) for c in loads]
                delays, transitions = zip(*self.measure(jobs))
                load_curves += [np.array(delays), np.array(transitions)]
        slew_index, load_index = grid.place_grid(slews, slew_curves, loads, load_curves)
        record = {
            "slews": [float(s) for s in slew_index], "loads": [float(c) for c in load_index],
            "slew_error": grid.placement_error(slew_index, slews, slew_curves),
            "load_error": grid.placement_error(load_index, loads, load_curves),
        }
        return list(slew_index), list(load_index), record

    def tables(self, edges, slew_index, load_index):
        candidates = []
        for edge in edges:
            side = tuple(sorted(edge.side_state.items()))
            jobs = [Transient(edge.related_pin, edge.input_edge, edge.output_edge, side, s, c)
                    for s, c in itertools.product(slew_index, load_index)]
            values = np.array(self.measure_points(jobs), dtype=float).reshape(len(slew_index), len(load_index), 3)
            candidates.append((edge.side_state, values[:, :, 0], values[:, :, 1], values[:, :, 2]))
        return arcs.choose_slowest(candidates)

    def point_delays(self, points):
        delays = {}
        for (arc, output_edge), (_, delay) in self.point_edges(points).items():
            delays.setdefault(arc, {})[output_edge] = delay
        return delays

    def point_edges(self, points):
        # measure each arc edge at its arc's measurement point, from its slowest side state
        slowest = {}
        for (related_pin, output_edge), edges in self.arc_groups().items():
            arc = f"{related_pin}-{self.output}"
            point = points.get(arc)
            if point is None:
                raise MeasurementFailed(f"{self.cell.name} {arc} has no measurement point")
            jobs = [Transient(edge.related_pin, edge.input_edge, edge.output_edge,
                              tuple(sorted(edge.side_state.items())), point.slew_ns, point.load_pf) for edge in edges]
            measured = [delay for delay, _ in self.measure(jobs)]
            worst = max(range(len(jobs)), key=lambda k: measured[k])
            slowest[arc, output_edge] = (jobs[worst], measured[worst])
        return slowest

    def quiet_states(self, pin):
        return arcs.quiet_toggles(self.edges, self.inputs, pin)

    def quiet_when(self, pin, side_state):
        return arcs.when_string(side_state)

    def input_power_when(self, pin):
        # Condition the pin's group on the states that leave the output alone, so that a power tool does not
        # charge it again on a toggle whose arc group already holds the whole cell.
        whens = []
        for states in self.quiet_states(pin).values():
            for side_state in states:
                when = self.quiet_when(pin, side_state)
                if when not in whens:
                    whens.append(when)
        if not whens:
            return None
        return whens[0] if len(whens) == 1 else "|".join(f"({when})" for when in whens)

    def input_power(self, slew_indices):
        power = {}
        for pin in self.inputs:
            curves = {}
            for input_edge, states in self.quiet_states(pin).items():
                if not states:
                    continue

                # take the slews of the pin's delay tables of this input edge, or of all of them where none has it
                every = [slews for (related_pin, _), slews in slew_indices.items() if related_pin == pin]
                index = sorted(slew_indices.get((pin, input_edge)) or set().union(*every))
                if not index:
                    raise MeasurementFailed(f"{self.cell.name} {pin} {input_edge} leaves the output alone under "
                                            f"{len(states)} side states, but no delay table gives it a slew index")

                # toggle the pin at each slew of its delay tables into the lightest load
                jobs = [Transient(pin, input_edge, None, tuple(sorted(side.items())), slew, self.range.min_load)
                        for side in states for slew in index]
                energies = np.array([point.energy for point in self.measure_points(jobs)])
                energies = energies.reshape(len(states), len(index))

                # Write the mean over the side states that leave the output alone, because Liberty holds one
                # input power curve for them all.
                curves[POWER_NAMES[input_edge]] = Curve(index, energies.mean(axis=0).tolist())
            if curves:
                power[pin] = curves
        return power

    def capacitance(self):
        capacitance = {}
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            charges = {"rise": [], "fall": []}
            for edge in ("rise", "fall"):
                jobs = []
                for levels in itertools.product((0, 1), repeat=len(others)):
                    side = tuple(zip(others, levels))
                    jobs.append(Transient(pin, edge, "any", side, CAPACITANCE_SLEW_NS, self.range.min_load))
                for data in self.simulate_any(jobs):
                    charges[edge].append(abs(measure.charge(data["time"] * 1e-9, data["current"])) / self.vdd)
            capacitance[pin] = (float(np.mean(charges["rise"])) * 1e12, float(np.mean(charges["fall"])) * 1e12)
        return capacitance

    def simulate_any(self, transients):
        commands = []
        for k, transient in enumerate(transients):
            commands += self.commands(transient, f"wave{k}.txt", 1.0, with_current=True)
        lines = self.session.run(commands)
        self.check_temperatures(lines, len(transients))
        self.count += len(transients)
        waves = []
        for k in range(len(transients)):
            path = self.session.run_dir / f"wave{k}.txt"
            waves.append(read_wave(path, ["time", "input", "output", "current"], self.vectors(transients[k], True)))
            path.unlink()
        return waves

    def leakage(self):
        results = []
        sources = [(name, pg_type) for name, pg_type in self.supplies if pg_type in POWER_TYPES]
        self.session.run([f"option gmin = {LEAKAGE_GMIN}"])
        for state, when in arcs.leakage_states(self.inputs):
            commands = []
            for pin, level in state.items():
                volts = self.vdd if level else 0.0
                commands.append(f"alter @vin_{pin.lower()}[pwl] = [ 0 {volts:g} 1 {volts:g} ]")
            commands.append("op")
            commands.append("print " + " ".join(f"i(vsup_{name.lower()})" for name, _ in sources))
            commands.append("destroy all")
            lines = self.session.run(commands)
            self.check_temperatures(lines, 1)
            currents = read_currents(lines, [f"i(vsup_{name.lower()})" for name, _ in sources], when)
            power = -sum(current * self.vdd for current in currents.values())
            results.append(Leakage(when, power * 1e9))
        return results

    def run_corner(self, temperature, points=None):
        self.set_temperature(temperature)
        first = self.count
        result = CornerResult([], {}, [])
        slew_indices = {}
        for (related_pin, output_edge), edges in self.arc_groups().items():
            self.progress(f"{self.cell.name} {temperature:g} C: placing {related_pin} to {self.output} {output_edge}")
            slew_index, load_index, record = self.placement(edges)
            slowest = self.tables(edges, slew_index, load_index)
            for edge in edges:
                slew_indices.setdefault((related_pin, edge.input_edge), set()).update(slew_index)
            result.grids[f"{related_pin}-{self.output}-{output_edge}"] = record
            delay_name, slew_name = TABLE_NAMES[output_edge]
            arc = next((arc for arc in result.arcs if arc.related_pin == related_pin), None)
            if arc is None:
                arc = TimingArc(related_pin, self.output, *self.arc_type(related_pin), {})
                result.arcs.append(arc)
            arc.tables[delay_name] = Table(slew_index, load_index, slowest.delay)
            arc.tables[slew_name] = Table(slew_index, load_index, slowest.slew)
            arc.power[POWER_NAMES[output_edge]] = Table(slew_index, load_index, slowest.energy)
            arc.side_states[output_edge] = slowest.side_state
        if points:
            self.progress(f"{self.cell.name} {temperature:g} C: measurement points")
            delays = self.point_delays(points)
            result.points = {arc: {"slew_ns": points[arc].slew_ns, "load_pf": points[arc].load_pf,
                                   "delay_ns": delays[arc]} for arc in delays}
        self.progress(f"{self.cell.name} {temperature:g} C: input power")
        result.input_power = self.input_power(slew_indices)
        result.input_power_when = {pin: self.input_power_when(pin) for pin in result.input_power}
        self.progress(f"{self.cell.name} {temperature:g} C: capacitance and leakage")
        result.capacitance = self.capacitance()
        result.leakage = self.leakage()
        self.session.run([f"option gmin = {configured_gmin(self.options)}"])
        result.transients = self.count - first
        return result


def pwl_line(pin, points):
    # hold the last level to one second, far past any transient
    values = " ".join(f"{time * 1e-9:.6e} {volts:g}" if time else f"0 {volts:g}" for time, volts in points)
    return f"alter @vin_{pin.lower()}[pwl] = [ {values} 1 {points[-1][1]:g} ]"


def configured_gmin(options):
    # give back the configuration's gmin after the leakage points, or ngspice's own default
    for token in options.split():
        name, _, value = token.partition("=")
        if name.lower() == "gmin":
            return value
    return NGSPICE_GMIN


def check_temperatures(lines, count, temperature):
    found = spice.simulated_temperatures("\n".join(lines))
    if len(found) != count:
        raise TemperatureMismatch(f"ngspice reported {len(found)} analysis temperatures for {count} analyses")
    for value in found:
        if abs(value - temperature) > TEMPERATURE_TOLERANCE_K:
            raise TemperatureMismatch(f"ngspice simulated {value} C where {temperature} C was asked")


def read_wave(path, columns, vectors=None):
    path = Path(path)
    if not path.is_file():
        raise spice.MissingOutput(f"ngspice wrote no {path}")
    rows = path.read_text().splitlines()

    # check the header line of wrdata
    header = rows[0].split() if rows else []
    if len(header) != len(columns) or header[0].lower() != "time":
        raise spice.UnparsedLine(f"{path} line 1 is not a header of {len(columns)} vectors starting with time")
    if vectors is not None and [name.lower() for name in header[1:]] != [name.lower() for name in vectors]:
        raise spice.UnparsedLine(f"{path} holds {' '.join(header[1:])}, not {' '.join(vectors)}")

    # read every row as a full row of numbers
    data = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        if len(fields) != len(columns):
            raise spice.UnparsedLine(f"{path} line {number} holds {len(fields)} fields, not {len(columns)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise spice.UnparsedLine(f"{path} line {number} holds a field that is not a number") from None
    data = np.array(data)
    if len(data) < 2:
        raise spice.UnparsedLine(f"{path} holds fewer than two rows of data")
    wave = {name: data[:, k] for k, name in enumerate(columns)}
    wave["time"] = wave["time"] * 1e9
    return wave


def read_currents(lines, names, when, pattern=PRINTED_CURRENT):
    found = {}
    for line in lines:
        match = pattern.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise LeakageReadError(f"state {when}: '{line.strip()}' holds no number") from None
            if not np.isfinite(value):
                raise LeakageReadError(f"state {when}: '{line.strip()}' is not a finite current")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LeakageReadError(f"state {when}: ngspice printed no {missing[0]}")
    return found
