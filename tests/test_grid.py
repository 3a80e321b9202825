"""Index placement on made-up sweeps"""

import numpy as np
import pytest

from opvert.cells import grid

SLEWS = np.geomspace(0.01, 1.5, 40)
LOADS = np.geomspace(0.0005, 0.2, 40)
FIXED_LOADS = (LOADS[0], LOADS[len(LOADS) // 2], LOADS[-1])
FIXED_SLEWS = (SLEWS[0], SLEWS[len(SLEWS) // 2], SLEWS[-1])


def delay(slew, load):
    # the slew term is -0.12 rather than -0.06, so the delay crosses zero at the smallest and middle loads
    return 0.02 + 3.0 * load - 0.12 * slew + 0.05 * slew**2 + 0.4 * load * slew


def output_slew(slew, load):
    return 0.01 + 4.0 * load + 0.15 * slew + 0.03 * slew**2 + 0.5 * load * slew


def slew_curves():
    return [delay(SLEWS, load) for load in FIXED_LOADS] + [output_slew(SLEWS, load) for load in FIXED_LOADS]


def load_curves():
    return [delay(slew, LOADS) for slew in FIXED_SLEWS] + [output_slew(slew, LOADS) for slew in FIXED_SLEWS]


def brackets(axis, delays):
    # find the sweep points on either side of each sign change
    kept = set()
    for curve in delays:
        for k in np.flatnonzero(curve[:-1] * curve[1:] < 0):
            kept.update((float(axis[k]), float(axis[k + 1])))
    return kept


def test_surface_crosses_zero_with_distinct_corners():
    print("the made-up delay surface crosses zero on the slew sweep and its four corners differ")
    corners = [delay(s, l) for s in (SLEWS[0], SLEWS[-1]) for l in (LOADS[0], LOADS[-1])]
    assert len(set(corners)) == 4
    assert min(corners) < 0 < max(corners)
    assert brackets(SLEWS, slew_curves()[:3])


@pytest.mark.parametrize("axis, curves", [(SLEWS, slew_curves), (LOADS, load_curves)], ids=["slew", "load"])
def test_placed_index_meets_bound_and_one_point_fewer_does_not(axis, curves):
    curves = curves()
    index = grid.place_axis(axis, curves)
    kept = brackets(axis, curves[:3])
    print(f"placed {len(index)} of {len(axis)} points, {len(kept)} of them around zero crossings")
    assert grid.placement_error(index, axis, curves) <= 1.0

    # remove each interior point that no crossing holds
    for value in index[1:-1]:
        if value in kept:
            continue
        fewer = [v for v in index if v != value]
        error = grid.placement_error(fewer, axis, curves)
        print(f"  without {value:.4g}: worst normalised error {error:.3f}")
        assert error > 1.0


def test_zero_crossing_brackets_are_in_the_index():
    print("both sweep points around every zero crossing are in the placed indexes")
    slew_index, load_index = grid.place_grid(SLEWS, slew_curves(), LOADS, load_curves())
    print(f"slew index {len(slew_index)} points, load index {len(load_index)} points")
    assert brackets(SLEWS, slew_curves()[:3]) <= set(slew_index)
    assert brackets(LOADS, load_curves()[:3]) <= set(load_index)
    assert brackets(LOADS, load_curves()[:3])


def test_exact_zero_keeps_its_neighbours():
    print("a delay that is exactly zero at a sweep point keeps that point and both neighbours")
    axis = np.linspace(0.0, 1.0, 11)
    curve = np.linspace(-0.05, 0.05, 11)
    assert curve[5] == 0.0
    index = grid.place_axis(axis, [curve])
    assert {axis[4], axis[5], axis[6]} <= set(index)


def test_straight_line_needs_only_its_ends():
    print("two straight lines, one rising and one falling, are placed with their two ends")
    curves = [0.05 + 2.0 * SLEWS, 3.5 - 2.0 * SLEWS]
    assert grid.place_axis(SLEWS, curves) == [SLEWS[0], SLEWS[-1]]
    assert grid.placement_error([SLEWS[0], SLEWS[-1]], SLEWS, curves) < 1e-9


def bump(axis, centre, height):
    return 1.0 + height * np.exp(-(((axis - centre) / 0.08) ** 2))


@pytest.mark.parametrize("low, high", [(0.2, 0.3), (0.3, 0.2), (0.25, 0.25)],
                         ids=["low-higher", "high-higher", "equal"])
def test_curve_order_does_not_change_the_index(low, high):
    print(f"bumps of {low} near the low end and {high} near the high end, curves passed in both orders")
    axis = np.linspace(0.0, 1.0, 41)
    first, second = bump(axis, 0.2, low), bump(axis, 0.75, high)
    forward = grid.place_axis(axis, [first, second])
    backward = grid.place_axis(axis, [second, first])
    print(f"  {len(forward)} points")
    assert forward == backward
    assert any(0.1 <= v <= 0.3 for v in forward)
    assert any(0.65 <= v <= 0.85 for v in forward)


def middle_value(kind, factor):
    # the middle value whose error against the straight line between the ends is factor times the allowed one
    if kind == "percent above":
        return 1.0 + 0.025 * factor / (1.0 - 0.025 * factor), 1.0
    if kind == "percent below":
        return 1.0 - 0.025 * factor / (1.0 + 0.025 * factor), 1.0
    return 0.01 + factor * 0.001, 0.01


@pytest.mark.parametrize("factor, points", [(1.01, 3), (0.99, 2)], ids=["past", "inside"])
@pytest.mark.parametrize("kind", ["percent above", "percent below", "floor"])
def test_midpoint_just_past_the_bound(kind, factor, points):
    middle, end = middle_value(kind, factor)
    print(f"{kind}: midpoint error {factor} times the allowed one gives {points} index points")
    axis = [0.1, 0.2, 0.3]
    curve = [end, middle, end]
    assert grid.placement_error([0.1, 0.3], axis, [curve]) == pytest.approx(factor, rel=1e-9)
    assert len(grid.place_axis(axis, [curve])) == points


@pytest.mark.parametrize("curve, expected", [
    ([1.0, 1.3, 1.2, 1.1, 1.0], [0.0, 0.25, 1.0]),
    ([1.0, 1.1, 1.2, 1.3, 1.0], [0.0, 0.75, 1.0]),
], ids=["worst-low", "worst-high"])
def test_worst_point_is_added_first(curve, expected):
    print(f"three failing points {curve[1:4]}, the worst is placed and the other two then lie on its line")
    assert grid.place_axis(np.linspace(0.0, 1.0, 5), [curve]) == expected


PRUNED = [1.0, 1.16, 1.15, 1.17, 1.14, 1.16, 1.14, 1.10, 1.0]


@pytest.mark.parametrize("curve, kept, other", [
    (PRUNED, [0, 1, 6, 7, 8], [0, 1, 3, 7, 8]),
    (PRUNED[::-1], [0, 1, 2, 7, 8], [0, 1, 5, 7, 8]),
], ids=["forward", "mirrored"])
def test_prune_removes_the_point_of_least_error(curve, kept, other):
    print("of two points that can each be removed but not both, the one leaving the smaller error goes")
    axis = np.linspace(0.0, 1.0, 9)
    index = grid.place_axis(axis, [curve])
    chosen = grid.placement_error(index, axis, [curve])
    rejected = grid.placement_error(list(axis[other]), axis, [curve])
    print(f"  kept error {chosen:.3f}, the other removal {rejected:.3f}")
    assert index == list(axis[kept])
    assert chosen < rejected <= 1.0
    assert grid.placement_error(list(axis[[0, 1, 7, 8]]), axis, [curve]) > 1.0


@pytest.mark.parametrize("points, curves, error", [
    ([0.1, 0.3, 0.2, 0.4], [[1.0, 1.1, 1.2, 1.3]], grid.AxisNotIncreasing),
    ([0.1, 0.2, 0.2, 0.4], [[1.0, 1.1, 1.2, 1.3]], grid.AxisNotIncreasing),
    ([0.1, 0.4], [[1.0, 1.3]], grid.AxisTooShort),
    ([[0.1, 0.2, 0.3]], [[1.0, 1.1, 1.2]], grid.AxisTooShort),
    ([0.1, 0.2, np.inf], [[1.0, 1.1, 1.2]], grid.NonFiniteValue),
    ([0.1, 0.2, 0.3], [[1.0, np.nan, 1.2]], grid.NonFiniteValue),
    ([0.1, 0.2, 0.3], [[1.0, 1.1, 1.2], [1.0, 1.1]], grid.CurveLengthMismatch),
    ([0.1, 0.2, 0.3], [1.0, 1.1, 1.2], grid.CurveLengthMismatch),
    ([0.1, 0.2, 0.3], [], grid.NoCurves),
    ([0.1, "x", 0.3], [[1.0, 1.1, 1.2]], grid.NotNumeric),
], ids=["unsorted", "repeated", "two-points", "nested-axis", "infinite-axis", "nan-curve", "short-curve",
        "bare-curve", "no-curves", "text"])
def test_garbled_input_raises_by_name(points, curves, error):
    print(f"garbled sweep raises {error.__name__}")
    with pytest.raises(error):
        grid.place_axis(points, curves)
    with pytest.raises(grid.PlacementError):
        grid.placement_error([0.1, 0.3], points, curves)


@pytest.mark.parametrize("index", [[0.1, 0.25, 0.4], [0.1, 0.3], [0.2, 0.4], [0.1, 0.3, 0.2, 0.4], [0.4]],
                         ids=["off-sweep", "no-high-end", "no-low-end", "unordered", "one-point"])
def test_index_not_on_the_sweep_is_refused(index):
    print(f"judging index {index} against the sweep 0.1 to 0.4 raises IndexNotOnSweep")
    with pytest.raises(grid.IndexNotOnSweep):
        grid.placement_error(index, [0.1, 0.2, 0.3, 0.4], [[1.0, 1.1, 1.2, 1.3]])


def test_grid_error_names_its_axis():
    print("a garbled load sweep is named as the load sweep")
    with pytest.raises(grid.AxisNotIncreasing, match="output load sweep"):
        grid.place_grid(SLEWS, slew_curves(), LOADS[::-1], load_curves())


def test_unreachable_bound_raises_rather_than_loops(monkeypatch):
    print("an error that no added point removes raises BoundUnreachable")
    monkeypatch.setattr(grid, "point_errors", lambda positions, axis, curves: np.full(len(axis), 2.0))
    with pytest.raises(grid.BoundUnreachable):
        grid.place_axis(SLEWS, slew_curves())
