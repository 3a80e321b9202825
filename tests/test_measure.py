"""Transient measurements"""

import numpy as np
import pytest

from opvert.cells import measure

VDD = 1.8
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}
AFTER_NS = 0.1

# uneven time axis in ns that holds every corner of the ramps below
RAMP_TIME = np.array([0.0, 0.2, 0.35, 0.5, 0.72, 1.0, 1.3, 2.0])

# fine time axis in ns for the delay and slew cases
TIME = np.linspace(0.0, 3.0, 601)


def ramp(time, start, end, low, high):
    # sample a straight ramp from low to high between start and end
    return np.interp(time, [start, end], [low, high])


def edge(time, start, end, direction, vdd=VDD):
    # sample a rail-to-rail edge
    low, high = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    return ramp(time, start, end, low, high)


def test_crossing_of_rising_ramp():
    print("crossing: a 0 V to 1.8 V ramp from 0.2 ns to 1.0 ns on an uneven axis passes 0.9 V at 0.6 ns")
    wave = edge(RAMP_TIME, 0.2, 1.0, "rise")
    assert measure.crossing(RAMP_TIME, wave, 0.9, "rise") == pytest.approx(0.6, abs=1e-12)


def test_crossing_of_falling_ramp():
    print("crossing: a 1.8 V to 0 V ramp from 0.2 ns to 1.0 ns on an uneven axis passes 0.36 V at 0.84 ns")
    wave = edge(RAMP_TIME, 0.2, 1.0, "fall")
    assert measure.crossing(RAMP_TIME, wave, 0.36, "fall") == pytest.approx(0.84, abs=1e-12)


def test_crossing_between_uneven_samples():
    print("crossing: 0.9 V between samples (0.5 ns, 0.2 V) and (1.1 ns, 1.4 V) lies at 0.85 ns")
    time = [0.0, 0.5, 1.1, 1.6]
    wave = [0.0, 0.2, 1.4, 1.8]
    assert measure.crossing(time, wave, 0.9, "rise") == pytest.approx(0.85, abs=1e-12)


def test_crossing_in_asked_direction_only():
    print("crossing: a falling ramp has no rising crossing, and a rising ramp no falling one")
    with pytest.raises(measure.NoCrossing):
        measure.crossing(RAMP_TIME, edge(RAMP_TIME, 0.2, 1.0, "fall"), 0.9, "rise")
    with pytest.raises(measure.NoCrossing):
        measure.crossing(RAMP_TIME, edge(RAMP_TIME, 0.2, 1.0, "rise"), 0.9, "fall")


# two rising edges through 0.9 V, at 0.5 ns and at 4.5 ns
PULSES_TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
PULSES = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8]


def test_crossing_first_without_after():
    print("crossing: without after, the first of two rising crossings (0.5 ns) is found")
    assert measure.crossing(PULSES_TIME, PULSES, 0.9, "rise") == pytest.approx(0.5)


def test_crossing_after_skips_earlier():
    print("crossing: after 2.5 ns skips the rising crossing at 0.5 ns and finds the one at 4.5 ns")
    assert measure.crossing(PULSES_TIME, PULSES, 0.9, "rise", after=2.5) == pytest.approx(4.5)


def test_crossing_after_keeps_later_crossing_in_same_interval():
    print("crossing: after 0.3 ns keeps the crossing at 0.5 ns, which lies after it in the same interval")
    assert measure.crossing(PULSES_TIME, PULSES, 0.9, "rise", after=0.3) == pytest.approx(0.5)


def test_crossing_after_just_past_earlier():
    print("crossing: after 0.7 ns, just past the crossing at 0.5 ns inside the same interval, finds 4.5 ns")
    assert measure.crossing(PULSES_TIME, PULSES, 0.9, "rise", after=0.7) == pytest.approx(4.5)


def test_crossing_after_last_crossing():
    print("crossing: after 5.5 ns there is no rising crossing left")
    with pytest.raises(measure.NoCrossing):
        measure.crossing(PULSES_TIME, PULSES, 0.9, "rise", after=5.5)


def test_crossing_level_never_reached():
    print("crossing: a ramp to 1.8 V never reaches 1.9 V")
    with pytest.raises(measure.NoCrossing):
        measure.crossing(RAMP_TIME, edge(RAMP_TIME, 0.2, 1.0, "rise"), 1.9, "rise")


@pytest.mark.parametrize("direction", ["up", "Rise", ""])
def test_crossing_unknown_direction(direction):
    print(f"crossing: direction {direction!r} is neither rise nor fall and is refused")
    with pytest.raises(ValueError, match="neither rise nor fall"):
        measure.crossing(RAMP_TIME, edge(RAMP_TIME, 0.2, 1.0, "rise"), 0.9, direction)


def test_delay_and_slew_rising_output():
    print("delay_and_slew: input rises 0.1 ns to 0.3 ns, output rises 0.25 ns to 0.75 ns: delay 0.3 ns, slew 0.3 ns")
    vin = edge(TIME, 0.1, 0.3, "rise")
    vout = edge(TIME, 0.25, 0.75, "rise")

    # 50 % at 0.2 ns and 0.5 ns, 20 % and 80 % at 0.35 ns and 0.65 ns
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "rise", THRESHOLDS, 1.0, AFTER_NS)
    assert delay == pytest.approx(0.3, abs=1e-9)
    assert slew == pytest.approx(0.3, abs=1e-9)


def test_delay_and_slew_falling_output():
    print("delay_and_slew: input rises 0.1 ns to 0.3 ns, output falls 0.3 ns to 1.3 ns: delay 0.6 ns, slew 0.6 ns")
    vin = edge(TIME, 0.1, 0.3, "rise")
    vout = edge(TIME, 0.3, 1.3, "fall")

    # 50 % at 0.2 ns and 0.8 ns, 80 % and 20 % at 0.5 ns and 1.1 ns
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "fall", THRESHOLDS, 1.0, AFTER_NS)
    assert delay == pytest.approx(0.6, abs=1e-9)
    assert slew == pytest.approx(0.6, abs=1e-9)


def test_delay_and_slew_falling_input_and_output():
    print("delay_and_slew: input falls 0.2 ns to 0.6 ns, output falls 0.5 ns to 0.7 ns: delay 0.2 ns, slew 0.12 ns")
    vin = edge(TIME, 0.2, 0.6, "fall")
    vout = edge(TIME, 0.5, 0.7, "fall")

    # 50 % at 0.4 ns and 0.6 ns, 80 % and 20 % at 0.54 ns and 0.66 ns
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, "fall", "fall", THRESHOLDS, 1.0, AFTER_NS)
    assert delay == pytest.approx(0.2, abs=1e-9)
    assert slew == pytest.approx(0.12, abs=1e-9)


def test_delay_and_slew_negative_delay():
    print("delay_and_slew: input rises 0.1 ns to 2.1 ns, output rises 0.2 ns to 0.6 ns: delay -0.7 ns, slew 0.24 ns")
    vin = edge(TIME, 0.1, 2.1, "rise")
    vout = edge(TIME, 0.2, 0.6, "rise")

    # 50 % at 1.1 ns and 0.4 ns, 20 % and 80 % at 0.28 ns and 0.52 ns
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "rise", THRESHOLDS, 1.0, AFTER_NS)
    assert delay == pytest.approx(-0.7, abs=1e-9)
    assert slew == pytest.approx(0.24, abs=1e-9)


def test_delay_and_slew_output_never_crosses():
    print("delay_and_slew: an output held at vdd never rises through 50 %")
    vin = edge(TIME, 0.1, 0.3, "rise")
    vout = np.full_like(TIME, VDD)
    with pytest.raises(measure.NoCrossing):
        measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "rise", THRESHOLDS, 1.0, AFTER_NS)


def test_delay_and_slew_input_never_crosses():
    print("delay_and_slew: an input held at 0 V never rises through 50 %")
    vin = np.zeros_like(TIME)
    vout = edge(TIME, 0.25, 0.75, "rise")
    with pytest.raises(measure.NoCrossing):
        measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "rise", THRESHOLDS, 1.0, AFTER_NS)


@pytest.mark.parametrize("output_edge, away", [
    ("rise", 0.03), ("fall", 0.03), ("rise", 0.0205), ("fall", 0.0205),
])
def test_delay_and_slew_not_settled(output_edge, away):
    print(f"delay_and_slew: a {output_edge} output that ends {away:.2%} of vdd from its rail is not settled")
    vin = edge(TIME, 0.1, 0.3, "rise")
    vout = edge(TIME, 0.25, 0.75, output_edge)
    vout[-1] = VDD * (1 - away) if output_edge == "rise" else VDD * away
    with pytest.raises(measure.NotSettled):
        measure.delay_and_slew(TIME, vin, vout, VDD, "rise", output_edge, THRESHOLDS, 1.0, AFTER_NS)


@pytest.mark.parametrize("output_edge, away", [
    ("rise", 0.01), ("fall", 0.01), ("rise", 0.0195), ("fall", 0.0195),
])
def test_delay_and_slew_settled_near_rail(output_edge, away):
    print(f"delay_and_slew: a {output_edge} output that ends {away:.2%} of vdd from its rail is accepted")
    vin = edge(TIME, 0.1, 0.3, "rise")
    vout = edge(TIME, 0.25, 0.75, output_edge)
    vout[-1] = VDD * (1 - away) if output_edge == "rise" else VDD * away
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, "rise", output_edge, THRESHOLDS, 1.0, AFTER_NS)
    assert delay == pytest.approx(0.3, abs=1e-9)
    assert slew == pytest.approx(0.3, abs=1e-9)


def test_delay_and_slew_derate():
    print("delay_and_slew: a 0.3 ns 20 % to 80 % slew is reported as 0.3 ns at derate 1.0 and 0.6 ns at 0.5")
    vin = edge(TIME, 0.1, 0.3, "rise")
    vout = edge(TIME, 0.25, 0.75, "rise")
    _, full = measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "rise", THRESHOLDS, 1.0, AFTER_NS)
    delay, derated = measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "rise", THRESHOLDS, 0.5, AFTER_NS)
    assert full == pytest.approx(0.3, abs=1e-9)
    assert derated == pytest.approx(0.6, abs=1e-9)
    assert delay == pytest.approx(0.3, abs=1e-9)


def test_delay_and_slew_garbled_waveform():
    print("delay_and_slew: an output with a NaN sample is refused")
    vin = edge(TIME, 0.1, 0.3, "rise")
    vout = edge(TIME, 0.25, 0.75, "rise")
    vout[100] = np.nan
    with pytest.raises(measure.BadWaveform):
        measure.delay_and_slew(TIME, vin, vout, VDD, "rise", "rise", THRESHOLDS, 1.0, AFTER_NS)


def test_charge_of_constant_current():
    print("charge: 1 uA for 2 ns on an uneven axis gives 2 fC")
    time = np.array([0.0, 0.1, 0.35, 1.2, 1.25, 2.0]) * 1e-9
    current = np.full_like(time, 1e-6)
    assert measure.charge(time, current) == pytest.approx(2e-15, rel=1e-12)


def test_charge_of_current_ramp():
    print("charge: a current ramp from 0 to 2 uA over 2 ns gives 2 fC")
    time = np.array([0.0, 0.5, 0.8, 2.0]) * 1e-9
    current = time / 2e-9 * 2e-6
    assert measure.charge(time, current) == pytest.approx(2e-15, rel=1e-12)


@pytest.mark.parametrize("label, time, current", [
    ("unsorted time", [0.0, 2e-9, 1e-9], [1e-6, 1e-6, 1e-6]),
    ("repeated time", [0.0, 1e-9, 1e-9, 2e-9], [1e-6, 1e-6, 1e-6, 1e-6]),
    ("NaN current", [0.0, 1e-9, 2e-9], [1e-6, np.nan, 1e-6]),
    ("infinite current", [0.0, 1e-9, 2e-9], [1e-6, np.inf, 1e-6]),
    ("unequal lengths", [0.0, 1e-9, 2e-9], [1e-6, 1e-6]),
    ("one point", [0.0], [1e-6]),
    ("no point", [], []),
])
def test_charge_bad_waveform(label, time, current):
    print(f"charge: {label} is refused")
    with pytest.raises(measure.BadWaveform):
        measure.charge(time, current)
