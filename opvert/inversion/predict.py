"""Stage drive and delay prediction"""

import math

import numpy as np

from opvert.devices.fit import evaluate

PARAMETERS = ("vth", "mu0", "theta")
REFERENCE_CELSIUS = 25.0
WEIGHT_TOLERANCE = 1e-9


class PredictionError(ValueError):
    """A delay cannot be predicted from the device fits."""


def idsat(fits, vdd, celsius):
    missing = [parameter for parameter in PARAMETERS if parameter not in fits]
    if missing:
        raise PredictionError(f"no {missing[0]} fit")
    celsius = np.atleast_1d(np.asarray(celsius, dtype=float))
    vth, mu0, theta = (evaluate(fits[parameter], celsius) for parameter in PARAMETERS)

    # take |VTH|, because the pfet fits are negative
    overdrive = vdd - np.abs(vth)
    low = np.flatnonzero(~(overdrive > 0))
    if low.size:
        k = low[0]
        raise PredictionError(f"the overdrive {vdd:g} V - |VTH| is {overdrive[k]:.4g} V at {celsius[k]:g} C, "
                              f"which is not positive")

    # Refuse a mobility that is not positive, because its current would turn a stage's
    # resistance negative without any other sign of trouble.
    denominator = 1 + theta * overdrive
    low = np.flatnonzero(~((mu0 > 0) & (denominator > 0)))
    if low.size:
        k = low[0]
        raise PredictionError(f"mu_free is not positive at {celsius[k]:g} C (mu0 {mu0[k]:.4g} cm2/Vs, "
                              f"1 + theta (VGS - VTH) = {denominator[k]:.4g})")
    return mu0 / denominator * overdrive ** 2


def stage_resistance(drivers, fits_by_label, vdd, celsius):
    if not drivers:
        raise PredictionError("a stage has no driver")

    # add the resistances of a series stack
    total = 0.0
    for device in drivers:
        if device.label not in fits_by_label:
            raise PredictionError(f"no fit for {device.label}")
        try:
            total = total + 1 / idsat(fits_by_label[device.label], vdd, celsius)
        except PredictionError as error:
            raise PredictionError(f"{device.label}: {error}") from None
    return total


def predicted_delays(stages, weights, fits_by_label, vdd, celsius, delay_25_ps):
    stages, weights = tuple(stages), tuple(weights)
    if not stages or len(stages) != len(weights):
        raise PredictionError(f"{len(stages)} stages and {len(weights)} weights do not pair up")
    if any(not weight >= 0 for weight in weights) or abs(sum(weights) - 1) > WEIGHT_TOLERANCE:
        raise PredictionError(f"the weights {', '.join(f'{w:g}' for w in weights)} are not shares "
                              f"that add up to 1")
    if not (isinstance(delay_25_ps, (int, float)) and math.isfinite(delay_25_ps) and delay_25_ps > 0):
        raise PredictionError(f"the delay at {REFERENCE_CELSIUS:g} C is {delay_25_ps!r} ps, not a positive number")

    # scale each stage's share by its resistance relative to 25 C
    celsius = np.atleast_1d(np.asarray(celsius, dtype=float))
    total = np.zeros_like(celsius)
    for stage, weight in zip(stages, weights):
        reference = stage_resistance(stage.drivers, fits_by_label, vdd, REFERENCE_CELSIUS)
        total = total + weight * stage_resistance(stage.drivers, fits_by_label, vdd, celsius) / reference
    return delay_25_ps * total
