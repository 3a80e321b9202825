"""Corner names"""

import re
from dataclasses import dataclass

CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n\d{2}|\d{3})C_(\d)v(\d{2})$")
LOWEST_TEMPERATURE = -40.0
HIGHEST_TEMPERATURE = 125.0

# The kit's own corners span 1.28 V to 1.95 V, and the grid and the inversion study run from 1.20 V.
# Outside this range the models are not trusted for these cells, and a transient at 9.99 V stalled.
LOWEST_SUPPLY = 1.20
HIGHEST_SUPPLY = 1.95
SUPPLY_REASON = ("the kit's corners span 1.28 V to 1.95 V, and the grid and the inversion study "
                 "reach down to 1.20 V")

KIT_CORNERS = (
    "tt_025C_1v80", "tt_100C_1v80",
    "ss_n40C_1v76", "ss_n40C_1v60", "ss_n40C_1v44", "ss_n40C_1v40",
    "ss_n40C_1v35", "ss_n40C_1v28", "ss_100C_1v60", "ss_100C_1v40",
    "ff_n40C_1v95", "ff_n40C_1v76", "ff_n40C_1v65", "ff_n40C_1v56",
    "ff_100C_1v95", "ff_100C_1v65",
)
CI_SAMPLE = ("tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v76", "tt_n40C_1v40")
GRID_TEMPERATURES = (-40.0, 0.0, 25.0, 60.0, 100.0, 125.0)
GRID_SUPPLIES = (1.40, 1.60, 1.80, 1.95)


class CornerError(ValueError):
    """A corner name is not of the kit's form or lies outside the trusted range."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float

    @property
    def kit_ships(self):
        return self.name in KIT_CORNERS


def parse_corner(name):
    match = CORNER_NAME.match(name)
    if not match:
        raise CornerError(f"corner {name!r} is not named as the kit names its corners (tt_n40C_1v40)")
    process, degrees, volts, hundredths = match.groups()
    temperature = -float(degrees[1:]) if degrees.startswith("n") else float(degrees)
    if not LOWEST_TEMPERATURE <= temperature <= HIGHEST_TEMPERATURE:
        raise CornerError(f"corner {name} lies outside -40 C to 125 C and is never written as Liberty")
    vdd = int(volts) + int(hundredths) / 100
    if not LOWEST_SUPPLY <= vdd <= HIGHEST_SUPPLY:
        raise CornerError(f"corner {name} has a supply of {vdd:.2f} V, outside the {LOWEST_SUPPLY:.2f} V to "
                          f"{HIGHEST_SUPPLY:.2f} V that the kit's models serve for these cells ({SUPPLY_REASON})")
    return Corner(name, process, temperature, vdd)


def corner_name(process, temperature, vdd):
    degrees = f"n{-round(temperature):02d}" if temperature < 0 else f"{round(temperature):03d}"
    hundredths = round(vdd * 100)
    return f"{process}_{degrees}C_{hundredths // 100}v{hundredths % 100:02d}"


def grid_corners(process):
    return tuple(corner_name(process, temperature, vdd) for vdd in GRID_SUPPLIES for temperature in GRID_TEMPERATURES)
