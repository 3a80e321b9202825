"""Inversion comparisons and baseline tokens"""

import math
import numbers
import re

from opvert.inversion.model import AGREEMENT_K, FLAT, NONE, PEAK, TROUGH, TURNS, Detection, Summary, Turn

TURN_LETTERS = {PEAK: "p", TROUGH: "t"}
LETTER_TURNS = {letter: kind for kind, letter in TURN_LETTERS.items()}
NUMBER = re.compile(r"-?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


class SummaryError(ValueError):
    """A summary or baseline token that is garbled."""


def number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def limit(value, name):
    if not number(value) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be a finite number at or above zero, got {value!r}")
    return float(value)


def check_turns(turns, where):
    # check kinds, alternation and order
    if not isinstance(turns, tuple):
        raise SummaryError(f"{where}: turns must be a tuple")
    for turn in turns:
        if not isinstance(turn, Turn) or turn.kind not in TURN_LETTERS:
            raise SummaryError(f"{where}: {turn!r} is not a peak or trough")
        if not number(turn.celsius) or not math.isfinite(turn.celsius):
            raise SummaryError(f"{where}: turn temperature {turn.celsius!r} is not finite")
    for before, after in zip(turns, turns[1:]):
        if before.kind == after.kind:
            raise SummaryError(f"{where}: turns do not alternate (two {after.kind}s in a row)")
        if after.celsius <= before.celsius:
            raise SummaryError(f"{where}: turns are not in increasing temperature "
                               f"({before.celsius:g} C then {after.celsius:g} C)")


def check_kind(kind, slope, turns, where):
    # check that the kind, slope and turns fit together
    if kind not in (NONE, FLAT, TURNS):
        raise SummaryError(f"{where}: unknown kind {kind!r}")
    if slope not in (1, 0, -1) or isinstance(slope, bool) or (kind == FLAT and slope != 0):
        raise SummaryError(f"{where}: slope {slope!r} does not fit kind {kind}")
    check_turns(turns, where)
    if (kind == TURNS) != bool(turns):
        raise SummaryError(f"{where}: kind {kind} with {len(turns)} turns")


def check_summary(summary, where="summary"):
    if not isinstance(summary, Summary):
        raise SummaryError(f"{where} is not a Summary: {summary!r}")
    check_kind(summary.kind, summary.slope, summary.turns, where)
    worst = summary.worst_celsius
    if worst is not None and (not number(worst) or not math.isfinite(worst)):
        raise SummaryError(f"{where}: worst-case temperature {worst!r} is not finite")


def check_detection(detection, where):
    if not isinstance(detection, Detection):
        raise SummaryError(f"{where} is not a Detection: {detection!r}")
    check_kind(detection.kind, detection.slope, detection.turns, where)


def celsius_text(value):
    # write four significant digits, and zero without a sign
    return f"{value + 0.0:.4g}"


def worst_text(worst):
    return "u" if worst is None else celsius_text(worst)


def inversion_text(kind, slope, turns):
    if kind == NONE:
        return {1: "none+", -1: "none-"}.get(slope, "none without a sign")
    if kind == FLAT:
        return "flat"
    return "/".join(TURN_LETTERS[turn.kind] + celsius_text(turn.celsius) for turn in turns)


def format_summary(summary):
    check_summary(summary)

    # refuse what the token cannot hold
    if summary.kind == NONE and summary.slope == 0:
        raise SummaryError("summary: none without a sign cannot be written")
    for before, after in zip(summary.turns, summary.turns[1:]):
        if celsius_text(after.celsius) == celsius_text(before.celsius):
            raise SummaryError(f"summary: turns at {before.celsius!r} C and {after.celsius!r} C "
                               f"are equal at four significant digits")
    return f"{worst_text(summary.worst_celsius)},{inversion_text(summary.kind, summary.slope, summary.turns)}"


def read_celsius(text, where):
    if text.lower().lstrip("+-") in ("inf", "infinity", "nan"):
        raise SummaryError(f"{where}: {text!r} is not finite")
    if not NUMBER.fullmatch(text):
        raise SummaryError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise SummaryError(f"{where}: {text!r} is not finite")
    return value


def parse_summary(text):
    # split the token
    if not isinstance(text, str) or not text:
        raise SummaryError(f"summary token {text!r} is empty or not text")
    where = f"summary token {text!r}"
    if any(character.isspace() for character in text):
        raise SummaryError(f"{where} holds white space")
    if "," not in text:
        raise SummaryError(f"{where} has no comma")
    worst, _, inversion = text.partition(",")
    if "," in inversion:
        raise SummaryError(f"{where} has more than one comma")
    if not worst or not inversion:
        raise SummaryError(f"{where} needs a worst-case temperature and an inversion on either side of its comma")

    # read the worst case
    worst_celsius = None if worst == "u" else read_celsius(worst, where)

    # read the inversion
    if inversion == "none+":
        return Summary(NONE, 1, (), worst_celsius)
    if inversion == "none-":
        return Summary(NONE, -1, (), worst_celsius)
    if inversion == "none":
        raise SummaryError(f"{where}: none without a sign")
    if inversion == "flat":
        return Summary(FLAT, 0, (), worst_celsius)
    turns = []
    for part in inversion.split("/"):
        if part[:1] not in LETTER_TURNS:
            raise SummaryError(f"{where}: unknown kind {part!r}")
        turns.append(Turn(read_celsius(part[1:], where), LETTER_TURNS[part[0]]))
    check_turns(tuple(turns), where)

    # The token holds no slope for turns, so a parsed summary with turns carries slope 0.
    return Summary(TURNS, 0, tuple(turns), worst_celsius)


def beyond(apart, bound):
    # a difference equal to the bound in its printed digits is within it, whatever the float rounding
    return apart > bound and not math.isclose(apart, bound, rel_tol=1e-9, abs_tol=1e-9)


def turn_sequence(turns):
    return tuple(turn.kind for turn in turns)


def turn_moves(turns_a, turns_b, bound, names):
    # compare each turn of one sequence with its partner
    moves = []
    for turn_a, turn_b in zip(turns_a, turns_b):
        apart = abs(turn_a.celsius - turn_b.celsius)
        if beyond(apart, bound):
            moves.append(f"{turn_a.kind} at {celsius_text(turn_a.celsius)} C {names[0]} against "
                         f"{celsius_text(turn_b.celsius)} C {names[1]}, {apart:.4g} K apart "
                         f"(more than {bound:g} K)")
    return moves


def inversion_moves(a, b, bound, names):
    # compare kind, sign and turn sequence, then the turn temperatures
    text_a = inversion_text(a.kind, a.slope, a.turns)
    text_b = inversion_text(b.kind, b.slope, b.turns)
    if a.kind != b.kind or (a.kind == NONE and a.slope != b.slope):
        return [f"inversion {text_a} {names[0]} against {text_b} {names[1]}"]
    if a.kind == TURNS and turn_sequence(a.turns) != turn_sequence(b.turns):
        return [f"turn sequence {text_a} {names[0]} against {text_b} {names[1]}"]
    return turn_moves(a.turns, b.turns, bound, names)


def summary_moves(a, b, bound_k):
    check_summary(a, "summary A")
    check_summary(b, "summary B")
    bound = limit(bound_k, "bound_k")
    names = ("in A", "in B")
    moves = []

    # compare the worst cases
    worst_a, worst_b = a.worst_celsius, b.worst_celsius
    if (worst_a is None) != (worst_b is None):
        moves.append(f"worst-case temperature {worst_text(worst_a)} in A against {worst_text(worst_b)} in B "
                     f"(u is not resolved)")
    elif worst_a is not None and beyond(abs(worst_a - worst_b), bound):
        moves.append(f"worst-case temperature {celsius_text(worst_a)} C in A against {celsius_text(worst_b)} C "
                     f"in B, {abs(worst_a - worst_b):.4g} K apart (more than {bound:g} K)")

    return moves + inversion_moves(a, b, bound, names)


def prediction_misses(measured, predicted, tolerance_k=AGREEMENT_K):
    check_detection(measured, "measured")
    check_detection(predicted, "predicted")
    tolerance = limit(tolerance_k, "tolerance_k")

    # name flat against a slope apart from the other changes of kind
    kinds = {measured.kind, predicted.kind}
    if kinds == {FLAT, NONE}:
        return [f"flat against a slope: measured {inversion_text(measured.kind, measured.slope, ())} against "
                f"predicted {inversion_text(predicted.kind, predicted.slope, ())}"]
    return inversion_moves(measured, predicted, tolerance, ("measured", "predicted"))
