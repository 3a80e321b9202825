"""Arcs from the cell function"""

import itertools
import re
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()])")
EDGES = ("rise", "fall")
START_LEVEL = {"rise": 0, "fall": 1}


class FunctionError(ValueError):
    """A Liberty function or an input state cannot be used."""


class UnknownName(FunctionError):
    """A function names a pin that is not among the cell's inputs."""


class UnbalancedParenthesis(FunctionError):
    """A parenthesis of a function is not closed or was never opened."""


class StrayCharacter(FunctionError):
    """A function holds a character that Liberty's boolean syntax does not have."""


class MisplacedToken(FunctionError):
    """An operand or an operator of a function is missing or out of place."""


class BadInputs(FunctionError):
    """The list of input pins is empty, repeats a pin or holds the output."""


class BadState(FunctionError):
    """An input state lacks a pin or gives a level other than 0 or 1."""


class NoArc(FunctionError):
    """The output never changes when the related pin changes."""


class ArcError(ValueError):
    """The measured tables of one arc edge cannot be combined."""


class NoCandidates(ArcError):
    """No side state was measured for an arc edge."""


class UnequalShapes(ArcError):
    """The delay, slew and energy tables of the side states differ in shape or are not 2-D."""


class NotFinite(ArcError):
    """A measured delay, slew or energy is not a finite number."""


@dataclass(frozen=True)
class Expression:
    text: str
    tree: tuple
    names: frozenset


@dataclass(frozen=True)
class ArcEdge:
    related_pin: str
    pin: str
    input_edge: str
    output_edge: str
    side_state: dict
    start_state: dict
    end_state: dict

    @property
    def when(self):
        return when_string(self.side_state)


class LeakageState(NamedTuple):
    state: dict
    when: str


@dataclass
class Slowest:
    delay: list
    slew: list
    side_state: dict
    points_won: tuple
    energy: list | None = None


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokenise(text)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def where(self):
        token = self.peek()
        if token is None:
            return "at the end"
        return f"at column {token[2] + 1}"

    def parse(self):
        tree = self.disjunction()
        token = self.peek()
        if token is not None:
            if token[1] == ")":
                raise UnbalancedParenthesis(f"function {self.text!r}: ')' at column {token[2] + 1} was never opened")
            raise MisplacedToken(f"function {self.text!r}: expected an operator {self.where()}, found {token[1]!r}")
        return tree

    # Liberty inverts first, then takes xor, then and, then or, so xor binds tighter than and.
    def disjunction(self):
        tree = self.conjunction()
        while self.peek() is not None and self.peek()[1] in ("|", "+"):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive_or()
        while self.peek() is not None and self.peek()[1] in ("&", "*"):
            self.take()
            tree = ("and", tree, self.exclusive_or())
        return tree

    def exclusive_or(self):
        tree = self.unary()
        while self.peek() is not None and self.peek()[1] == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        token = self.peek()
        if token is not None and token[1] == "!":
            self.take()
            return ("not", self.unary())
        tree = self.operand()
        while self.peek() is not None and self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        where = self.where()
        token = self.take()
        if token is None:
            raise MisplacedToken(f"function {self.text!r}: expected an operand {where}")
        kind, value, column = token
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", int(value))
        if value == "(":
            tree = self.disjunction()
            closing = self.take()
            if closing is None:
                raise UnbalancedParenthesis(f"function {self.text!r}: '(' at column {column + 1} is never closed")
            if closing[1] != ")":
                raise MisplacedToken(
                    f"function {self.text!r}: expected ')' at column {closing[2] + 1}, found {closing[1]!r}")
            return tree
        raise MisplacedToken(f"function {self.text!r}: expected an operand {where}, found {value!r}")


def tokenise(text):
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            raise StrayCharacter(f"function {text!r}: cannot read {text[position:]!r} at column {position + 1}")
        name, constant, operator = match.groups()
        if name is not None:
            tokens.append(("name", name, position))
        elif constant is not None:
            tokens.append(("constant", constant, position))
        else:
            tokens.append(("operator", operator, position))
        position = match.end()


def names_of(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names_of(branch) for branch in tree[1:]))


def parse_function(text, names=None):
    tree = Parser(text).parse()
    used = frozenset(names_of(tree))

    # check names against the cell's pins
    if names is not None:
        unknown = sorted(used - set(names))
        if unknown:
            raise UnknownName(f"function {text!r} names {', '.join(unknown)}, not among the inputs {', '.join(names)}")

    return Expression(text, tree, used)


def value_of(tree, state):
    kind = tree[0]
    if kind == "name":
        return state[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - value_of(tree[1], state)
    left = value_of(tree[1], state)
    right = value_of(tree[2], state)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def evaluate(expression, state):
    missing = sorted(expression.names - set(state))
    if missing:
        raise UnknownName(f"function {expression.text!r}: no level given for {', '.join(missing)}")
    for name in expression.names:
        if not isinstance(state[name], (int, np.integer)) or state[name] not in (0, 1):
            raise BadState(f"function {expression.text!r}: {name} = {state[name]!r} is not 0 or 1")
    return value_of(expression.tree, {name: int(state[name]) for name in expression.names})


def check_inputs(inputs, output=None):
    inputs = list(inputs)
    if not inputs:
        raise BadInputs("a cell function needs at least one input")
    repeated = sorted({name for name in inputs if inputs.count(name) > 1})
    if repeated:
        raise BadInputs(f"inputs {', '.join(inputs)} repeat {', '.join(repeated)}")
    if output is not None and output in inputs:
        raise BadInputs(f"output {output} is also listed among the inputs {', '.join(inputs)}")
    return inputs


def counting_states(names):
    # count with the first name as the most significant bit, as a truth table is read
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def when_string(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def toggles(expression, inputs, related_pin):
    others = [name for name in inputs if name != related_pin]
    for input_edge in EDGES:
        for side_state in counting_states(others):

            # toggle the related pin under this side state
            start_state = {name: side_state.get(name, START_LEVEL[input_edge]) for name in inputs}
            end_state = {name: side_state.get(name, 1 - START_LEVEL[input_edge]) for name in inputs}
            before = evaluate(expression, start_state)
            after = evaluate(expression, end_state)

            # keep side states under which the output follows
            if before != after:
                output_edge = "rise" if after else "fall"
                yield input_edge, output_edge, side_state, start_state, end_state


def arc_edges(function_text, inputs, output):
    inputs = check_inputs(inputs, output)
    expression = parse_function(function_text, inputs)
    edges = []
    for related_pin in inputs:
        for input_edge, output_edge, side_state, start_state, end_state in toggles(expression, inputs, related_pin):
            edges.append(ArcEdge(related_pin, output, input_edge, output_edge, side_state, start_state, end_state))
    return edges


def timing_sense(function_text, inputs, related_pin):
    inputs = check_inputs(inputs)
    expression = parse_function(function_text, inputs)
    if related_pin not in inputs:
        raise UnknownName(f"related pin {related_pin} is not among the inputs {', '.join(inputs)}")

    # compare each output edge with its input edge
    same = {output_edge == input_edge for input_edge, output_edge, *_ in toggles(expression, inputs, related_pin)}
    if not same:
        raise NoArc(f"function {function_text!r} does not depend on {related_pin}, so it has no timing sense")
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def quiet_toggles(edges, inputs, related_pin):
    inputs = check_inputs(inputs)
    if related_pin not in inputs:
        raise UnknownName(f"related pin {related_pin} is not among the inputs {', '.join(inputs)}")
    others = [name for name in inputs if name != related_pin]

    # every toggle of the pin that no arc edge lists leaves the output alone
    switching = {(edge.input_edge, frozenset(edge.side_state.items())) for edge in edges
                 if edge.related_pin == related_pin}
    quiet = {}
    for input_edge in EDGES:
        quiet[input_edge] = [side_state for side_state in counting_states(others)
                             if (input_edge, frozenset(side_state.items())) not in switching]
    return quiet


def table_of(values, what, side_state):
    label = f"{what} table of side state {when_string(side_state) or 'none'}"
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise UnequalShapes(f"{label} is not a table of numbers ({error})") from error
    if table.ndim != 2 or table.size == 0:
        raise UnequalShapes(f"{label} has shape {table.shape}, not a 2-D table")
    if not np.all(np.isfinite(table)):
        raise NotFinite(f"{label} holds a value that is not finite")
    return table


def choose_slowest(candidates):
    candidates = list(candidates)
    if not candidates:
        raise NoCandidates("no side state was measured for this arc edge")

    # stack the tables of every side state, with its energy where one was measured
    delays, slews, energies = [], [], []
    for side_state, delay, slew, *energy in candidates:
        if len(energy) > 1:
            raise UnequalShapes(f"side state {when_string(side_state) or 'none'} carries {len(energy)} energy tables")
        delays.append(table_of(delay, "delay", side_state))
        slews.append(table_of(slew, "slew", side_state))
        if energy:
            energies.append(table_of(energy[0], "energy", side_state))
    if energies and len(energies) != len(candidates):
        raise UnequalShapes(f"{len(energies)} of {len(candidates)} side states carry an energy table")
    shapes = {table.shape for table in delays + slews + energies}
    if len(shapes) > 1:
        raise UnequalShapes(f"delay, slew and energy tables of {len(candidates)} side states have shapes "
                            f"{', '.join(str(shape) for shape in sorted(shapes))}")
    delays = np.stack(delays)
    slews = np.stack(slews)

    # pick the largest delay at each point, the earlier side state on a tie
    winner = np.argmax(delays, axis=0)
    rows, columns = np.indices(winner.shape)
    delay = delays[winner, rows, columns]
    slew = slews[winner, rows, columns]
    energy = np.stack(energies)[winner, rows, columns].tolist() if energies else None

    # name the side state that won the most points
    points_won = np.bincount(winner.ravel(), minlength=len(candidates))
    most = int(np.argmax(points_won))
    return Slowest(delay.tolist(), slew.tolist(), dict(candidates[most][0]), tuple(int(n) for n in points_won),
                   energy)


def leakage_states(inputs):
    inputs = check_inputs(inputs)
    return [LeakageState(state, when_string(state)) for state in counting_states(inputs)]
