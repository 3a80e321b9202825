"""Replay errors and their worst case"""

import math

import pytest

from opvert.devices.fit import Fit
from opvert.devices.replay import replay_error, worst_of


def flat(value):
    return Fit(p300=value, a1=0.0, a2=0.0, p300_se=0.0, a1_se=0.0, a2_se=0.0, points=8)


def test_vth_error_in_absolute_mv():
    assert replay_error("vth", flat(0.600), {10.0: 0.6005, 40.0: 0.5988}) == pytest.approx(1.2, rel=1e-9)


def test_ss_error_in_percent_of_extracted():
    # |80 - 82| / 82 = 2.439 %
    assert replay_error("ss", flat(80.0), {10.0: 82.0}) == pytest.approx(200 / 82, rel=1e-9)


def test_theta_error_absolute():
    assert replay_error("theta", flat(0.004), {10.0: -0.003}) == pytest.approx(0.007, rel=1e-9)


def just_off(fitted, bound, relative, scale):
    # extracted values whose error sits 0.1 % of the bound inside and outside it
    result = {}
    for name, factor in (("inside", 0.999), ("outside", 1.001)):
        error = bound * factor / scale
        result[name] = fitted / (1 - error) if relative else fitted + error
    return result


@pytest.mark.parametrize("parameter, fitted, bound, relative, scale", [
    ("vth", 0.6, 1.0, False, 1e3),
    ("ss", 80.0, 2.0, True, 100.0),
    ("slope_factor", 1.4, 2.0, True, 100.0),
    ("mu0", 300.0, 2.0, True, 100.0),
    ("theta", 0.12, 0.01, False, 1.0),
])
def test_locked_bounds(parameter, fitted, bound, relative, scale):
    values = just_off(fitted, bound, relative, scale)
    assert replay_error(parameter, flat(fitted), {10.0: values["inside"]}) < bound
    assert replay_error(parameter, flat(fitted), {10.0: values["outside"]}) > bound


def test_no_fit_or_no_points_is_nan():
    assert math.isnan(replay_error("vth", None, {10.0: 0.6}))
    assert math.isnan(replay_error("vth", flat(0.6), {}))


def test_nan_extracted_value_is_nan():
    assert math.isnan(replay_error("vth", flat(0.6), {10.0: math.nan, 40.0: 0.6}))


@pytest.mark.parametrize("values", [[0.3, 0.8], [0.8, 0.3]])
def test_worst_of_unequal_values(values):
    assert worst_of(values) == 0.8


@pytest.mark.parametrize("values", [[math.nan, 0.3], [0.3, math.nan], []])
def test_worst_of_nan_or_nothing_is_nan(values):
    assert math.isnan(worst_of(values))
