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


# made-up supply waveform on a 2 V supply, times in ns and currents in A as ngspice gives them
ENERGY_VDD = 2.0
ENERGY_TIME = np.array([0.0, 0.1, 0.2, 0.4, 0.6, 1.0, 2.0])
ENERGY_START = 0.1

# the input ramps from 0.1 ns to 0.3 ns and passes 1 V at 0.2 ns
ENERGY_VIN = np.array([0.0, 0.0, 1.0, 2.0, 2.0, 2.0, 2.0])
ENERGY_RISE = np.array([0.0, 0.0, 0.0, 1.0, 2.0, 2.0, 2.0])
ENERGY_FALL = np.array([2.0, 2.0, 2.0, 1.0, 0.0, 0.0, 0.0])

# the supply delivers 1 uA before the edge, a pulse of 101 uA and 2 uA after it, and the well takes back 10 uA
ENERGY_SUPPLY = np.array([-1e-6, -1e-6, -1e-6, -101e-6, -2e-6, -2e-6, -2e-6])
ENERGY_WELL = np.array([0.0, 0.0, 0.0, 10e-6, 0.0, 0.0, 0.0])

# power in uW is 2, 2, 2, 182, 4, 4, 4, so 42.8 fJ are drawn from 0.1 ns to the end;
# the leakage is 2 uW for 0.1 ns and 4 uW for 1.8 ns, 7.4 fJ, which leaves 35.4 fJ
INTERNAL_PJ = 0.0354

# a 5 fF load takes 10 fC as it swings 2 V, here in a pulse of 50 uA peak from 0.2 ns to 0.6 ns
LOAD_PF = 0.005
LOAD_CURRENT = np.array([0.0, 0.0, 0.0, 50e-6, 0.0, 0.0, 0.0])
NO_LOAD_CURRENT = np.zeros_like(ENERGY_TIME)


def supply_energy(vout=ENERGY_RISE, output_edge="rise", load=0.0, currents=(ENERGY_SUPPLY, ENERGY_WELL),
                  start=ENERGY_START, time=ENERGY_TIME, vin=ENERGY_VIN, vdd=ENERGY_VDD, input_edge="rise",
                  load_current=NO_LOAD_CURRENT):
    return measure.energy(time, vin, vout, currents, vdd, input_edge, output_edge, load, start, load_current)


def test_energy_of_a_rise_without_load():
    print(f"energy: a rising output into no load draws {INTERNAL_PJ * 1000:.4g} fJ above leakage")
    assert supply_energy() == pytest.approx(INTERNAL_PJ, rel=1e-12)


def test_energy_of_a_rise_less_the_load():
    print("energy: a rising output into 5 fF at 2 V leaves 35.4 fJ less 20 fJ of C V^2")
    energy = supply_energy(load=LOAD_PF, load_current=LOAD_CURRENT)
    assert energy == pytest.approx(INTERNAL_PJ - LOAD_PF * 2.0 ** 2, rel=1e-12)


def test_energy_of_a_fall_keeps_the_load():
    print("energy: a falling output into 5 fF subtracts nothing for the load")
    energy = supply_energy(vout=ENERGY_FALL, output_edge="fall", load=LOAD_PF, load_current=-LOAD_CURRENT)
    assert energy == pytest.approx(INTERNAL_PJ, rel=1e-12)
    assert supply_energy(vout=ENERGY_FALL, output_edge="fall", load=LOAD_PF, load_current=None) == energy


def test_energy_of_a_toggle_that_leaves_the_output_alone():
    print("energy: an output held at 2 V subtracts nothing for the load")
    held = np.full_like(ENERGY_TIME, 2.0)
    assert supply_energy(vout=held, output_edge=None, load=LOAD_PF) == pytest.approx(INTERNAL_PJ, rel=1e-12)


def test_energy_of_leakage_alone_is_zero():
    print("energy: 1 uA before the input's 50 % point and 2 uA after it draw nothing above leakage")
    time = np.array([0.0, 0.1, 0.2, 0.2001, 1.0])
    vin = np.array([0.0, 0.0, 1.0, 1.001, 2.0])
    current = np.array([-1e-6, -1e-6, -1e-6, -2e-6, -2e-6])
    fall = np.array([2.0, 2.0, 2.0, 1.0, 0.0])

    # the step takes 0.1 ps, over which the trapezoid counts 1 uW less than the leakage after it, -0.1 aJ in all
    energy = supply_energy(vout=fall, output_edge="fall", currents=[current], time=time, vin=vin, load_current=None)
    assert energy == pytest.approx(-0.5 * 1e-6 * 2.0 * 0.0001 * 1e3, abs=1e-15)


def test_energy_leakage_taken_at_the_ramp_start():
    print("energy: a ramp start at 0.15 ns leaves 0.1 fJ out of both the integral and the leakage")
    assert supply_energy(start=0.15) == pytest.approx(INTERNAL_PJ, rel=1e-12)


def test_energy_sign_of_the_supply_current():
    print("energy: a supply that absorbs the same current gives the negative energy")
    absorbed = supply_energy(currents=(-ENERGY_SUPPLY, -ENERGY_WELL))
    assert absorbed == pytest.approx(-INTERNAL_PJ, rel=1e-12)
    print("energy: without the well's 10 uA taken back, the supply alone draws 39.4 fJ above leakage")
    assert supply_energy(currents=[ENERGY_SUPPLY]) == pytest.approx(0.0394, rel=1e-12)


def test_energy_adds_the_supplies():
    print("energy: two supply columns give the energy of their sum")
    assert supply_energy(currents=[ENERGY_SUPPLY + ENERGY_WELL]) == pytest.approx(supply_energy(), rel=1e-12)


def test_energy_of_a_falling_input():
    print("energy: a falling input that passes 1 V at 0.2 ns splits the leakage at the same point")
    vin = 2.0 - ENERGY_VIN
    assert supply_energy(vin=vin, input_edge="fall") == pytest.approx(INTERNAL_PJ, rel=1e-12)


@pytest.mark.parametrize("share, accepted", [(1.0195, True), (0.9805, True), (1.0205, False), (0.9795, False),
                                             (-1.0, False)])
def test_energy_load_charge_limits(share, accepted):
    print(f"energy: a load current that carries {share:.2%} of C times the output swing is "
          f"{'accepted, and its own charge is subtracted' if accepted else 'refused'}")
    if accepted:
        energy = supply_energy(load=LOAD_PF, load_current=share * LOAD_CURRENT)
        assert energy == pytest.approx(INTERNAL_PJ - share * LOAD_PF * 2.0 ** 2, rel=1e-12)
    else:
        with pytest.raises(measure.LoadChargeMismatch):
            supply_energy(load=LOAD_PF, load_current=share * LOAD_CURRENT)


@pytest.mark.parametrize("start, accepted", [(0.0, True), (-1e-9, False), (2.0, False), (2.0 + 1e-9, False)])
def test_energy_ramp_start_limits(start, accepted):
    print(f"energy: a ramp start at {start} ns in a transient from 0 ns to 2 ns is "
          f"{'accepted' if accepted else 'refused'}")
    if accepted:
        assert np.isfinite(supply_energy(start=start))
    else:
        with pytest.raises(measure.StartOutside):
            supply_energy(start=start)


@pytest.mark.parametrize("output_edge, away, error", [
    ("rise", 0.0195, None), ("rise", 0.0205, measure.NotSettled),
    ("fall", 0.0195, None), ("fall", 0.0205, measure.NotSettled),
    (None, 0.0195, None), (None, 0.0205, measure.OutputSwitched),
])
def test_energy_settled_limits(output_edge, away, error):
    print(f"energy: a {output_edge or 'held'} output that ends {away:.2%} of vdd away is "
          f"{'refused' if error else 'accepted'}")
    if output_edge == "rise":
        vout = ENERGY_RISE.copy()
        vout[-1] = ENERGY_VDD * (1 - away)
    elif output_edge == "fall":
        vout = ENERGY_FALL.copy()
        vout[-1] = ENERGY_VDD * away
    else:
        vout = np.full_like(ENERGY_TIME, 2.0)
        vout[-1] = ENERGY_VDD * (1 - away)
    if error is None:
        assert np.isfinite(supply_energy(vout=vout, output_edge=output_edge))
    else:
        with pytest.raises(error):
            supply_energy(vout=vout, output_edge=output_edge)


@pytest.mark.parametrize("load, accepted", [(0.0, True), (-1e-9, False), (np.nan, False), (np.inf, False)])
def test_energy_load_limits(load, accepted):
    print(f"energy: a load of {load} pF is {'accepted' if accepted else 'refused'}")
    if accepted:
        assert supply_energy(load=load) == pytest.approx(INTERNAL_PJ, rel=1e-12)
    else:
        with pytest.raises(measure.BadLoad):
            supply_energy(load=load)


@pytest.mark.parametrize("label, changes, error", [
    ("no supply current", {"currents": []}, measure.NoSupplyCurrent),
    ("an output rise without its load current", {"load_current": None}, measure.NoSupplyCurrent),
    ("a supply current one point short", {"currents": [ENERGY_SUPPLY[:-1]]}, measure.BadWaveform),
    ("a NaN supply current", {"currents": [np.where(ENERGY_TIME == 0.4, np.nan, ENERGY_SUPPLY)]},
     measure.BadWaveform),
    ("a load current one point short", {"load_current": NO_LOAD_CURRENT[:-1]}, measure.BadWaveform),
    ("a NaN load current", {"load_current": np.where(ENERGY_TIME == 0.4, np.nan, 0.0)}, measure.BadWaveform),
    ("an infinite output", {"vout": np.where(ENERGY_TIME == 2.0, np.inf, ENERGY_RISE)}, measure.BadWaveform),
    ("unsorted time", {"time": ENERGY_TIME[[0, 2, 1, 3, 4, 5, 6]]}, measure.BadWaveform),
    ("a load given as text", {"load": "small"}, measure.BadWaveform),
    ("no load", {"load": None}, measure.BadWaveform),
    ("a supply of 0 V", {"vdd": 0.0}, measure.BadWaveform),
    ("an input that never passes 50 %", {"vin": np.minimum(ENERGY_VIN, 0.9)}, measure.NoCrossing),
    ("an input that falls where a rise was asked", {"vin": 2.0 - ENERGY_VIN}, measure.NoCrossing),
])
def test_energy_garbled_input(label, changes, error):
    print(f"energy: {label} is refused")
    with pytest.raises(error):
        supply_energy(**changes)


@pytest.mark.parametrize("output_edge", ["up", "Rise", ""])
def test_energy_unknown_output_edge(output_edge):
    print(f"energy: output edge {output_edge!r} is neither rise, fall nor None and is refused")
    with pytest.raises(ValueError, match="neither rise, fall nor None"):
        supply_energy(output_edge=output_edge)
