"""Constraint search by bisection"""

import math
from dataclasses import dataclass

from opvert.cells.characterize import CharacterisationError

RESOLUTION_NS = 0.001
DOUBLINGS = 4


class SearchError(CharacterisationError):
    """A constraint search cannot start or cannot bracket its limit."""


class BadWindow(SearchError):
    """The search window is empty, reversed, not finite, or starts below its floor."""


class LimitOutsideWindow(SearchError):
    """Both ends of the window still gave the same outcome after the last doubling."""


@dataclass(frozen=True)
class SearchResult:
    limit: float
    failing: float | None
    low: float
    high: float
    probes: int
    doublings: int
    at_floor: bool


def step_count(width, resolution=RESOLUTION_NS):
    if not (math.isfinite(width) and width > 0 and resolution > 0):
        raise BadWindow(f"a window of {width} ns cannot be searched at {resolution} ns")
    return max(math.ceil(math.log2(width / resolution)), 0)


def find_limit(outcome, low, high, doublings=DOUBLINGS, resolution=RESOLUTION_NS, floor=None, name="constraint"):
    """Least value that passes, for an outcome that passes at and above its limit."""
    for value in (low, high):
        if not math.isfinite(value):
            raise BadWindow(f"{name}: window end {value} is not finite")
    if not high > low:
        raise BadWindow(f"{name}: window {low:.6g} ns to {high:.6g} ns is empty or reversed")
    if floor is not None and low < floor:
        raise BadWindow(f"{name}: window starts at {low:.6g} ns, below its floor of {floor:.6g} ns")
    probes = 0

    def probe(value):
        nonlocal probes
        probes += 1
        return bool(outcome(value))

    # probe both ends first
    passes_low, passes_high = probe(low), probe(high)
    window_low, window_high = low, high
    count = 0
    while passes_low == passes_high:

        # a floor that passes is the limit, because no shorter pulse reaches the rail
        if passes_low and floor is not None and window_low <= floor:
            return SearchResult(window_low, None, window_low, window_high, probes, count, True)
        if count == doublings:
            outcome_text = "pass" if passes_low else "fail"
            raise LimitOutsideWindow(f"{name}: both ends {outcome_text} at {window_low:.6g} ns and "
                                     f"{window_high:.6g} ns after {doublings} doublings of the window")

        # double the window away from the side that both ends share
        width = window_high - window_low
        count += 1
        if passes_low:
            low, high = window_low - width, window_low
            if floor is not None:
                low = max(low, floor)
            window_low = low
            passes_low = probe(low)
        else:
            low, high = window_high, window_high + width
            window_high = high
            passes_high = probe(high)

    # bisect between the failing and the passing end to the resolution
    if passes_low:
        raise SearchError(f"{name}: the outcome passes at {low:.6g} ns and fails at {high:.6g} ns, "
                          f"so it falls where it should rise")
    for _ in range(step_count(high - low, resolution)):
        middle = (low + high) / 2
        if probe(middle):
            high = middle
        else:
            low = middle
    return SearchResult(high, low, window_low, window_high, probes, count, False)
