"""Inversion detector: turns, slope and worst case"""

import numpy as np
import pytest

from opvert.inversion.detect import DetectionError, detect
from opvert.inversion.model import FLAT, NONE, PEAK, SWEEP_TEMPERATURES, TROUGH, TURNS, Turn

SWEEP = np.array(SWEEP_TEMPERATURES)
REPEATABILITY = 0.1
THREE = [-40.0, 42.5, 125.0]
EXACT_REPEATABILITY = 0.125
EXACT_THRESHOLD = 0.625
LEAST = 2.0 ** -12


def mirrored(celsius):
    # map each temperature onto its mirror within -40 C to 125 C
    return -40.0 + 125.0 - celsius


def sweep(delays, order):
    return SWEEP, (delays if order == "as swept" else delays[::-1])


@pytest.mark.parametrize("order", ["as swept", "mirrored"])
@pytest.mark.parametrize("shape", [PEAK, TROUGH])
def test_peak_and_trough_in_both_orders(shape, order):
    bowl = 0.01 * (SWEEP - 37.3) ** 2
    celsius, delays = sweep(300.0 - bowl if shape == PEAK else 200.0 + bowl, order)
    found = detect(celsius, delays, REPEATABILITY)
    turn = 37.3 if order == "as swept" else mirrored(37.3)

    # the far end (125 C, 87.7 K from the turn) is lower than -40 C on the peak and higher on the trough
    slope = {(PEAK, "as swept"): -1, (PEAK, "mirrored"): 1, (TROUGH, "as swept"): 1, (TROUGH, "mirrored"): -1}
    worst = {PEAK: turn, TROUGH: 125.0 if order == "as swept" else -40.0}
    assert (found.kind, found.slope) == (TURNS, slope[shape, order])
    assert found.turns == (Turn(pytest.approx(turn, abs=1e-9), shape),)
    assert found.worst_celsius == pytest.approx(worst[shape], abs=1e-9)
    assert found.worst_resolved
    assert found.slope_bound_ps_per_k is None


@pytest.mark.parametrize("order, slope, worst", [("as swept", 1, 125.0), ("mirrored", -1, -40.0)])
def test_monotonic_curve_in_both_orders(order, slope, worst):
    celsius, delays = sweep(100.0 + 0.3 * (SWEEP + 40.0), order)
    found = detect(celsius, delays, REPEATABILITY)
    assert (found.kind, found.slope, found.turns) == (NONE, slope, ())
    assert (found.worst_celsius, found.worst_resolved) == (worst, True)
    assert found.span_ps == pytest.approx(0.3 * 165.0)
    assert found.threshold_ps == pytest.approx(0.5)


def test_worst_case_is_the_largest_delay_not_the_smallest():
    # guard the max/min choice: the largest delay is at -40 C and the smallest at 125 C
    delays = 150.0 - 0.2 * (SWEEP + 40.0)
    found = detect(SWEEP, delays, REPEATABILITY)
    assert found.worst_celsius == -40.0
    assert found.worst_resolved
    assert (found.kind, found.slope) == (NONE, -1)


@pytest.mark.parametrize("order", ["as swept", "mirrored"])
def test_steep_arc_with_small_turn_near_one_end_keeps_its_slope(order):
    # A 20 ps parabolic fall from a peak at -30 C leaves -40 C only 0.083 ps below the peak, under
    # the 0.5 ps threshold, so the peak has no lower sample on its outer side and is dropped.
    celsius, delays = sweep(300.0 - 20.0 * ((SWEEP + 30.0) / 155.0) ** 2, order)
    found = detect(celsius, delays, REPEATABILITY)
    assert (found.kind, found.slope, found.turns) == (NONE, -1 if order == "as swept" else 1, ())
    assert found.span_ps == pytest.approx(20.0)

    # The largest sample is the peak, refined to exactly -30 C (or 115 C mirrored) by the parabola.
    # Its band of 0.5 ps reaches from -40 C to -10 C (20 ps ((T + 30) / 155)^2 < 0.5 ps for
    # T < -5.5 C) in one run with no dip, so no rival maximum exists and the worst case is resolved.
    assert found.worst_celsius == pytest.approx(-30.0 if order == "as swept" else 115.0, abs=1e-9)
    assert found.worst_resolved


def test_flat_curve_with_noise():
    rng = np.random.default_rng(130)
    delays = 100.0 + rng.normal(0.0, 0.01, SWEEP.size)
    found = detect(SWEEP, delays, REPEATABILITY)
    assert found.span_ps < 0.1
    assert (found.kind, found.slope, found.turns, found.worst_resolved) == (FLAT, 0, (), False)
    assert found.worst_celsius == SWEEP[np.argmax(delays)]
    assert found.slope_bound_ps_per_k == pytest.approx(0.5 / 165.0)


@pytest.mark.parametrize("order", ["as swept", "mirrored"])
@pytest.mark.parametrize("span, kind", [(EXACT_THRESHOLD, NONE), (EXACT_THRESHOLD - LEAST, FLAT)])
def test_flat_rule_at_the_threshold(span, kind, order):
    # a span exactly at the threshold is not flat, and a span just below it is
    delays = [100.0, 100.25, 100.0 + span]
    if order == "mirrored":
        delays = delays[::-1]
    found = detect(THREE, delays, EXACT_REPEATABILITY)
    assert found.threshold_ps == EXACT_THRESHOLD
    assert found.span_ps == span
    assert found.kind == kind
    if kind == FLAT:
        assert (found.slope, found.worst_resolved) == (0, False)
        assert found.slope_bound_ps_per_k == EXACT_THRESHOLD / 165.0
    else:
        assert found.slope == (1 if order == "as swept" else -1)
        assert found.slope_bound_ps_per_k is None


def test_constant_delay_at_zero_repeatability_is_flat():
    found = detect(THREE, [100.0, 100.0, 100.0], 0.0)
    assert (found.kind, found.slope, found.threshold_ps, found.slope_bound_ps_per_k) == (FLAT, 0, 0.0, 0.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("order", ["as swept", "mirrored"])
def test_turn_acceptance_at_the_threshold(sign, order):
    # a peak (or a trough, negated) with both sides exactly one threshold lower is accepted
    met = [0.0, EXACT_THRESHOLD, 0.0]
    found = detect(THREE, [100.0 + sign * value for value in met], EXACT_REPEATABILITY)
    assert (found.kind, found.turns) == (TURNS, (Turn(42.5, PEAK if sign > 0 else TROUGH),))

    # one side just short of the threshold drops the turn and keeps the overall slope
    missed = [0.0, EXACT_THRESHOLD, LEAST]
    if order == "mirrored":
        missed = missed[::-1]
    found = detect(THREE, [100.0 + sign * value for value in missed], EXACT_REPEATABILITY)
    assert (found.kind, found.turns) == (NONE, ())
    assert found.slope == sign * (1 if order == "as swept" else -1)


def test_inversion_temperature_against_hand_calculation():
    # a trough at 37.3 C sampled every 5 K: 200 ps + 0.01 ps/K^2 (T - 37.3)^2
    delays = 200.0 + 0.01 * (SWEEP - 37.3) ** 2
    found = detect(SWEEP, delays, REPEATABILITY)

    # The least sample is 35 C. Its neighbours give 200.5329, 200.0529 and 200.0729 ps at 30, 35 and
    # 40 C, and the vertex is 35 + 5 (0.5329 - 0.0729) / (2 (0.5329 - 2 x 0.0529 + 0.0729))
    # = 35 + 5 x 0.46 / 1.0 = 37.3 C.
    vertex = 35.0 + 5.0 * (0.5329 - 0.0729) / (2.0 * (0.5329 - 2.0 * 0.0529 + 0.0729))
    assert vertex == pytest.approx(37.3, abs=1e-12)
    assert found.turns == (Turn(pytest.approx(vertex, abs=1e-9), TROUGH),)


def test_inversion_temperature_on_uneven_steps():
    # refine an exact parabola sampled unevenly around its trough at 12 C
    celsius = [-40.0, 0.0, 10.0, 25.0, 125.0]
    delays = [100.0 + 0.01 * (t - 12.0) ** 2 for t in celsius]
    found = detect(celsius, delays, REPEATABILITY)
    assert found.turns == (Turn(pytest.approx(12.0, abs=1e-9), TROUGH),)


def test_turns_alternate_in_increasing_temperature():
    delays = 100.0 + 5.0 * np.cos(2.0 * np.pi * SWEEP / 100.0)
    found = detect(SWEEP, delays, REPEATABILITY)
    assert found.kind == TURNS
    assert [turn.kind for turn in found.turns] == [PEAK, TROUGH, PEAK]
    assert [turn.celsius for turn in found.turns] == pytest.approx([0.0, 50.0, 100.0], abs=1e-9)

    # two equal peaks are rivals, so the worst case is not resolved
    assert not found.worst_resolved


@pytest.mark.parametrize("order", ["as swept", "mirrored"])
@pytest.mark.parametrize("trough, resolved", [(42.0, False), (30.0, True)])
def test_worst_case_resolved_against_a_rival_end(trough, resolved, order):
    # The ends rise from a dip: 6.724 and 6.889 ps above it are within the 0.5 ps threshold and
    # rivals, while 4.9 and 9.025 ps are 4.1 ps apart and the higher end is resolved.
    celsius, delays = sweep(100.0 + 0.001 * (SWEEP - trough) ** 2, order)
    found = detect(celsius, delays, REPEATABILITY)
    assert found.worst_celsius == (125.0 if order == "as swept" else -40.0)
    assert found.worst_resolved == resolved


@pytest.mark.parametrize("order", ["as swept", "mirrored"])
@pytest.mark.parametrize("rival, resolved", [(101.25 - EXACT_THRESHOLD, True),
                                             (101.25 - EXACT_THRESHOLD + LEAST, False)])
def test_worst_case_resolution_at_the_threshold(rival, resolved, order):
    # a rival exactly one threshold below the worst case leaves it resolved, and one just above does not
    delays = [rival, 99.0, 101.25]
    if order == "mirrored":
        delays = delays[::-1]
    found = detect(THREE, delays, EXACT_REPEATABILITY)
    assert found.worst_celsius == (125.0 if order == "as swept" else -40.0)
    assert found.worst_resolved == resolved


@pytest.mark.parametrize("delays, slope", [
    ([5.0, 8.0, 2.0, 5.0], -1),
    ([5.0, 2.0, 8.0, 5.0], 1),
    ([-5.0, -8.0, -2.0, -5.0], 1),
])
def test_equal_ends_take_the_least_squares_slope(delays, slope):
    # the threshold of 5 ps leaves no turn in a span of 6 ps, and the ends are equal
    found = detect([-40.0, 15.0, 70.0, 125.0], delays, 1.0)
    assert (found.kind, found.turns, found.slope) == (NONE, (), slope)


def test_equal_ends_and_level_least_squares_line_give_no_sign():
    # the least-squares numerator -3 x 6 - (-5) + 1 + 3 x 4 is exactly zero
    found = detect([-40.0, -7.0, 26.0, 59.0, 92.0, 125.0], [0.0, 6.0, -5.0, 1.0, 4.0, 0.0], 10.0, factor=1.0)
    assert (found.kind, found.turns, found.slope) == (NONE, (), 0)


@pytest.mark.parametrize("celsius, delays, repeatability, factor, words", [
    ([-40.0, 125.0], [1.0, 2.0], 0.1, 5.0, "at least three temperatures, got 2"),
    ([], [], 0.1, 5.0, "at least three temperatures, got 0"),
    ([-40.0, 25.0, 25.0], [1.0, 2.0, 3.0], 0.1, 5.0, r"strictly increasing \(25 then 25 at samples 1 and 2\)"),
    ([125.0, 25.0, -40.0], [1.0, 2.0, 3.0], 0.1, 5.0, "strictly increasing"),
    ([-40.0, float("nan"), 125.0], [1.0, 2.0, 3.0], 0.1, 5.0, r"celsius must be finite \(nan at sample 1\)"),
    (THREE, [1.0, float("inf"), 3.0], 0.1, 5.0, r"delays_ps must be finite \(inf at sample 1\)"),
    (THREE, [1.0, 2.0], 0.1, 5.0, "delays_ps holds 2 values for 3 temperatures"),
    (None, [1.0, 2.0, 3.0], 0.1, 5.0, "celsius must be a sequence of numbers"),
    (THREE, None, 0.1, 5.0, "delays_ps must be a sequence of numbers"),
    (THREE, ["1", "2", "3"], 0.1, 5.0, "delays_ps must be a sequence of numbers"),
    (THREE, [1.0, None, 3.0], 0.1, 5.0, "delays_ps must be a sequence of numbers"),
    ([[-40.0, 42.5, 125.0]], [[1.0, 2.0, 3.0]], 0.1, 5.0, "celsius must be a sequence of numbers"),
    (THREE, [1.0, 2.0, 3.0], -0.1, 5.0, "repeatability_ps must be a finite number at or above zero"),
    (THREE, [1.0, 2.0, 3.0], float("nan"), 5.0, "repeatability_ps must be a finite number"),
    (THREE, [1.0, 2.0, 3.0], None, 5.0, "repeatability_ps must be a finite number"),
    (THREE, [1.0, 2.0, 3.0], True, 5.0, "repeatability_ps must be a finite number"),
    (THREE, [1.0, 2.0, 3.0], 0.1, -5.0, "factor must be a finite number at or above zero"),
])
def test_missing_or_garbled_input_is_refused(celsius, delays, repeatability, factor, words):
    with pytest.raises(DetectionError, match=words):
        detect(celsius, delays, repeatability, factor)
