"""Corner names and their limits"""

import pytest

from opvert.cells import corners
from opvert.cells.corners import CornerError, parse_corner


@pytest.mark.parametrize("name, temperature, vdd", [
    ("tt_025C_1v80", 25.0, 1.80),
    ("ss_n40C_1v28", -40.0, 1.28),
    ("tt_125C_1v20", 125.0, 1.20),
    ("ff_n40C_1v95", -40.0, 1.95),
])
def test_corner_inside_the_limits(name, temperature, vdd):
    print(f"parse_corner: {name} is read as {temperature:g} C and {vdd:.2f} V")
    corner = parse_corner(name)
    assert (corner.temperature, corner.vdd) == (temperature, pytest.approx(vdd, abs=1e-12))


@pytest.mark.parametrize("name", ["tt_025C_1v19", "tt_025C_1v96", "tt_025C_9v99", "tt_025C_0v00"])
def test_supply_outside_the_kit_models_is_refused(name):
    print(f"parse_corner: {name} lies outside the supplies that the kit's models serve, and is refused by name")
    with pytest.raises(CornerError, match=f"corner {name} has a supply of .* outside the 1.20 V to 1.95 V"):
        parse_corner(name)


def test_supply_refusal_gives_its_reason():
    print("parse_corner: the refusal of a supply carries the reason for the range")
    with pytest.raises(CornerError) as refusal:
        parse_corner("tt_025C_9v99")
    assert corners.SUPPLY_REASON in str(refusal.value)


@pytest.mark.parametrize("name", ["tt_n41C_1v80", "tt_126C_1v80"])
def test_temperature_just_outside_the_trusted_range_is_refused(name):
    print(f"parse_corner: {name} lies just outside -40 C to 125 C")
    with pytest.raises(CornerError, match="outside -40 C to 125 C"):
        parse_corner(name)


@pytest.mark.parametrize("name", ["", "tt_25C_1v80", "nokit_025C_1v80", "tt_025C_1v8", "tt_025C_1.80"])
def test_garbled_corner_name_is_refused(name):
    print(f"parse_corner: {name!r} is not of the kit's form")
    with pytest.raises(CornerError, match="not named as the kit names"):
        parse_corner(name)


@pytest.mark.parametrize("process, temperature, vdd, name", [
    ("tt", -40.0, 1.4, "tt_n40C_1v40"),
    ("ss", 100.0, 1.6, "ss_100C_1v60"),
    ("tt", 0.0, 1.95, "tt_000C_1v95"),
])
def test_corner_name_round_trip(process, temperature, vdd, name):
    print(f"corner_name: {process}, {temperature:g} C, {vdd:g} V is {name}, and reads back")
    assert corners.corner_name(process, temperature, vdd) == name
    assert parse_corner(name).vdd == pytest.approx(vdd, abs=1e-12)
