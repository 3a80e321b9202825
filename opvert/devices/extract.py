"""Parameter extraction from transfer curves"""

import math
from dataclasses import dataclass

import numpy as np

from opvert.temperature import thermal_voltage

LEAKAGE_DECADES = 2.0
WEAK_INVERSION_MARGIN = 0.1
MOBILITY_OVERDRIVE = 0.2
MINIMUM_WINDOW_POINTS = 3
CM2_PER_M2 = 1e4


class ExtractionError(ValueError):
    """An extraction window holds no usable points."""

    def __init__(self, parameter, reason):
        super().__init__(f"{parameter}: {reason}")
        self.parameter = parameter
        self.reason = reason


@dataclass(frozen=True)
class Threshold:
    vth: float
    vgs_peak: float
    gm_peak: float


@dataclass(frozen=True)
class Mobility:
    mu0: float
    theta: float
    points: int


def check_curve(vgs, current):
    if len(vgs) < 5 or len(vgs) != len(current):
        raise ExtractionError("curve", "fewer than five points or unequal columns")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ExtractionError("curve", "a voltage or current is not a finite number")
    if np.any(np.diff(vgs) <= 0):
        raise ExtractionError("curve", "gate voltage does not rise monotonically")


def parabola_vertex(x, y):
    curvature, slope, offset = np.polyfit(x - x[1], y, 2)
    if curvature >= 0:
        return None
    shift = -slope / (2 * curvature)
    return x[1] + shift, offset + slope * shift + curvature * shift ** 2


def threshold_voltage(vgs, current, vds):
    check_curve(vgs, current)
    if np.max(current) <= 10 * max(float(np.min(current)), 0.0):
        raise ExtractionError("vth", "the current does not rise by a decade over the sweep")

    # locate the transconductance peak among the inner samples, whose gm is central
    gm = np.gradient(current, vgs)
    peak = 1 + int(np.argmax(gm[1:-1]))

    # refine the peak with a parabola through its neighbours
    # Next to an end of the sweep the one-sided end value can pull the vertex outside the three
    # samples, so only a vertex past the end of the sweep is refused.
    vertex = parabola_vertex(vgs[peak - 1:peak + 2], gm[peak - 1:peak + 2])
    if vertex is None or not vgs[0] <= vertex[0] <= vgs[-1]:
        raise ExtractionError("vth", "the transconductance peak lies at or beyond an end of the sweep")
    vgs_peak, gm_peak = vertex
    if gm_peak <= 0:
        raise ExtractionError("vth", "the transconductance is not positive at its peak")
    id_peak = float(np.interp(vgs_peak, vgs, current))

    # extrapolate the tangent to zero current
    vth = vgs_peak - id_peak / gm_peak - vds / 2
    return Threshold(vth, vgs_peak, gm_peak)


def subthreshold_swing(vgs, current, vth):
    check_curve(vgs, current)
    if np.any(current <= 0):
        raise ExtractionError("ss", "the curve holds a current that is not positive")

    # bound the weak-inversion window
    floor = float(np.min(current))
    low = floor * 10 ** LEAKAGE_DECADES
    inside = (current >= low) & (vgs <= vth - WEAK_INVERSION_MARGIN)
    inside[0] = inside[-1] = False
    if np.count_nonzero(inside) < MINIMUM_WINDOW_POINTS:
        raise ExtractionError(
            "ss", f"no weak-inversion window between {low:.3g} A and VGS = {vth - WEAK_INVERSION_MARGIN:.3f} V")

    # take the least inverse slope by central differences
    decades = np.log10(current)
    centre = np.flatnonzero(inside)
    rise = decades[centre + 1] - decades[centre - 1]
    if np.any(rise <= 0):
        raise ExtractionError("ss", "the current does not rise with the gate inside the window")
    window = (vgs[centre + 1] - vgs[centre - 1]) / rise
    return float(np.min(window))


def slope_factor(ss, celsius):
    return ss / (thermal_voltage(celsius) * math.log(10))


def free_carrier_mobility(vgs, current, vds, vth, width, length, cox):
    check_curve(vgs, current)

    # keep the strong-inversion points where Qi = Cox (VGS - VTH) holds
    overdrive = vgs - vth
    keep = overdrive > MOBILITY_OVERDRIVE
    if np.count_nonzero(keep) < MINIMUM_WINDOW_POINTS:
        raise ExtractionError("mobility", f"fewer than {MINIMUM_WINDOW_POINTS} points above VTH + {MOBILITY_OVERDRIVE} V")
    charge = cox * overdrive[keep]
    mu_free = (length / width) * current[keep] / (charge * vds) * CM2_PER_M2

    # fit 1/mu = (1 + theta (VGS - VTH)) / mu0
    slope, intercept = np.polyfit(overdrive[keep], 1 / mu_free, 1)
    if intercept <= 0:
        raise ExtractionError("mobility", "the line through 1/mu has no positive intercept")
    return Mobility(1 / intercept, slope / intercept, int(np.count_nonzero(keep)))
