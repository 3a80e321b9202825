"""Temperature range and units"""

import math

KIT_RANGE_C = (-40.0, 125.0)
ZERO_CELSIUS_K = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def kelvin(celsius):
    return celsius + ZERO_CELSIUS_K


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / CHARGE


def in_kit_range(celsius):
    low, high = KIT_RANGE_C
    return low <= celsius <= high


def spice_temperature(celsius):
    return f"{celsius:g}"


def is_finite_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
