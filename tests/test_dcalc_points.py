"""dcalc point draw"""

import pytest

from opvert.timing import points

SLEWS = [0.01, 0.0318, 0.0531, 0.1149, 0.2183, 0.365, 0.6103, 0.8972, 1.1601, 1.5]
LOADS = [0.0005, 0.0057, 0.0109, 0.0209, 0.04, 0.0765, 0.1463, 0.28]


def interval_of(index, value):
    for i, (low, high) in enumerate(zip(index, index[1:])):
        if low < value < high:
            return i, (value - low) / (high - low)
    raise AssertionError(f"{value} lies on or outside the index {index}")


def test_the_same_seed_gives_the_same_points():
    assert points.draw_points(SLEWS, LOADS, 417) == points.draw_points(SLEWS, LOADS, 417)
    assert points.draw_points(SLEWS, LOADS, 417) != points.draw_points(SLEWS, LOADS, 418)


def test_points_depend_on_the_index_alone_and_not_on_the_order_of_draws():
    first = points.draw_points(SLEWS, LOADS, 417)
    points.draw_points(SLEWS[:5], LOADS[:3], 417)
    assert points.draw_points(SLEWS, LOADS, 417) == first
    assert points.draw_points(SLEWS[:5], LOADS, 417) != first


@pytest.mark.parametrize("seed", range(40))
def test_every_point_lies_off_the_grid_inside_its_interval(seed):
    drawn = points.draw_points(SLEWS, LOADS, seed)
    assert [point.name for point in drawn] == ["last", "first_slew", "any"]
    for point in drawn:
        slew_interval, slew_fraction = interval_of(SLEWS, point.slew)
        load_interval, load_fraction = interval_of(LOADS, point.load)
        assert (slew_interval, load_interval) == (point.slew_interval, point.load_interval)
        assert points.MARGIN <= slew_fraction <= 1 - points.MARGIN
        assert points.MARGIN <= load_fraction <= 1 - points.MARGIN
    last, first, _ = drawn
    assert (last.slew_interval, last.load_interval) == (len(SLEWS) - 2, len(LOADS) - 2)
    assert first.slew_interval == 0


def test_an_index_of_two_points_still_gives_three_distinct_points():
    drawn = points.draw_points([0.01, 1.5], [0.0005, 0.28], 417)
    assert len({(point.slew, point.load) for point in drawn}) == 3
    assert all(0.01 < point.slew < 1.5 and 0.0005 < point.load < 0.28 for point in drawn)


@pytest.mark.parametrize("slews, loads", [([0.01], LOADS), (SLEWS, [0.28]), ([], LOADS)])
def test_an_index_of_one_point_fails_by_name(slews, loads):
    with pytest.raises(points.ShortIndex):
        points.draw_points(slews, loads, 417)


@pytest.mark.parametrize("slews", [[0.01, 0.01, 1.5], [1.5, 0.01], [0.01, float("nan")]])
def test_an_unordered_index_fails(slews):
    with pytest.raises(points.UnorderedIndex):
        points.draw_points(slews, LOADS, 417)
