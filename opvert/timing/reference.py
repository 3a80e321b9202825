"""Direct ngspice reference for dcalc points"""

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from opvert import spice

STEP_CAP_NS = 0.002
RAMP_START_NS = 0.1
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 40.0
STORE_EDGE_NS = 0.02
STORE_CLOSE_NS = 0.1
STORE_DATA_NS = 0.6
STORE_OPEN_NS = 1.2
TEMPERATURE_TOLERANCE = 1e-6
MEASURE_LINE = re.compile(r"^(delay|slew)_(\d+)\s*=\s*(\S+)(?:\s+targ=.*)?$")
FAILED_LINE = re.compile(r"^\s*\.meas\S*\s+tran\s+((?:delay|slew)_\d+)\b.*\bfailed!?\s*$", re.IGNORECASE)
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^*+()'])|(\S))")
NAME_START = re.compile(r"[A-Za-z_]")
EDGES = ("rise", "fall")


class DirectRunError(RuntimeError):
    """A dcalc reference cannot be set up or did not give a value."""


class UnsupportedCell(DirectRunError):
    """The cell, its function or its latch is of a form the reference does not drive."""


class BadFunction(DirectRunError):
    """A Liberty function or when string cannot be read."""


class NoSideState(DirectRunError):
    """No side state lets the related pin move the output on this edge."""


class MeasureFailed(DirectRunError):
    """A meas statement failed or printed no value."""


class TemperatureMismatch(DirectRunError):
    """ngspice simulated at a temperature other than the corner's."""


@dataclass(frozen=True)
class Library:
    """what the reference reads from one written cell library"""
    cell: str
    inputs: tuple
    output: str
    function: str
    rails: dict
    thresholds: dict
    slew_derate: float
    latch: dict | None
    timing_types: dict
    whens: dict


@dataclass(frozen=True)
class Stimulus:
    """one copy of the cell: an arc edge at one point under one side state"""
    key: str
    related_pin: str
    input_edge: str
    output_edge: str
    side_state: tuple
    slew_ns: float
    load_pf: float
    stored: bool = False


@dataclass(frozen=True)
class Measured:
    delay_ns: float
    slew_ns: float


# evaluate a Liberty function
def function_tokens(text):
    tokens = []
    for match in FUNCTION_TOKEN.finditer(text):
        name, operator, other = match.groups()
        if other is not None:
            raise BadFunction(f"function {text!r} holds {other!r}, which is not a Liberty operator")
        tokens.append(name or operator)
    if not tokens:
        raise BadFunction("the function is empty")
    return tokens


def evaluate(text, levels):
    tokens = function_tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            value = not primary()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise BadFunction(f"function {text!r} has an unclosed parenthesis")
            take()
        elif token is not None and NAME_START.match(token):
            if token not in levels:
                raise BadFunction(f"function {text!r} names {token}, which is not an input of the cell")
            value = bool(levels[token])
        else:
            raise BadFunction(f"function {text!r} cannot be read at {token!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value = primary() and value
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = value != both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() or value
        return value

    value = either()
    if position != len(tokens):
        raise BadFunction(f"function {text!r} has {tokens[position]!r} left over")
    return value


def side_states(library, related_pin, output_edge, input_edge):
    """the side states, as sorted (pin, level) pairs, under which the related pin's edge moves the output so"""
    others = [pin for pin in library.inputs if pin != related_pin]
    when = library.whens.get(related_pin)
    start, end = (0, 1) if input_edge == "rise" else (1, 0)
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if when is not None and not evaluate(when, side | {related_pin: start}):
            continue
        before = evaluate(library.function, side | {related_pin: start})
        after = evaluate(library.function, side | {related_pin: end})
        if (before, after) == ((False, True) if output_edge == "rise" else (True, False)):
            states.append(tuple(sorted(side.items())))
    return states


def latch_stimuli(library, related_pin, output_edge, input_edge, key, slew_ns, load_pf):
    latch = library.latch
    enable, data = latch["enable"], latch["data_in"]
    if set(library.inputs) != {enable, data} or library.function not in latch["names"]:
        raise UnsupportedCell(f"{library.cell}: the latch's pins {', '.join(library.inputs)} and function "
                              f"{library.function} are not its enable {enable}, data {data} and a state")
    inverted = library.function == latch["names"][1]
    timing_type = library.timing_types[related_pin]

    # drive the data pin with the enable held open
    if related_pin == data and timing_type == "combinational":
        return [Stimulus(key, related_pin, input_edge, output_edge, ((enable, 1),), slew_ns, load_pf)]

    # open the closed latch on the enable's rise, with the opposite state stored first
    if related_pin == enable and timing_type == "rising_edge" and input_edge == "rise":
        level = int((output_edge == "rise") != inverted)
        return [Stimulus(key, related_pin, input_edge, output_edge, ((data, level),), slew_ns, load_pf, stored=True)]
    raise UnsupportedCell(f"{library.cell}: the arc {related_pin} to {library.output} of type {timing_type} "
                          f"on an input {input_edge} is not one the reference drives")


def stimuli(library, related_pin, output_edge, key, slew_ns, load_pf):
    """every copy that the point needs: one a side state and input edge that moves the output so"""
    found = []
    for input_edge in EDGES:
        if library.latch is not None:
            if library.timing_types[related_pin] == "rising_edge" and input_edge == "fall":
                continue
            follows = (input_edge == output_edge) != (library.function == library.latch["names"][1])
            if library.timing_types[related_pin] == "combinational" and not follows:
                continue
            found += latch_stimuli(library, related_pin, output_edge, input_edge, key, slew_ns, load_pf)
            continue
        for side in side_states(library, related_pin, output_edge, input_edge):
            found.append(Stimulus(key, related_pin, input_edge, output_edge, side, slew_ns, load_pf))
    if not found:
        raise NoSideState(f"{library.cell}: no side state lets {related_pin} move {library.output} on a "
                          f"{output_edge} edge")
    return found


# lay out the deck
def ramp_ns(library, slew_ns, edge):
    span = (library.thresholds[f"slew_upper_threshold_pct_{edge}"]
            - library.thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew_ns * library.slew_derate / span


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def copy_lines(library, stimulus, index, ports, vdd):
    node = {pin: f"n{index}_{pin.lower()}" for pin in (*library.inputs, library.output)}
    start = RAMP_START_NS if not stimulus.stored else STORE_OPEN_NS
    end = start + ramp_ns(library, stimulus.slew_ns, stimulus.input_edge)
    low, high = (0.0, vdd) if stimulus.input_edge == "rise" else (vdd, 0.0)
    lines = [f"* copy {index}: {stimulus.key}, {stimulus.related_pin} {stimulus.input_edge}"]

    # ramp the related pin
    if stimulus.stored:
        # close the latch, set the data to its new level, then open it
        data, level = stimulus.side_state[0]
        lines.append(pwl(f"v{index}_{stimulus.related_pin.lower()}", node[stimulus.related_pin], [
            (0, vdd), (STORE_CLOSE_NS, vdd), (STORE_CLOSE_NS + STORE_EDGE_NS, 0), (start, 0), (end, vdd)]))
        lines.append(pwl(f"v{index}_{data.lower()}", node[data], [
            (0, vdd * (1 - level)), (STORE_DATA_NS, vdd * (1 - level)),
            (STORE_DATA_NS + STORE_EDGE_NS, vdd * level)]))
    else:
        lines.append(pwl(f"v{index}_{stimulus.related_pin.lower()}", node[stimulus.related_pin],
                         [(0, low), (start, low), (end, high)]))
        for pin, level in stimulus.side_state:
            lines.append(f"v{index}_{pin.lower()} {node[pin]} 0 dc {vdd * level:.6g}")

    # place the cell and its load
    nets = [node[port] if port in node else port.lower() for port in ports]
    lines.append(f"x{index} {' '.join(nets)} {library.cell}")
    lines.append(f"c{index} {node[library.output]} 0 {stimulus.load_pf:.6g}p")
    return lines, start, end


def crossing(edge):
    return "rise=1" if edge == "rise" else "fall=1"


def measure_lines(library, stimulus, index, start, vdd):
    inside, out = f"v(n{index}_{stimulus.related_pin.lower()})", f"v(n{index}_{library.output.lower()})"
    thresholds, edge = library.thresholds, stimulus.output_edge
    trigger = vdd * thresholds[f"input_threshold_pct_{stimulus.input_edge}"] / 100
    target = vdd * thresholds[f"output_threshold_pct_{edge}"] / 100
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    after = f"td={start:.6g}n"
    return [
        f".meas tran delay_{index} trig {inside} val={trigger:.6g} {crossing(stimulus.input_edge)} {after} "
        f"targ {out} val={target:.6g} {crossing(edge)} {after}",
        f".meas tran slew_{index} trig {out} val={first:.6g} {crossing(edge)} {after} "
        f"targ {out} val={second:.6g} {crossing(edge)} {after}",
    ]


def reference_deck(library, stimuli_list, ports, netlist, models_line, options, corner, temperature, vdd):
    supplies = [f"vsup_{port.lower()} {port.lower()} 0 dc {level:.6g}" for port, level in library.rails.items()]
    copies, measures, stop = [], [], 0.0
    for index, stimulus in enumerate(stimuli_list):
        lines, start, end = copy_lines(library, stimulus, index, ports, vdd)
        copies += lines
        measures += measure_lines(library, stimulus, index, start, vdd)
        stop = max(stop, end + SETTLE_NS + SETTLE_NS_PER_PF * stimulus.load_pf)
    return spice.render("dcalc_reference.sp", {
        "CELL": library.cell,
        "CORNER": corner,
        "MODELS": models_line,
        "NETLIST": Path(netlist).resolve(),
        "TEMPERATURE": f"{temperature:g}",
        "OPTIONS": options,
        "SUPPLIES": "\n".join(supplies),
        "COPIES": "\n".join(copies),
        "STEP": f"{STEP_CAP_NS / 2:g}n",
        "STOP": f"{stop:.6g}n",
        "STEP_CAP": f"{STEP_CAP_NS:g}n",
        "MEASURES": "\n".join(measures),
    })


# read the run back
def read_measures(log_text, count, log, slew_derate):
    values = {}
    for line in log_text.splitlines():
        failed = FAILED_LINE.match(line)
        if failed:
            raise MeasureFailed(f"ngspice's measure {failed.group(1)} failed; see {log}")
        match = MEASURE_LINE.match(line.strip())
        if not match:
            continue
        kind, index, text = match.group(1), int(match.group(2)), match.group(3)
        try:
            value = float(text)
        except ValueError:
            raise MeasureFailed(f"ngspice's measure {kind}_{index} printed {text!r}; see {log}") from None
        if not math.isfinite(value) or (kind, index) in values:
            raise MeasureFailed(f"ngspice's measure {kind}_{index} printed {text!r} or printed twice; see {log}")
        values[(kind, index)] = value
    measured = []
    for index in range(count):
        for kind in ("delay", "slew"):
            if (kind, index) not in values:
                raise MeasureFailed(f"ngspice printed no value for {kind}_{index}; see {log}")
        measured.append(Measured(values[("delay", index)] * 1e9, values[("slew", index)] * 1e9 / slew_derate))
    return measured


def check_temperature(log_text, temperature, log):
    found = spice.simulated_temperatures(log_text)
    if not found or any(abs(value - temperature) > TEMPERATURE_TOLERANCE for value in found):
        shown = ", ".join(f"{value:g}" for value in found) or "none"
        raise TemperatureMismatch(f"ngspice simulated at {shown} C where the corner is at {temperature:g} C; "
                                  f"see {log}")
    return found[0]


def run_reference(library, stimuli_list, ports, netlist, models_line, options, corner, temperature, vdd, run_dir):
    """runs every copy in one ngspice process and returns the measured delay and slew of each, in ns"""
    deck = reference_deck(library, stimuli_list, ports, netlist, models_line, options, corner, temperature, vdd)
    run = spice.run_ngspice(deck, run_dir, "reference")

    # name a failed measure before the error lines that it prints
    if run.returncode != 0:
        run.check()
    measured = read_measures(run.output, len(stimuli_list), run.log, library.slew_derate)
    run.check()
    spice.verify_start_up(run.output, run.log)
    check_temperature(run.output, temperature, run.log)
    return measured
