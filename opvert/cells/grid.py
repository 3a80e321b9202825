"""Index placement"""

import numpy as np

BOUND_PCT = 5.0
BOUND_PS = 2.0
PLACEMENT_SHARE = 0.5


class PlacementError(ValueError):
    """An index cannot be placed on the given sweep."""


class AxisTooShort(PlacementError):
    """The sweep axis is not a flat list of at least three points."""


class AxisNotIncreasing(PlacementError):
    """The sweep axis is not strictly increasing."""


class NoCurves(PlacementError):
    """No curve was given to place the index against."""


class CurveLengthMismatch(PlacementError):
    """A curve does not hold exactly one value per sweep point."""


class NotNumeric(PlacementError):
    """The axis, a curve or an index holds something that is not a number."""


class NonFiniteValue(PlacementError):
    """The axis or a curve holds NaN or an infinite value."""


class IndexNotOnSweep(PlacementError):
    """An index is not an increasing subset of the sweep that holds both ends."""


class BoundUnreachable(PlacementError):
    """The bound is missed even with every sweep point in the index."""


def allowed_error(values):
    return PLACEMENT_SHARE * np.maximum(BOUND_PCT / 100 * np.abs(values), BOUND_PS / 1000)


def numbers(values, what):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NotNumeric(f"{what} holds a value that is not a number ({error})") from None


def checked_axis(points):
    axis = numbers(points, "the sweep axis")
    if axis.ndim != 1 or len(axis) < 3:
        raise AxisTooShort(f"the sweep axis must be a flat list of at least three points, got shape {axis.shape}")

    # refuse NaN and infinity before any ordering test
    bad = np.flatnonzero(~np.isfinite(axis))
    if bad.size:
        raise NonFiniteValue(f"the sweep axis holds {axis[bad[0]]} at point {bad[0]}")

    steps = np.flatnonzero(np.diff(axis) <= 0)
    if steps.size:
        k = steps[0] + 1
        raise AxisNotIncreasing(
            f"the sweep axis is not strictly increasing at point {k} ({axis[k]:g} after {axis[k - 1]:g})")
    return axis


def checked_curves(curves, length):
    if len(curves) == 0:
        raise NoCurves("no curve was given to place the index against")

    checked = []
    for number, curve in enumerate(curves):
        values = numbers(curve, f"curve {number}")
        if values.shape != (length,):
            raise CurveLengthMismatch(f"curve {number} has shape {values.shape} against {length} sweep points")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise NonFiniteValue(f"curve {number} holds {values[bad[0]]} at point {bad[0]}")
        checked.append(values)
    return checked


def index_positions(index, axis):
    values = numbers(index, "the index")
    if values.ndim != 1 or len(values) < 2:
        raise IndexNotOnSweep(f"the index must be a flat list of at least two points, got shape {values.shape}")

    # find each index value among the sweep points
    positions = np.searchsorted(axis, values)
    for value, position in zip(values, positions):
        if position >= len(axis) or axis[position] != value:
            raise IndexNotOnSweep(f"index point {value:g} is not a sweep point")
    if np.any(np.diff(positions) <= 0):
        raise IndexNotOnSweep("the index is not strictly increasing")
    if positions[0] != 0 or positions[-1] != len(axis) - 1:
        raise IndexNotOnSweep(f"the index does not hold both ends of the sweep ({axis[0]:g} and {axis[-1]:g})")
    return [int(p) for p in positions]


def point_errors(positions, axis, curves):
    # worst normalised error at every sweep point, zero on the index itself
    worst = np.zeros(len(axis))
    with np.errstate(over="ignore", invalid="ignore"):
        for curve in curves:
            interpolated = np.interp(axis, axis[positions], curve[positions])
            worst = np.maximum(worst, np.abs(interpolated - curve) / allowed_error(curve))

    # count an overflow as a miss, never as a pass
    worst = np.where(np.isnan(worst), np.inf, worst)
    worst[positions] = 0.0
    return worst


def crossing_positions(curves):
    # keep both points around each sign change, an exact zero counting as a sign of its own
    kept = set()
    for curve in curves:
        signs = np.sign(curve)
        for k in np.flatnonzero(signs[:-1] != signs[1:]):
            kept.update((int(k), int(k) + 1))
    return kept


def place_axis(points, curves):
    axis = checked_axis(points)
    curves = checked_curves(curves, len(axis))
    fixed = {0, len(axis) - 1} | crossing_positions(curves)

    # add the worst failing point until every interval passes
    positions = sorted(fixed)
    for _ in range(len(axis)):
        errors = point_errors(positions, axis, curves)
        worst = int(np.argmax(errors))
        if errors[worst] <= 1.0:
            break
        positions = sorted(set(positions) | {worst})
    else:
        raise BoundUnreachable(
            f"interpolation misses the bound {errors[worst]:.3g} times over at point {worst} ({axis[worst]:g}) "
            "with every sweep point placed")

    # remove the point that leaves the smallest error while every interval passes
    while True:
        candidates = []
        for j in range(1, len(positions) - 1):
            if positions[j] in fixed:
                continue
            trial = positions[:j] + positions[j + 1:]
            merged = point_errors(trial, axis, curves)[positions[j - 1]:positions[j + 1] + 1].max()
            if merged <= 1.0:
                candidates.append((merged, positions[j]))
        if not candidates:
            break
        positions.remove(min(candidates)[1])

    return [float(axis[p]) for p in positions]


def placement_error(index, points, curves):
    axis = checked_axis(points)
    curves = checked_curves(curves, len(axis))
    positions = index_positions(index, axis)
    return float(point_errors(positions, axis, curves).max())


def place_grid(slews, slew_curves, loads, load_curves):
    return placed_on("input slew sweep", slews, slew_curves), placed_on("output load sweep", loads, load_curves)


def placed_on(name, points, curves):
    try:
        return place_axis(points, curves)
    except PlacementError as error:
        raise type(error)(f"{name}: {error}") from error
