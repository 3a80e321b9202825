"""Constraint search on made-up outcomes"""

import math

import pytest

from opvert.cells import bisection

RESOLUTION = bisection.RESOLUTION_NS


def passes_from(limit, probes=None):
    def outcome(value):
        if probes is not None:
            probes.append(value)
        return value >= limit
    return outcome


def check_bracket(result, limit):
    # the limit lies between the last failing and the least passing probe, 1 ps apart at most
    assert result.failing < limit <= result.limit
    assert result.limit - result.failing <= RESOLUTION


@pytest.mark.parametrize("limit", [0.3137, -0.4021, 0.0004, -1.9995])
def test_limit_inside_the_window(limit):
    print(f"limit {limit} ns inside -2 ns to 2 ns")
    probes = []
    result = bisection.find_limit(passes_from(limit, probes), -2.0, 2.0)
    check_bracket(result, limit)
    assert result.doublings == 0
    assert probes[:2] == [-2.0, 2.0]

    # the step count follows from the width at 1 ps
    assert result.probes == 2 + math.ceil(math.log2(4.0 / RESOLUTION))


def test_one_probe_on_each_side_of_the_limit():
    limit = 0.25
    print("a probe 1 ps short of the found limit fails and the found limit passes")
    result = bisection.find_limit(passes_from(limit), -1.0, 1.0)
    outcome = passes_from(limit)
    assert outcome(result.limit)
    assert not outcome(result.limit - RESOLUTION)
    assert not outcome(result.failing)


@pytest.mark.parametrize("limit", [5.41, -4.85, 8.33])
def test_limit_outside_the_first_window_is_found_after_doubling(limit):
    print(f"limit {limit} ns outside -1 ns to 1 ns")
    result = bisection.find_limit(passes_from(limit), -1.0, 1.0)
    check_bracket(result, limit)
    assert result.doublings > 0
    assert result.low <= limit <= result.high


def test_each_doubling_doubles_the_window():
    print("a limit at 2.5 ns beyond 0 to 1 ns needs two doublings: 0 to 2 ns, then 0 to 4 ns")
    probes = []
    result = bisection.find_limit(passes_from(2.5, probes), 0.0, 1.0)
    assert probes[:4] == [0.0, 1.0, 2.0, 4.0]
    assert result.doublings == 2
    assert (result.low, result.high) == (0.0, 4.0)
    check_bracket(result, 2.5)


def test_limit_beyond_the_last_doubling_is_a_named_error():
    print("a limit of 40 ns beyond four doublings of -1 ns to 1 ns stops the search")
    with pytest.raises(bisection.LimitOutsideWindow, match="after 4 doublings"):
        bisection.find_limit(passes_from(40.0), -1.0, 1.0)
    with pytest.raises(bisection.LimitOutsideWindow, match="both ends pass"):
        bisection.find_limit(passes_from(-40.0), -1.0, 1.0)


def test_limit_at_the_last_doubling_is_found():
    print("a limit of 30.999 ns lies inside the fourth doubling of -1 ns to 1 ns (up to 31 ns), 31.001 ns beyond it")
    result = bisection.find_limit(passes_from(30.999), -1.0, 1.0)
    assert result.doublings == 4
    check_bracket(result, 30.999)
    with pytest.raises(bisection.LimitOutsideWindow):
        bisection.find_limit(passes_from(31.001), -1.0, 1.0)


def test_floor_that_passes_is_the_limit():
    print("a pulse search whose floor passes returns the floor")
    result = bisection.find_limit(passes_from(0.1), 0.5, 1.5, floor=0.5)
    assert result.at_floor
    assert result.limit == 0.5


def test_doubling_stops_at_the_floor():
    print("a limit just above the floor is found after the window reaches the floor")
    probes = []
    result = bisection.find_limit(passes_from(0.6, probes), 1.0, 2.0, floor=0.55)
    assert min(probes) == 0.55
    check_bracket(result, 0.6)


def test_outcome_that_falls_is_refused():
    print("an outcome that passes low and fails high is refused")
    with pytest.raises(bisection.SearchError, match="falls where it should rise"):
        bisection.find_limit(lambda value: value < 0.2, -1.0, 1.0)


@pytest.mark.parametrize("low, high, floor", [
    (1.0, -1.0, None), (0.5, 0.5, None), (float("nan"), 1.0, None), (-1.0, float("inf"), None), (0.2, 1.0, 0.3),
])
def test_bad_window_is_refused(low, high, floor):
    print(f"window {low} to {high} with floor {floor} is refused")
    with pytest.raises(bisection.BadWindow):
        bisection.find_limit(passes_from(0.0), low, high, floor=floor)


def test_probe_error_stops_the_search():
    print("an error in a probe is passed on, never taken as an outcome")

    def outcome(value):
        if value > 0:
            raise RuntimeError("ngspice stopped")
        return False
    with pytest.raises(RuntimeError, match="ngspice stopped"):
        bisection.find_limit(outcome, -1.0, 1.0)
