"""Extraction on synthetic curves"""

import math

import numpy as np
import pytest

from opvert.devices import extract

VDS = 0.05
STEP = 0.005
LEAKAGE = 1e-9


def gm_bump(vgs, centre, height, rise_width, fall_width):
    # gm = height (1 - (s/w)^2) with s = vgs - centre, w = rise_width below the centre
    # and fall_width above it, and zero beyond; the current is its integral
    def area(s, width):
        s = np.clip(s, -width, width)
        return height * ((s + width) - (s ** 3 + width ** 3) / (3 * width ** 2))

    offset = np.asarray(vgs, dtype=float) - centre
    below = area(np.minimum(offset, 0.0), rise_width)
    above = area(np.maximum(offset, 0.0), fall_width) - area(0.0, fall_width)
    return below + above


def sweep_grid(first=-0.4, last=1.8, shift=0.0):
    count = int(round((last - first) / STEP)) + 1
    return first + shift + STEP * np.arange(count)


def exponential(vgs, floor, current, at, swing):
    return floor + current * 10 ** ((vgs - at) / swing)


# threshold voltage

def test_vth_of_known_gm_peak():
    # hand calculation: I(0.9) = 1e-9 + 2/3 * 2e-4 * 0.3 = 4.0001e-5 A,
    # VTH = 0.9 - 4.0001e-5 / 2e-4 - 0.05 / 2 = 0.674995 V
    vgs = sweep_grid()
    current = LEAKAGE + gm_bump(vgs, 0.9, 2e-4, 0.3, 0.6)
    threshold = extract.threshold_voltage(vgs, current, VDS)
    assert threshold.vth == pytest.approx(0.674995, abs=5e-5)
    assert threshold.vgs_peak == pytest.approx(0.9, abs=STEP)


def test_vth_does_not_step_with_grid():
    results = []
    for shift in (0.0, STEP / 2):
        vgs = sweep_grid(shift=shift)
        current = LEAKAGE + gm_bump(vgs, 0.9, 2e-4, 0.3, 0.6)
        results.append(extract.threshold_voltage(vgs, current, VDS).vth)
    assert results[0] == pytest.approx(results[1], abs=5e-5)
    assert results[1] == pytest.approx(0.674995, abs=5e-5)


def grid_with_peak_at(index, centre, count=200):
    position = index if index >= 0 else count + index
    return centre + STEP * (np.arange(count) - position)


BOTTOM_EDGE_MISS = ("with its peak on the second sample this curve rises by only a factor of about three "
                    "over the sweep, and threshold_voltage refuses a curve that does not rise by a decade")


@pytest.mark.parametrize("index, rise_width, fall_width", [
    pytest.param(1, 0.3, 0.6, id="second-steep-rise",
                 marks=pytest.mark.xfail(strict=True, reason=BOTTOM_EDGE_MISS)),
    pytest.param(-2, 0.3, 0.6, id="second-to-last-steep-rise"),
    pytest.param(1, 0.6, 0.3, id="second-steep-fall",
                 marks=pytest.mark.xfail(strict=True, reason=BOTTOM_EDGE_MISS)),
    pytest.param(-2, 0.6, 0.3, id="second-to-last-steep-fall"),
])
def test_gm_peak_just_inside_sweep(index, rise_width, fall_width):
    centre, height = 0.9, 2e-4
    vgs = grid_with_peak_at(index, centre)
    current = LEAKAGE + gm_bump(vgs, centre, height, rise_width, fall_width)
    expected = centre - (LEAKAGE + 2 / 3 * height * rise_width) / height - VDS / 2
    threshold = extract.threshold_voltage(vgs, current, VDS)
    assert threshold.vth == pytest.approx(expected, abs=1e-4)


def test_gm_peak_beyond_last_sample_raises():
    vgs = grid_with_peak_at(200, 0.9)
    current = LEAKAGE + gm_bump(vgs, 0.9, 2e-4, 0.3, 0.6)
    with pytest.raises(extract.ExtractionError) as caught:
        extract.threshold_voltage(vgs, current, VDS)
    assert caught.value.parameter == "vth"


@pytest.mark.parametrize("first_height, second_height", [(3e-4, 2e-4), (2e-4, 3e-4)])
def test_higher_of_two_gm_peaks_is_taken(first_height, second_height):
    width = 0.2
    vgs = sweep_grid()
    current = LEAKAGE + gm_bump(vgs, 0.5, first_height, width, width) + gm_bump(vgs, 1.2, second_height, width, width)

    # expect the tangent of the higher bump, below which lies the whole lower bump
    if first_height > second_height:
        centre, height, below = 0.5, first_height, 0.0
    else:
        centre, height, below = 1.2, second_height, 4 / 3 * first_height * width

    # central differences read a parabolic gm low by STEP^2 / (3 width^2) at its vertex
    sampled = height * (1 - STEP ** 2 / (3 * width ** 2))
    expected = centre - (LEAKAGE + below + 2 / 3 * height * width) / sampled - VDS / 2

    threshold = extract.threshold_voltage(vgs, current, VDS)
    assert threshold.vgs_peak == pytest.approx(centre, abs=STEP)
    assert threshold.vth == pytest.approx(expected, abs=5e-5)


# subthreshold swing

def test_ss_of_exponential_on_floor():
    vgs = sweep_grid()
    current = exponential(vgs, 1e-14, 1e-7, 0.6, 0.080)
    assert extract.subthreshold_swing(vgs, current, 0.6) == pytest.approx(0.080, rel=1e-5)


def two_slopes(vgs, lower_swing, upper_swing):
    knee = 0.3
    decades = np.where(vgs < knee, (vgs - knee) / lower_swing, (vgs - knee) / upper_swing)
    return 1e-15 + 1e-9 * 10 ** decades


@pytest.mark.parametrize("lower_swing, upper_swing", [(0.070, 0.090), (0.090, 0.070)])
def test_ss_takes_least_of_two_slopes(lower_swing, upper_swing):
    vgs = sweep_grid()
    current = two_slopes(vgs, lower_swing, upper_swing)
    assert extract.subthreshold_swing(vgs, current, 0.6) == pytest.approx(0.070, rel=1e-5)


def test_ss_without_decade_above_floor_raises():
    vgs = sweep_grid()
    current = exponential(vgs, 1e-12, 1e-12, 0.55, 0.080)
    with pytest.raises(extract.ExtractionError) as caught:
        extract.subthreshold_swing(vgs, current, 0.6)
    assert caught.value.parameter == "ss"


def window_curve(lowest_scale):
    # floor of 1 pA up to sample 20, then 8 samples a decade (80 mV/dec at 10 mV steps),
    # so samples 36 to 38 are the only ones from 100 times the floor up to VGS = 0.38 V
    vgs = 0.01 * np.arange(100)
    decades = np.maximum(np.arange(100) - 20, 0) / 8
    current = 1e-12 * 10 ** decades
    current[36] *= lowest_scale
    return vgs, current


@pytest.mark.parametrize("lowest_scale, vth_offset, passes", [
    (1 + 1e-6, 1e-6, True),
    (1 - 1e-6, 1e-6, False),
    (1 + 1e-6, -1e-6, False),
])
def test_ss_window_bounds(lowest_scale, vth_offset, passes):
    vgs, current = window_curve(lowest_scale)
    vth = vgs[38] + extract.WEAK_INVERSION_MARGIN + vth_offset
    if passes:
        assert extract.subthreshold_swing(vgs, current, vth) == pytest.approx(0.080, rel=1e-4)
        return
    with pytest.raises(extract.ExtractionError) as caught:
        extract.subthreshold_swing(vgs, current, vth)
    assert caught.value.parameter == "ss"


def test_slope_factor_at_25c():
    # UT = 1.380649e-23 * 298.15 / 1.602176634e-19 = 25.69258 mV,
    # n = 0.080 / (0.02569258 * ln 10) = 1.352280
    assert extract.slope_factor(0.080, 25.0) == pytest.approx(1.352280, rel=1e-6)


# free-carrier mobility

WIDTH, LENGTH = 5.0, 1.0
COX = 3.9 * 8.854e-12 / 4.148e-9


def mobility_curve(vgs, vth, mu0_cm2, theta):
    overdrive = np.maximum(vgs - vth, 0.0)
    strong = (WIDTH / LENGTH) * COX * overdrive * VDS * (mu0_cm2 * 1e-4) / (1 + theta * overdrive)
    return strong + 1e-12 * 10 ** ((vgs - vth) / 0.08) * (vgs <= vth)


def test_mobility_recovers_mu0_and_theta():
    vgs = sweep_grid()
    vth = 0.6 + STEP / 2
    current = mobility_curve(vgs, vth, 300.0, 0.12)
    mobility = extract.free_carrier_mobility(vgs, current, VDS, vth, WIDTH, LENGTH, COX)
    assert mobility.mu0 == pytest.approx(300.0, rel=1e-9)
    assert mobility.theta == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("last, passes", [(0.815, True), (0.810, False)])
def test_mobility_needs_three_points(last, passes):
    vgs = sweep_grid(last=last)
    vth = 0.6 + STEP / 2
    current = mobility_curve(vgs, vth, 300.0, 0.12)
    if passes:
        mobility = extract.free_carrier_mobility(vgs, current, VDS, vth, WIDTH, LENGTH, COX)
        assert mobility.points == 3
        return
    with pytest.raises(extract.ExtractionError) as caught:
        extract.free_carrier_mobility(vgs, current, VDS, vth, WIDTH, LENGTH, COX)
    assert caught.value.parameter == "mobility"


# garbled and missing input

def threshold_of(vgs, current):
    return extract.threshold_voltage(vgs, current, VDS)


def swing_of(vgs, current):
    return extract.subthreshold_swing(vgs, current, 0.6)


def mobility_of(vgs, current):
    return extract.free_carrier_mobility(vgs, current, VDS, 0.6, WIDTH, LENGTH, COX)


@pytest.mark.parametrize("function", [threshold_of, swing_of, mobility_of])
def test_non_monotonic_gate_raises(function):
    vgs = sweep_grid()
    current = LEAKAGE + gm_bump(vgs, 0.9, 2e-4, 0.3, 0.6)
    vgs[[100, 101]] = vgs[[101, 100]]
    with pytest.raises(extract.ExtractionError) as caught:
        function(vgs, current)
    assert caught.value.parameter == "curve"


def test_unequal_columns_raise():
    vgs = sweep_grid()
    current = LEAKAGE + gm_bump(vgs, 0.9, 2e-4, 0.3, 0.6)
    with pytest.raises(extract.ExtractionError) as caught:
        threshold_of(vgs, current[:-1])
    assert caught.value.parameter == "curve"


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_non_positive_current_in_ss_window_raises(value):
    vgs = sweep_grid()
    current = exponential(vgs, 1e-14, 1e-7, 0.6, 0.080)
    current[np.searchsorted(vgs, 0.3)] = value
    with pytest.raises(extract.ExtractionError) as caught:
        extract.subthreshold_swing(vgs, current, 0.6)
    assert caught.value.parameter == "ss"
    assert "not positive" in caught.value.reason


# A zero on the leakage floor gives log10 = -inf beside the window, which would return SS = 0,
# and a zero at the top end would be skipped, so each must be refused by name.
@pytest.mark.parametrize("position", ["first", "top"])
def test_zero_current_outside_ss_window_raises(position):
    vgs = sweep_grid()
    current = exponential(vgs, 1e-14, 1e-7, 0.6, 0.080)
    current[0 if position == "first" else -1] = 0.0
    with pytest.raises(extract.ExtractionError) as caught:
        extract.subthreshold_swing(vgs, current, 0.6)
    assert caught.value.parameter == "ss"
    assert "not positive" in caught.value.reason


@pytest.mark.parametrize("function", [
    threshold_of,
    swing_of,
    mobility_of,
])
def test_missing_current_value_raises(function):
    vgs = sweep_grid()
    current = mobility_curve(vgs, 0.6, 300.0, 0.12) + 1e-14
    current[np.searchsorted(vgs, 1.1)] = math.nan
    with pytest.raises(extract.ExtractionError):
        function(vgs, current)


def test_flat_curve_raises():
    vgs = np.arange(-0.4, 1.8, 0.005)
    current = np.full(len(vgs), 1e-13)
    with pytest.raises(extract.ExtractionError) as caught:
        extract.threshold_voltage(vgs, current, VDS)
    assert caught.value.parameter == "vth"


@pytest.mark.parametrize("rise, passes", [(10.01, True), (9.99, False)])
def test_vth_needs_a_decade_of_rise(rise, passes):
    # a logistic step steepest at 0.9 V, scaled so that its largest current is rise times its least
    vgs = sweep_grid()
    step = 1 / (1 + np.exp(-(vgs - 0.9) / 0.05))
    step = (step - step.min()) / (step.max() - step.min())
    current = 1e-6 * (1 + (rise - 1) * step)
    if passes:
        assert extract.threshold_voltage(vgs, current, VDS).vgs_peak == pytest.approx(0.9, abs=STEP)
        return
    with pytest.raises(extract.ExtractionError) as caught:
        extract.threshold_voltage(vgs, current, VDS)
    assert caught.value.parameter == "vth"
