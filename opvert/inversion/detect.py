"""Inversion detector"""

import math
import numbers

import numpy as np

from opvert.inversion.model import FLAT, NONE, PEAK, THRESHOLD_FACTOR, TROUGH, TURNS, Detection, Turn


class DetectionError(ValueError):
    """A delay sweep that cannot be judged."""


def samples(values, name):
    # read one sequence of finite numbers
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise DetectionError(f"{name} must be a sequence of numbers") from None
    if array.ndim != 1 or array.dtype.kind not in "iuf":
        raise DetectionError(f"{name} must be a sequence of numbers")
    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise DetectionError(f"{name} must be finite ({array[bad[0]]} at sample {bad[0]})")
    return array


def nonnegative(value, name):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
        raise DetectionError(f"{name} must be a finite number at or above zero, got {value!r}")
    return float(value)


def reverses(upper, lower, threshold):
    # a zero threshold still needs a real change, so equal samples never reverse
    return upper - lower >= threshold and upper > lower


def find_turns(delays, threshold):
    """Indices and kinds of the accepted turns, by a zigzag walk."""
    turns = []
    direction = 0
    low = high = extreme = 0
    for i in range(1, len(delays)):
        value = delays[i]

        # set the first direction once the threshold is crossed either way
        if direction == 0:
            if reverses(value, delays[low], threshold):
                direction, extreme = 1, i
            elif reverses(delays[high], value, threshold):
                direction, extreme = -1, i
            else:
                low = i if value < delays[low] else low
                high = i if value > delays[high] else high

        # follow a rise and accept its peak on a full reversal
        elif direction == 1:
            if value > delays[extreme]:
                extreme = i
            elif reverses(delays[extreme], value, threshold):
                turns.append((extreme, PEAK))
                direction, extreme = -1, i

        # follow a fall and accept its trough on a full reversal
        else:
            if value < delays[extreme]:
                extreme = i
            elif reverses(value, delays[extreme], threshold):
                turns.append((extreme, TROUGH))
                direction, extreme = 1, i

    # leave the last leg's extreme out, because nothing after it confirms a reversal
    return turns


def vertex(celsius, delays, k):
    """Temperature of the parabola vertex through sample k and its two neighbours."""
    left = celsius[k - 1] - celsius[k]
    right = celsius[k + 1] - celsius[k]
    rise_left = delays[k - 1] - delays[k]
    rise_right = delays[k + 1] - delays[k]
    denominator = 2 * (rise_left * right - rise_right * left)

    # keep the sample itself where three samples in a line give no vertex
    if denominator == 0:
        return float(celsius[k])
    offset = (rise_left * right ** 2 - rise_right * left ** 2) / denominator
    return float(np.clip(celsius[k] + offset, celsius[k - 1], celsius[k + 1]))


def overall_slope(celsius, delays):
    # take the ends, and the least-squares line where the ends are equal
    difference = delays[-1] - delays[0]
    if difference == 0:
        difference = np.sum((celsius - celsius.mean()) * (delays - delays.mean()))
    return int(np.sign(difference))


def detect(celsius, delays_ps, repeatability_ps, factor=THRESHOLD_FACTOR):
    # check the sweep
    celsius = samples(celsius, "celsius")
    delays = samples(delays_ps, "delays_ps")
    if celsius.size < 3:
        raise DetectionError(f"celsius must hold at least three temperatures, got {celsius.size}")
    if delays.size != celsius.size:
        raise DetectionError(f"delays_ps holds {delays.size} values for {celsius.size} temperatures")
    steps = np.flatnonzero(np.diff(celsius) <= 0)
    if steps.size:
        k = steps[0]
        raise DetectionError(f"celsius must be strictly increasing ({celsius[k]:g} then {celsius[k + 1]:g} "
                             f"at samples {k} and {k + 1})")
    threshold = nonnegative(factor, "factor") * nonnegative(repeatability_ps, "repeatability_ps")

    # pick the worst case
    worst = int(np.argmax(delays))
    span = float(np.ptp(delays))

    # call the arc flat below the threshold, and a constant delay flat at a zero threshold
    if span < threshold or span == 0:
        return Detection(FLAT, 0, (), float(celsius[worst]), False, threshold, span,
                         float(threshold / (celsius[-1] - celsius[0])))

    # refine the accepted turns
    turns = tuple(Turn(vertex(celsius, delays, k), kind) for k, kind in find_turns(delays, threshold))
    kind = TURNS if turns else NONE

    # refine the worst case inside the range
    last = delays.size - 1
    worst_celsius = vertex(celsius, delays, worst) if 0 < worst < last else float(celsius[worst])

    # resolve against rival maxima
    # Every sample within the threshold of the worst delay must join it in one run, because a sample
    # in that band beyond a dip belongs to a rival maximum that the threshold cannot separate.
    band = np.abs(delays - delays[worst]) < threshold
    band[worst] = True
    first, end = worst, worst
    while first > 0 and band[first - 1]:
        first -= 1
    while end < last and band[end + 1]:
        end += 1
    resolved = int(band.sum()) == end - first + 1

    return Detection(kind, overall_slope(celsius, delays), turns, worst_celsius, resolved, threshold, span)
