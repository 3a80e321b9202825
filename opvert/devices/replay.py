"""Replay of the temperature fit at unseen temperatures"""

import math

import numpy as np

from opvert.devices.fit import evaluate

# parameter: (figure name, relative error, scale to the figure's unit)
REPLAY_FIGURES = {
    "vth": ("vth_error_mv", False, 1e3),
    "ss": ("ss_error_pct", True, 100.0),
    "slope_factor": ("slope_factor_error_pct", True, 100.0),
    "mu0": ("mu0_error_pct", True, 100.0),
    "theta": ("theta_error", False, 1.0),
}


def replay_error(parameter, fit_result, points):
    figure, relative, scale = REPLAY_FIGURES[parameter]
    if fit_result is None or not points:
        return math.nan
    worst = 0.0
    for celsius, value in points.items():
        predicted = float(evaluate(fit_result, celsius))
        error = abs(predicted - value)
        if relative:
            if value == 0:
                return math.nan
            error /= abs(value)
        if not math.isfinite(error):
            return math.nan
        worst = max(worst, error * scale)
    return worst


def worst_of(values):
    values = list(values)
    if not values or any(math.isnan(v) for v in values):
        return math.nan
    return float(np.max(values))
