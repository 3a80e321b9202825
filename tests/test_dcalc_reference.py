"""dcalc reference deck"""

import math
from pathlib import Path

import pytest

from opvert.timing import reference

CASES = Path(__file__).parent / "cases" / "dcalc"
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}
RESISTANCE = 2e3
CAPACITANCE = 50e-15
VDD = 1.8


def library(**changes):
    fields = dict(cell="rc_stage", inputs=("A",), output="Y", function="A", rails={"VGND": 0.0, "VPWR": VDD},
                  thresholds=THRESHOLDS, slew_derate=1.0, latch=None, timing_types={"A": "combinational"},
                  whens={})
    fields.update(changes)
    return reference.Library(**fields)


# closed form of a ramp into an RC stage
def ramp_response(t, ramp, tau):
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)


def crossing_time(level, ramp, tau):
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp, tau) < level else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_stage_against_the_closed_form(tmp_path, edge):
    slew_ns, load_pf = 0.3, 0.025
    tau = RESISTANCE * (CAPACITANCE + load_pf * 1e-12)
    ramp = slew_ns * 1e-9 / 0.6
    delay = crossing_time(0.5, ramp, tau) - ramp / 2
    slew = crossing_time(0.8, ramp, tau) - crossing_time(0.2, ramp, tau)
    print(f"closed form: delay {delay * 1e12:.2f} ps, slew {slew * 1e12:.2f} ps")

    stimulus = reference.Stimulus("A-Y", "A", edge, edge, (), slew_ns, load_pf)
    measured = reference.run_reference(library(), [stimulus], ["A", "Y", "VGND", "VPWR"], CASES / "rc_stage.spice",
                                       "* no device models", "method=gear reltol=1e-4", "rc", 27.0, VDD, tmp_path)
    print(f"ngspice: delay {measured[0].delay_ns * 1e3:.2f} ps, slew {measured[0].slew_ns * 1e3:.2f} ps")
    assert measured[0].delay_ns * 1e-9 == pytest.approx(delay, rel=0.01)
    assert measured[0].slew_ns * 1e-9 == pytest.approx(slew, rel=0.01)


def test_slew_derate_scales_the_ramp_and_the_measured_slew(tmp_path):
    # a derate of 0.5 at 0.3 ns drives the ramp of 0.15 ns underated, and doubles the slew read back
    ports = ["A", "Y", "VGND", "VPWR"]
    derated = reference.run_reference(library(slew_derate=0.5), [reference.Stimulus("A-Y", "A", "rise", "rise", (),
                                      0.3, 0.025)], ports, CASES / "rc_stage.spice", "* no device models",
                                      "method=gear reltol=1e-4", "rc", 27.0, VDD, tmp_path / "derated")
    plain = reference.run_reference(library(), [reference.Stimulus("A-Y", "A", "rise", "rise", (), 0.15, 0.025)],
                                    ports, CASES / "rc_stage.spice", "* no device models", "method=gear reltol=1e-4",
                                    "rc", 27.0, VDD, tmp_path / "plain")
    print(f"derated: {derated[0]}, plain at half the slew: {plain[0]}")
    assert derated[0].delay_ns == pytest.approx(plain[0].delay_ns, rel=1e-6)
    assert derated[0].slew_ns == pytest.approx(2 * plain[0].slew_ns, rel=1e-6)


@pytest.mark.parametrize("log", [
    "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\n",
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 26.000000 and TNOM = 27\n",
    "no analysis line\n",
])
def test_a_temperature_other_than_the_corners_is_refused(log):
    with pytest.raises(reference.TemperatureMismatch):
        reference.check_temperature(log, 25.0, "log")


def test_the_corners_temperature_is_read_back():
    assert reference.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", -40.0,
                                       "log") == -40.0


def test_a_failed_measure_is_refused(tmp_path):
    # a fall edge asked of a rising stage never crosses
    stimulus = reference.Stimulus("A-Y", "A", "rise", "fall", (), 0.1, 0.01)
    with pytest.raises(reference.MeasureFailed):
        reference.run_reference(library(), [stimulus], ["A", "Y", "VGND", "VPWR"], CASES / "rc_stage.spice",
                                "* no device models", "method=gear reltol=1e-4", "rc", 27.0, VDD, tmp_path)


# measures read back
def test_measures_are_read_by_name():
    log = "delay_0             =  1.500000e-10 targ=  4.0e-10 trig=  2.5e-10\nslew_0 = 3.0e-11 targ= 1 trig= 0\n"
    measured = reference.read_measures(log, 1, "log", 1.0)
    assert measured[0] == reference.Measured(pytest.approx(0.15), pytest.approx(0.03))


@pytest.mark.parametrize("log", [
    "delay_0 = 1.5e-10 targ= 1 trig= 0\n",
    "delay_0 = 1.5e-10\nslew_0 = nan\n",
    "delay_0 = 1.5e-10\ndelay_0 = 1.6e-10\nslew_0 = 3e-11\n",
    " .meas tran slew_0 trig v(n0_y) val=0.36 rise=1 failed!\ndelay_0 = 1.5e-10\nslew_0 = 3e-11\n",
])
def test_a_missing_or_garbled_measure_fails(log):
    with pytest.raises(reference.MeasureFailed):
        reference.read_measures(log, 1, "log", 1.0)


# functions and side states
@pytest.mark.parametrize("text, levels, expected", [
    ("A&!SLEEP", {"A": 1, "SLEEP": 0}, True),
    ("A&!SLEEP", {"A": 1, "SLEEP": 1}, False),
    ("(A|SLEEP)", {"A": 0, "SLEEP": 1}, True),
    ("!A", {"A": 1}, False),
    ("A'", {"A": 0}, True),
    ("A ^ B", {"A": 1, "B": 1}, False),
    ("A+B*C", {"A": 0, "B": 1, "C": 1}, True),
])
def test_functions_are_evaluated(text, levels, expected):
    assert reference.evaluate(text, levels) is expected


@pytest.mark.parametrize("text", ["A&", "(A|B", "A&C", "A % B", ""])
def test_a_garbled_function_fails(text):
    with pytest.raises(reference.BadFunction):
        reference.evaluate(text, {"A": 1, "B": 0})


def test_side_states_of_an_isolation_buffer():
    cell = library(inputs=("A", "SLEEP"), output="X", function="(A&!SLEEP)",
                   timing_types={"A": "combinational", "SLEEP": "combinational"})
    assert reference.side_states(cell, "A", "rise", "rise") == [(("SLEEP", 0),)]
    assert reference.side_states(cell, "SLEEP", "fall", "rise") == [(("A", 1),)]
    assert reference.side_states(cell, "SLEEP", "rise", "rise") == []


def test_a_when_narrows_the_side_states():
    cell = library(inputs=("A", "B"), output="X", function="A|B", timing_types={"A": "combinational"},
                   whens={"A": "!B"})
    assert reference.side_states(cell, "A", "rise", "rise") == [(("B", 0),)]


def test_an_arc_that_cannot_move_the_output_is_refused():
    cell = library(inputs=("A", "B"), output="X", function="A&B&!B")
    with pytest.raises(reference.NoSideState):
        reference.stimuli(cell, "A", "rise", "A-X-rise-any", 0.1, 0.01)


# the latch
LATCH = dict(cell="latch", inputs=("D", "SLEEP_B"), output="Q", function="IQ",
             latch={"names": ("IQ", "IQ_N"), "data_in": "D", "enable": "SLEEP_B"},
             timing_types={"D": "combinational", "SLEEP_B": "rising_edge"})


def test_latch_data_arc_holds_the_enable_open():
    found = reference.stimuli(library(**LATCH), "D", "fall", "D-Q-fall-any", 0.1, 0.01)
    assert [(s.input_edge, s.side_state, s.stored) for s in found] == [("fall", (("SLEEP_B", 1),), False)]


@pytest.mark.parametrize("edge, level", [("rise", 1), ("fall", 0)])
def test_latch_enable_arc_stores_the_opposite_state(edge, level):
    found = reference.stimuli(library(**LATCH), "SLEEP_B", edge, "SLEEP_B-Q-any", 0.1, 0.01)
    assert [(s.input_edge, s.side_state, s.stored) for s in found] == [("rise", (("D", level),), True)]
    lines, start, end = reference.copy_lines(library(**LATCH), found[0], 0, ["D", "Q", "SLEEP_B", "VGND", "VPWR"],
                                             VDD)
    data = next(line for line in lines if line.startswith("v0_d "))
    assert data.endswith(f"{reference.STORE_DATA_NS + reference.STORE_EDGE_NS:g}n {VDD * level:g})")
    assert start == reference.STORE_OPEN_NS


def test_a_latch_of_another_form_is_refused():
    cell = library(**dict(LATCH, timing_types={"D": "combinational", "SLEEP_B": "falling_edge"}))
    with pytest.raises(reference.UnsupportedCell):
        reference.stimuli(cell, "SLEEP_B", "rise", "SLEEP_B-Q-any", 0.1, 0.01)


# the deck
def test_deck_measures_each_copy_on_its_own_nets():
    cell = library(inputs=("A", "SLEEP"), output="X", function="(A&!SLEEP)",
                   timing_types={"A": "combinational", "SLEEP": "combinational"})
    copies = [reference.Stimulus("A-X-rise-last", "A", "rise", "rise", (("SLEEP", 0),), 0.2, 0.01),
              reference.Stimulus("SLEEP-X-fall-any", "SLEEP", "rise", "fall", (("A", 1),), 0.4, 0.05)]
    deck = reference.reference_deck(cell, copies, ["A", "SLEEP", "VGND", "VPWR", "X"], CASES / "rc_stage.spice",
                                    "* models", "reltol=1e-4", "tt_025C_1v80", 25.0, VDD)
    print(deck)
    assert "x0 n0_a n0_sleep vgnd vpwr n0_x rc_stage" in deck
    assert "v1_a n1_a 0 dc 1.8" in deck and "v0_sleep n0_sleep 0 dc 0" in deck
    assert ".meas tran delay_1 trig v(n1_sleep) val=0.9 rise=1 td=0.1n targ v(n1_x) val=0.9 fall=1 td=0.1n" in deck
    assert ".meas tran slew_1 trig v(n1_x) val=1.44 fall=1 td=0.1n targ v(n1_x) val=0.36 fall=1 td=0.1n" in deck
    assert ".meas tran slew_0 trig v(n0_x) val=0.36 rise=1 td=0.1n targ v(n0_x) val=1.44 rise=1 td=0.1n" in deck
    assert "c1 n1_x 0 0.05p" in deck and ".temp 25" in deck
    # the ramp of the second copy lasts its slew over the 60 % between the slew thresholds
    assert f"v1_sleep n1_sleep 0 pwl(0n 0 0.1n 0 {0.1 + 0.4 / 0.6:.6g}n 1.8)" in deck
