"""Comparison of result sets against their bounds"""

import dataclasses
import re

import numpy as np
import pytest

from opvert import compare
from opvert.devices import fit
from opvert.devices.fit import Fit

BOUNDS = compare.load_bounds()
PARAMETERS = compare.PARAMETERS


def fit_of(p300, a1=0.1, a2=0.05, se=(1e-5, 1e-4, 1e-4)):
    return Fit(p300, a1, a2, *se, points=8)


def device(vth=0.6, ss=80.0, slope_factor=1.3, mu0=300.0, theta=0.1):
    # a number is a P300, a Fit or None stands as given
    given = {"vth": vth, "ss": ss, "slope_factor": slope_factor, "mu0": mu0, "theta": theta}
    return {p: fit_of(v) if isinstance(v, float) else v for p, v in given.items()}


FIT_TEMPERATURES = (-40.0, -15.0, 0.0, 25.0, 55.0, 85.0, 100.0, 125.0)
UNSEEN_TEMPERATURES = (-30.0, 10.0, 40.0, 70.0, 110.0)


def result_set(name="a", **devices):
    return compare.ResultSet(name, f"{name}.txt", devices, 1.8, FIT_TEMPERATURES, UNSEEN_TEMPERATURES)


def moved(a, b):
    return [(m.device, m.parameter, m.quantity) for m in compare.compare(a, b, BOUNDS)]


@pytest.mark.parametrize("order", ["A first", "B first"])
@pytest.mark.parametrize("change, first, second", [
    ({"vdd": 1.6}, "1.8 V and 1.6 V", "1.6 V and 1.8 V"),
    ({"vdd": 1.8 * (1 + 2e-6)}, "1.8 V and 1.8 V", "1.8 V and 1.8 V"),
    ({"fit_temperatures": FIT_TEMPERATURES[:-1] + (120.0,)},
     "fit temperatures -40 -15 0 25 55 85 100 125 C and -40 -15 0 25 55 85 100 120 C",
     "fit temperatures -40 -15 0 25 55 85 100 120 C and -40 -15 0 25 55 85 100 125 C"),
    ({"fit_temperatures": FIT_TEMPERATURES[1:]},
     "fit temperatures -40 -15 0 25 55 85 100 125 C and -15 0 25 55 85 100 125 C",
     "fit temperatures -15 0 25 55 85 100 125 C and -40 -15 0 25 55 85 100 125 C"),
    ({"unseen_temperatures": UNSEEN_TEMPERATURES + (120.0,)},
     "unseen temperatures -30 10 40 70 110 C and -30 10 40 70 110 120 C",
     "unseen temperatures -30 10 40 70 110 120 C and -30 10 40 70 110 C"),
], ids=["supply", "supply by 2 ppm", "fit temperature moved", "fit temperature dropped", "unseen temperature added"])
def test_other_supply_or_temperatures_are_refused(change, first, second, order):
    print(f"two device result sets measured with {change} apart are refused by name, {order}")
    a = result_set("a", nfet=device())
    b = dataclasses.replace(result_set("b", nfet=device()), **change)
    words = f"a.txt and b.txt were measured at {first}"
    if order == "B first":
        a, b, words = b, a, f"b.txt and a.txt were measured at {second}"
    with pytest.raises(compare.MeasurementPointsDiffer, match=f"^{re.escape(words)}$"):
        compare.compare(a, b, BOUNDS)


@pytest.mark.parametrize("change", [
    {"vdd": 1.8 * (1 + 5e-7)},
    {"fit_temperatures": tuple(reversed(FIT_TEMPERATURES)), "unseen_temperatures": tuple(reversed(UNSEEN_TEMPERATURES))},
], ids=["supply within 1 ppm", "temperatures in another order"])
def test_equal_conditions_still_compare(change):
    print(f"two device result sets with {change}: the same conditions, compared in both orders")
    a = result_set("a", nfet=device())
    b = dataclasses.replace(result_set("b", nfet=device(vth=0.61)), **change)
    expected = sorted([("nfet", "vth", "p300")] + [("nfet", "vth", f"curve at {t} C") for t in ("-40", "27", "125")])
    assert sorted(moved(a, b)) == sorted(moved(b, a)) == expected


def test_bounds_file_holds_every_kind_with_a_reason():
    print("opvert/bounds.toml: one entry per parameter and kind, each with its reason")
    assert set(BOUNDS) == {(p, k) for p in PARAMETERS for k in compare.BOUND_KINDS}
    assert all(len(bound.reason.split()) >= 5 for bound in BOUNDS.values())


def test_same_result_set_moves_nothing():
    print("a result set against itself")
    a = result_set(nfet=device(), pfet=device(vth=-0.8))
    assert moved(a, a) == []


@pytest.mark.parametrize("shift, expected", [(0.00099, 0), (0.00101, 4)], ids=["inside", "past"])
def test_vth_p300_at_its_fixed_bound(shift, expected):
    print(f"VTH P300 moved by {shift * 1e3:g} mV against a 1 mV bound")
    a = result_set(nfet=device())
    b = result_set(nfet=device(vth=0.6 + shift))

    # a shift of P300 shifts the curve at -40, 27 and 125 C by as much
    assert len(moved(a, b)) == expected
    if expected:
        assert ("nfet", "vth", "p300") in moved(a, b)


@pytest.mark.parametrize("ratio, expected", [(1.0201, 0), (1.0203, 4)], ids=["inside", "past"])
def test_mu0_p300_at_its_relative_bound(ratio, expected):
    print(f"mu0 P300 in the ratio {ratio} against 2 % of the mean magnitude, both orders")
    low, high = 300.0, 300.0 * ratio
    a = result_set(nfet=device(mu0=low))
    b = result_set(nfet=device(mu0=high))

    # the bound is reached at a ratio of 1.0202, where 6.06 is 2 % of the mean 303.03
    assert len(moved(a, b)) == expected
    assert len(moved(b, a)) == expected


def collinear_pair(delta, se):
    # a1 up and a2 down by the same amount moves the VTH curve by under 0.05 delta
    a = result_set(nfet=device(vth=fit_of(0.6, 0.1, 0.05, (1e-5, se, se))))
    b = result_set(nfet=device(vth=fit_of(0.6, 0.1 + delta, 0.05 - delta, (1e-5, se, se))))
    return a, b


@pytest.mark.parametrize("delta, expected", [(0.0084, 0), (0.0086, 2)], ids=["inside", "past"])
def test_terms_at_three_combined_standard_errors(delta, expected):
    print(f"a1 and a2 moved by {delta} V against 3 x sqrt(2) x 2 mV = 8.49 mV")
    a, b = collinear_pair(delta, 0.002)
    found = moved(a, b)
    assert len(found) == expected
    assert all(quantity in ("a1", "a2") for _, _, quantity in found)


@pytest.mark.parametrize("delta, expected", [(0.0029, 0), (0.0031, 2)], ids=["inside", "past"])
def test_terms_at_their_floor(delta, expected):
    print(f"a1 and a2 with standard errors of 0.1 mV moved by {delta * 1e3:g} mV against the 3 mV floor")
    a, b = collinear_pair(delta, 1e-4)
    assert len(moved(a, b)) == expected


def test_unequal_moves_are_listed_worst_first_in_both_orders():
    print("two devices moved by 5 mV and 2 mV, in either order and either direction")
    a = result_set(first=device(), second=device())
    for big, small in (("first", "second"), ("second", "first")):
        b = result_set(**{big: device(vth=0.605), small: device(vth=0.602)})
        for left, right in ((a, b), (b, a)):
            moves = compare.compare(left, right, BOUNDS)
            assert moves[0].device == big
            assert moves[-1].device == small
            assert moves[0].excess() > moves[-1].excess()


def test_device_on_one_side_only_moves_every_parameter():
    print("a device present in A only, then in B only")
    a = result_set(nfet=device(), pfet=device(vth=-0.8))
    b = result_set(nfet=device())
    for left, right, side in ((a, b, "B"), (b, a, "A")):
        moves = compare.compare(left, right, BOUNDS)
        assert len(moves) == len(PARAMETERS)
        assert all(m.device == "pfet" and m.why == f"device missing in {side}" for m in moves)


def test_parameter_on_one_side_only_is_a_move():
    print("a parameter missing from one side")
    a = result_set(nfet=device())
    fits = device()
    del fits["theta"]
    b = result_set(nfet=fits)
    assert moved(a, b) == [("nfet", "theta", "fit")]
    assert moved(b, a) == [("nfet", "theta", "fit")]


def test_none_on_one_side_changes_kind():
    print("a failed fit on one side, then on both")
    a = result_set(nfet=device())
    b = result_set(nfet=device(ss=None))
    for left, right, side in ((a, b, "B"), (b, a, "A")):
        moves = compare.compare(left, right, BOUNDS)
        assert [(m.parameter, m.why) for m in moves] == [("ss", f"no fit in {side}")]
        assert moves[0].bound is None
    assert moved(b, b) == []


def test_move_lists_both_values_and_the_bound():
    print("the printed line of a move")
    a = result_set(nfet=device())
    b = result_set(nfet=device(vth=0.61))
    p300 = [m for m in compare.compare(a, b, BOUNDS) if m.quantity == "p300"][0]
    line = compare.format_move(p300)
    assert line.startswith("nfet vth p300: ")
    assert "A 0.6" in line and "B 0.61" in line and "bound 0.001 V" in line


def test_move_without_bound_lists_its_reason():
    print("the printed line of a move without a bound")
    move = compare.Move("nfet", "theta", "fit", None, None, None, "", "parameter missing in B")
    assert compare.format_move(move) == "nfet theta fit: parameter missing in B"


def test_compared_moves_without_bound_list_their_reason():
    print("the printed lines of a device, a parameter and a fit missing from B")
    fits = device(ss=None)
    del fits["theta"]
    a = result_set(nfet=device(), pfet=device(vth=-0.8))
    b = result_set(nfet=fits)
    lines = sorted(compare.format_move(m) for m in compare.compare(a, b, BOUNDS))
    assert lines == sorted([
        "nfet ss fit: no fit in B",
        "nfet theta fit: parameter missing in B",
    ] + [f"pfet {parameter} device: device missing in B" for parameter in PARAMETERS])


@pytest.mark.parametrize("text, message", [
    ("", "no bounds for vth"),
    ('[vth.p300]\nabsolute = 0.001\nreason = "a reason that is long enough"\n', "no bound for vth.curve"),
    ('[vth.p300]\nabsolute = 0.001\nrelative = 0.02\nreason = "a reason that is long enough"\n', "exactly one"),
    ('[vth.p300]\nabsolute = 0.001\n', "no written reason"),
    ('[vth.p300]\nabsolute = -1\nreason = "a reason that is long enough"\n', "positive"),
    ("[vth.p300\n", "not valid TOML"),
], ids=["empty", "missing kind", "two bounds", "no reason", "negative", "garbled"])
def test_garbled_bounds_fail(tmp_path, text, message):
    print(f"a bounds file that must be refused: {message}")
    path = tmp_path / "bounds.toml"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.load_bounds(path)


def test_missing_bounds_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="does not exist"):
        compare.load_bounds(tmp_path / "absent.toml")


def boundary_move(bound, value, factor, sign=1):
    # the move from value that lands at factor times the bound, for an absolute or a mean-relative bound
    if bound.absolute is not None:
        return factor * bound.absolute
    relative = factor * bound.relative
    return 2 * relative * abs(value) / (2 - sign * relative)


PLAIN = {"vth": 0.6, "ss": 80.0, "slope_factor": 1.3, "mu0": 300.0, "theta": 0.1}


@pytest.mark.parametrize("factor, expected", [(0.999, 0), (1.001, 4)], ids=["inside", "past"])
@pytest.mark.parametrize("parameter", PARAMETERS)
def test_p300_bound_of_every_parameter(parameter, factor, expected):
    print(f"{parameter} P300 moved up and down to {factor} of its bound, with a flat curve")
    value = PLAIN[parameter]
    a = result_set(nfet=device(**{parameter: fit_of(value, 0.0, 0.0)}))
    for sign in (1, -1):
        # with a1 = a2 = 0 the curve at -40, 27 and 125 C moves with P300
        shift = boundary_move(BOUNDS[parameter, "p300"], value, factor, sign)
        b = result_set(nfet=device(**{parameter: fit_of(value + sign * shift, 0.0, 0.0)}))
        assert len(moved(a, b)) == expected
        assert len(moved(b, a)) == expected


@pytest.mark.parametrize("factor, expected", [(0.999, []), (1.001, ["curve at 125 C"])], ids=["inside", "past"])
@pytest.mark.parametrize("parameter", PARAMETERS)
def test_curve_bound_of_every_parameter(parameter, factor, expected):
    print(f"{parameter} curve at 125 C moved to {factor} of its bound through a2 alone")
    value = PLAIN[parameter]
    wide = (1e-5, 1e3, 1e3)
    a = fit_of(value, 0.0, 0.0, wide)

    # a2 alone moves the curve most at 125 C, where 1 - T/300 is -0.3272
    at_125 = float(fit.basis([125.0])[0, 2])
    move = boundary_move(BOUNDS[parameter, "curve"], value, factor)
    b = fit_of(value, 0.0, move / at_125, wide)
    found = moved(result_set(nfet=device(**{parameter: a})), result_set(nfet=device(**{parameter: b})))
    assert [quantity for _, _, quantity in found] == expected


@pytest.mark.parametrize("factor, expected", [(0.999, 0), (1.001, 2)], ids=["inside", "past"])
@pytest.mark.parametrize("parameter", PARAMETERS)
def test_terms_floor_of_every_parameter(parameter, factor, expected):
    print(f"{parameter} a1 up and a2 down by {factor} of the floor, with standard errors of zero")
    value = PLAIN[parameter]
    delta = factor * BOUNDS[parameter, "terms"].floor
    a = fit_of(value, 0.1, 0.05, (0.0, 0.0, 0.0))
    b = fit_of(value, 0.1 + delta, 0.05 - delta, (0.0, 0.0, 0.0))
    found = moved(result_set(nfet=device(**{parameter: a})), result_set(nfet=device(**{parameter: b})))
    assert sorted(quantity for _, _, quantity in found) == ["a1", "a2"][:expected]


@pytest.mark.parametrize("parameter", ["vth", "theta"])
def test_absolute_floor_keeps_the_curve_within_its_bound(parameter):
    print(f"{parameter}: either term alone changed by its floor moves the curve by at most its bound")
    celsius = np.linspace(-40.0, 125.0, 166)
    largest = float(np.max(np.abs(fit.basis(celsius)[:, 1:])))
    # by hand: 1 - T/300 at 125 C is 1 - 398.15/300 = -0.32717, the largest of both functions
    assert largest == pytest.approx(0.32717, abs=1e-5)
    assert BOUNDS[parameter, "terms"].floor * largest <= BOUNDS[parameter, "curve"].absolute
