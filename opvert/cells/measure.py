"""Transient measurements"""

import numpy as np

SETTLED_FRACTION = 0.02
LOAD_CHARGE_FRACTION = 0.02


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


class NoSupplyCurrent(MeasurementError):
    """An energy was asked of a transient without a supply current, or of an output rise without its load current."""


class StartOutside(MeasurementError):
    """The ramp start does not lie inside the transient."""


class BadLoad(MeasurementError):
    """The load is negative or not a finite number."""


class OutputSwitched(MeasurementError):
    """The output of a toggle that should leave it alone ends away from its starting level."""


class LoadChargeMismatch(MeasurementError):
    """The load current carries another charge than the load capacitance times the output's swing."""


def integral_from(time, wave, start):
    # integrate by the trapezoid rule from start, which may lie between two samples
    later = time > start
    times = np.concatenate(([start], time[later]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[later]))
    return float(np.trapezoid(values, times))


def energy(time, vin, vout, currents, vdd, input_edge, output_edge, load, start, load_current=None):
    currents = list(currents)
    if not currents:
        raise NoSupplyCurrent("an energy needs the current of at least one supply")
    if output_edge == "rise" and load_current is None:
        raise NoSupplyCurrent("the energy of an output rise needs the current of its load")
    check_waveform(time, vin, vout, *currents, *([] if load_current is None else [load_current]))
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    try:
        load, vdd, start = float(load), float(vdd), float(start)
    except (TypeError, ValueError):
        raise BadWaveform(f"load {load!r}, supply {vdd!r} or ramp start {start!r} is not a number") from None
    if not (np.isfinite(load) and load >= 0):
        raise BadLoad(f"load {load} pF is not a finite number at or above zero")
    if not (np.isfinite(vdd) and vdd > 0):
        raise BadWaveform(f"supply {vdd} V is not a finite positive number")
    if not time[0] <= start < time[-1]:
        raise StartOutside(f"ramp start {start:.4g} ns lies outside the transient, "
                           f"{time[0]:.4g} ns to {time[-1]:.4g} ns")

    # check where the output ends
    initial = float(np.interp(start, time, vout))
    if output_edge is None:
        if abs(vout[-1] - initial) > SETTLED_FRACTION * vdd:
            raise OutputSwitched(f"the output moves from {initial:.4g} V to {vout[-1]:.4g} V "
                                 "on a toggle that should leave it alone")
    elif output_edge in ("rise", "fall"):
        final = vdd if output_edge == "rise" else 0.0
        if abs(vout[-1] - final) > SETTLED_FRACTION * vdd:
            raise NotSettled(f"the output ends at {vout[-1]:.4g} V, not within "
                             f"{SETTLED_FRACTION:.0%} of the {final:g} V rail")
    else:
        raise ValueError(f"output edge {output_edge!r} is neither rise, fall nor None")

    # ngspice gives the current into a source's + node, so a supply that delivers reads negative
    power = -vdd * np.sum(currents, axis=0)
    drawn = integral_from(time, power, start)

    # take the power at the ramp start as leakage up to the input's 50 % point, and the final power after it
    middle = crossing(time, vin, vdd / 2, input_edge, start)
    leakage = float(np.interp(start, time, power)) * (middle - start) + power[-1] * (time[-1] - middle)

    # The load's C V^2 is taken as vdd times the charge of the load's own current, integrated on the same
    # time points as the supplies, so that the error of the coarse steps of a heavy load cancels.
    charged = 0.0
    if output_edge == "rise":
        load_charge = integral_from(time, np.asarray(load_current, dtype=float), start) * 1e3
        swing = load * (vout[-1] - initial)
        if abs(load_charge - swing) > LOAD_CHARGE_FRACTION * load * vdd:
            raise LoadChargeMismatch(f"the load current carries {load_charge:.4g} pC where {load:.4g} pF "
                                     f"swung by {vout[-1] - initial:.4g} V holds {swing:.4g} pC")
        charged = vdd * load_charge

    # ns times W is nJ, and pC times V is pJ
    return (drawn - leakage) * 1e3 - charged
