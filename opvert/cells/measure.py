"""Transient measurements"""

import numpy as np

SETTLED_FRACTION = 0.02


class MeasurementError(RuntimeError):
    """A transient gave no value for a measurement."""


class NoCrossing(MeasurementError):
    """A waveform never crosses the level asked for."""


class NotSettled(MeasurementError):
    """The output had not reached its final rail when the transient ended."""


class BadWaveform(MeasurementError):
    """A waveform is empty, unsorted or not finite."""


def check_waveform(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise BadWaveform("a waveform needs at least two time points")
    if not np.all(np.diff(time) > 0):
        raise BadWaveform("the time points are not strictly increasing")
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise BadWaveform("a waveform and its time points differ in length")
        if not np.all(np.isfinite(wave)):
            raise BadWaveform("a waveform holds a value that is not finite")


def crossing(time, wave, level, direction, after=None):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after, side="right")) - 1
    start = max(start, 0)

    # find the sample pairs that bracket the level in the asked direction
    before = wave[start:-1] - level
    later = wave[start + 1:] - level
    if direction == "rise":
        hits = np.nonzero((before < 0) & (later >= 0))[0]
    elif direction == "fall":
        hits = np.nonzero((before > 0) & (later <= 0))[0]
    else:
        raise ValueError(f"direction {direction!r} is neither rise nor fall")

    # interpolate linearly and keep the first crossing at or after the start time
    for hit in hits:
        k = start + hit
        share = (level - wave[k]) / (wave[k + 1] - wave[k])
        moment = float(time[k] + share * (time[k + 1] - time[k]))
        if after is None or moment >= after:
            return moment
    raise NoCrossing(f"the waveform never {direction}s through {level:.4g} V")


def delay_and_slew(time, vin, vout, vdd, input_edge, output_edge, thresholds, derate, after):
    check_waveform(time, vin, vout)

    # check that the output settled on its final rail
    final = vdd if output_edge == "rise" else 0.0
    if abs(vout[-1] - final) > SETTLED_FRACTION * vdd:
        raise NotSettled(f"the output ends at {vout[-1]:.4g} V, not within "
                         f"{SETTLED_FRACTION:.0%} of the {final:g} V rail")

    # delay between the input and output thresholds
    t_in = crossing(time, vin, thresholds[f"input_threshold_pct_{input_edge}"] / 100 * vdd, input_edge, after)
    t_out = crossing(time, vout, thresholds[f"output_threshold_pct_{output_edge}"] / 100 * vdd,
                     output_edge, after)

    # output slew between the slew thresholds, in the order the edge passes them
    lower = thresholds[f"slew_lower_threshold_pct_{output_edge}"] / 100 * vdd
    upper = thresholds[f"slew_upper_threshold_pct_{output_edge}"] / 100 * vdd
    first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
    t_first = crossing(time, vout, first, output_edge, after)
    t_second = crossing(time, vout, second, output_edge, t_first)
    return t_out - t_in, (t_second - t_first) / derate


def charge(time, current):
    check_waveform(time, current)
    return float(np.trapezoid(current, time))
