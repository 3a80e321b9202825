"""Latch searches and leakage with stand-in probes"""

import re

import numpy as np
import pytest

from opvert.cells import characterize, kit, latch
from opvert.cells.arcs import when_string

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
VDD = 1.8
RANGE = characterize.CellRange(0.01, 1.5, 0.0005, 0.16)
RESOLUTION_NS = 0.0011
PWL_LINE = re.compile(r"^alter @vin_(\w+)\[pwl\] = \[ (.*) \]$")


class QuietSession:
    """Answers the set-up commands and refuses any transient, so that only stand-in probes run."""

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.log = run_dir / "stand_in.log"
        self.commands = []

    def run(self, commands):
        self.commands += commands
        if any(command.startswith("tran") for command in commands):
            raise AssertionError("a transient reached the session where a stand-in probe was expected")
        return []


class LatchLeakageSession:
    """Answers each leakage transient with a supply current set by the D, SLEEP_B and stored Q of its stimulus."""

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.log = run_dir / "stand_in.log"
        self.states = []

    def run(self, commands):
        if not any(command.startswith("tran") for command in commands):
            return []

        # read the last level of D and SLEEP_B, and the D that SLEEP_B closed on
        waves = {}
        for command in commands:
            match = PWL_LINE.match(command)
            if match:
                numbers = [float(token) for token in match.group(2).split()]
                waves[match.group(1)] = (numbers[0::2], numbers[1::2])
        data_times, data_volts = waves["d"]
        enable_times, enable_volts = waves["sleep_b"]
        data, enable = int(data_volts[-1] > VDD / 2), int(enable_volts[-1] > VDD / 2)
        if enable:
            stored = data
        else:
            closing = next(k for k in range(1, len(enable_volts)) if enable_volts[k] < VDD / 2)
            (t0, t1), (v0, v1) = enable_times[closing - 1:closing + 1], enable_volts[closing - 1:closing + 1]
            close = t0 + (t1 - t0) * (v0 - VDD / 2) / (v0 - v1)
            stored = int(np.interp(close, data_times, data_volts) > VDD / 2)
        self.states.append({"D": data, "SLEEP_B": enable, "Q": stored})

        # print every supply's current at both moments
        current = -1e-12 * leakage_weight(data, enable, stored)
        lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
        lines += [f"{command.split()[1]} = {current:.9e}" for command in commands if command.startswith("print leak_")]
        return lines


def leakage_weight(data, enable, stored):
    return 1 + data + 2 * enable + 4 * stored


def characteriser(session, cell_range=RANGE):
    runner = latch.LatchCharacteriser(session, kit.read_cell(CELL), VDD, kit.read_conventions(), cell_range, "klu")
    runner.set_temperature(25.0)
    runner.gap = 0.5
    return runner


def latch_wave(enable_points, data_points, stop, delay):
    # let Q follow D after a fixed delay while SLEEP_B is high, and hold it while low
    time = np.linspace(0.0, stop, 4001)
    enable_times, enable_volts = zip(*latch.merged(enable_points))
    data_times, data_volts = zip(*latch.merged(data_points))
    open_late = np.interp(time - delay, enable_times, enable_volts) > VDD / 2
    data_late = np.interp(time - delay, data_times, data_volts)
    output = np.empty_like(time)
    level = data_late[0]
    for k in range(len(time)):
        if open_late[k]:
            level = data_late[k]
        output[k] = level
    return {"time": time, "enable": np.interp(time, enable_times, enable_volts),
            "data": np.interp(time, data_times, data_volts), "output": output}


def middle_crossings(points):
    # find where a stimulus crosses half the rail on its straight segments
    crossings = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0:
            crossings.append(t0 + (t1 - t0) * (v0 - VDD / 2) / (v0 - v1))
    return crossings


def test_constraint_slews_run_from_the_least_slew(tmp_path):
    print("the constraint slews run from the least to the greatest slew of the cell range")
    runner = characteriser(QuietSession(tmp_path))
    assert runner.slews == pytest.approx([0.01, (0.01 * 1.5) ** 0.5, 1.5])
    assert runner.preamble_slew == pytest.approx((0.01 * 1.5) ** 0.5)


def test_constraint_slews_just_apart_are_taken(tmp_path):
    print("a slew range only a millionth wide still gives three increasing constraint slews")
    runner = characteriser(QuietSession(tmp_path), characterize.CellRange(0.5, 0.5000005, 0.0005, 0.16))
    assert runner.slews[0] < runner.slews[1] < runner.slews[2]


@pytest.mark.parametrize("label, low, high", [("reversed", 1.5, 0.01), ("equal", 0.5, 0.5),
                                              ("not a number", float("nan"), 1.5)])
def test_constraint_slews_that_do_not_increase_are_refused(tmp_path, label, low, high):
    print(f"a slew range of {low} ns to {high} ns ({label}) is refused before any transient")
    session = QuietSession(tmp_path)
    with pytest.raises(latch.UnorderedConstraintSlews, match="do not increase strictly") as caught:
        latch.LatchCharacteriser(session, kit.read_cell(CELL), VDD, kit.read_conventions(),
                                 characterize.CellRange(low, high, 0.0005, 0.16), "klu")
    print(f"  {caught.value}")
    assert not any(command.startswith("tran") for command in session.commands)


def data_reference(edge, slew):
    return 0.20 + 0.05 * slew + (0.02 if edge == "fall" else 0.0)


def enable_reference(edge, slew):
    return 0.25 + 0.04 * slew + (0.01 if edge == "fall" else 0.0)


def stand_in_reference(runner):
    def reference(pin, edge, slew):
        if pin == runner.data:
            return data_reference(edge, slew)
        assert pin == runner.enable
        return enable_reference(edge, slew)
    return reference


def setup_limit(edge, data_slew, enable_slew):
    return 0.05 + 0.10 * data_slew - 0.03 * enable_slew + (0.02 if edge == "fall" else 0.0)


def hold_limit(edge, data_slew, enable_slew):
    return -0.04 + 0.02 * data_slew + 0.06 * enable_slew - (0.01 if edge == "fall" else 0.0)


def test_setup_and_hold_fill_their_tables(tmp_path):
    print("setup and hold limits that differ by edge, data slew and enable slew land in their own cells")
    runner = characteriser(QuietSession(tmp_path))
    runner.reference = stand_in_reference(runner)

    # pass each probe at and above its own limit
    def setup_probe(edge, data_slew, enable_slew, value, reference):
        assert reference == data_reference(edge, data_slew)
        return value >= setup_limit(edge, data_slew, enable_slew)

    def hold_probe(edge, data_slew, enable_slew, value, reference):
        assert reference == data_reference(edge, data_slew)
        return value >= hold_limit(edge, data_slew, enable_slew)

    runner.setup_probe, runner.hold_probe = setup_probe, hold_probe
    setup, hold = runner.setup_and_hold()

    # check both constraints cell by cell, the data slew on index_1 and the enable slew on index_2
    for constraint, kind, limit in ((setup, "setup_falling", setup_limit), (hold, "hold_falling", hold_limit)):
        assert (constraint.pin, constraint.related_pin, constraint.timing_type) == ("D", "SLEEP_B", kind)
        assert sorted(constraint.tables) == ["fall_constraint", "rise_constraint"]
        for edge in latch.EDGES:
            table = constraint.tables[f"{edge}_constraint"]
            print(f"  {kind} {edge}_constraint: {np.round(table.values, 4).tolist()}")
            assert table.index_1 == runner.slews and table.index_2 == runner.slews
            expected = [[limit(edge, data_slew, enable_slew) for enable_slew in runner.slews]
                        for data_slew in runner.slews]
            assert np.allclose(table.values, expected, rtol=0, atol=RESOLUTION_NS)

    print("  every search is named by its kind and its edges")
    names = [record["search"] for record in runner.searches]
    assert len(names) == 2 * 2 * len(runner.slews) ** 2
    assert names[:2] == ["setup D rise at 0.01 ns, SLEEP_B fall at 0.01 ns",
                         "hold D rise at 0.01 ns, SLEEP_B fall at 0.01 ns"]
    assert all(re.fullmatch(r"(setup|hold) D (rise|fall) at \S+ ns, SLEEP_B fall at \S+ ns", name) for name in names)


def pulse_limit(edge, slew, runner):
    floor = max(runner.ramp_ns(slew, "rise"), runner.ramp_ns(slew, "fall"))
    return floor + (0.05 + 0.10 * slew if edge == "rise" else 0.08 - 0.02 * slew)


def test_pulse_width_curve_takes_the_worse_edge_at_each_slew(tmp_path):
    print("pulse widths that rise with slew, the fall edge worse at sharp slews and the rise edge at slow ones")
    runner = characteriser(QuietSession(tmp_path))
    runner.reference = stand_in_reference(runner)

    def pulse_probe(edge, slew, width, reference):
        assert reference == enable_reference(edge, slew)
        return width >= pulse_limit(edge, slew, runner)

    runner.pulse_probe = pulse_probe
    constraint = runner.pulse_width()
    assert (constraint.pin, constraint.related_pin, constraint.timing_type) == ("SLEEP_B", "SLEEP_B", "min_pulse_width")
    assert list(constraint.tables) == ["rise_constraint"]
    curve = constraint.tables["rise_constraint"]
    print(f"  index_1 {np.round(curve.index_1, 4).tolist()}, values {np.round(curve.values, 4).tolist()}")

    # check the slews on the index and the worse edge's width as each value
    expected = [max(pulse_limit(edge, slew, runner) for edge in latch.EDGES) for slew in runner.slews]
    assert pulse_limit("fall", runner.slews[0], runner) > pulse_limit("rise", runner.slews[0], runner)
    assert pulse_limit("rise", runner.slews[-1], runner) > pulse_limit("fall", runner.slews[-1], runner)
    assert curve.index_1 == runner.slews
    assert all(low < high for low, high in zip(curve.index_1, curve.index_1[1:]))
    assert np.allclose(curve.values, expected, rtol=0, atol=RESOLUTION_NS)


@pytest.mark.parametrize("edge", latch.EDGES)
@pytest.mark.parametrize("position", [0, -1], ids=["least slew", "greatest slew"])
def test_pulse_probe_runs_a_tail_past_the_closing_edge(tmp_path, edge, position):
    runner = characteriser(QuietSession(tmp_path))
    slew, reference = runner.slews[position], 0.3
    width = runner.ramp_ns(slew, "rise") + 0.3
    print(f"a {width:.4g} ns pulse at {slew:.4g} ns for Q {edge} runs one tail past its closing edge")
    runs = []

    def probe(enable_points, data_points, stop):
        runs.append((list(enable_points), list(data_points), stop))
        return latch_wave(enable_points, data_points, stop, 0.25)

    runner.probe = probe
    assert runner.pulse_probe(edge, slew, width, reference)
    enable_points, data_points, stop = runs[0]

    # check the pulse between its 50 % points and the stop after its closing ramp
    opening, closing = middle_crossings(latch.merged(enable_points))[-2:]
    print(f"  SLEEP_B opens at {opening:.4g} ns, closes at {closing:.4g} ns, and the run stops at {stop:.4g} ns")
    assert closing - opening == pytest.approx(width)
    assert enable_points[-1][1] == 0.0
    assert stop == pytest.approx(enable_points[-1][0] + runner.tail(reference))
    assert data_points[-1][1] == runner.level(latch.LEVELS[edge][1])
    assert data_points[-1][0] < opening


@pytest.mark.parametrize("delay, passes", [(0.315, True), (0.345, False)])
def test_pulse_probe_judges_the_delay_against_the_allowance(tmp_path, delay, passes):
    print(f"Q that follows SLEEP_B by {delay} ns against an allowance of 0.33 ns is "
          f"{'captured' if passes else 'lost'}")
    runner = characteriser(QuietSession(tmp_path))
    runner.probe = lambda enable_points, data_points, stop: latch_wave(enable_points, data_points, stop, delay)
    assert runner.pulse_probe("rise", runner.slews[0], 0.8, 0.3) == passes


def test_leakage_states_hold_the_levels_they_name(tmp_path):
    print("each of the six leakage states is stored as named, and its power is written under its own when")
    session = LatchLeakageSession(tmp_path)
    runner = characteriser(session)
    states = runner.leakage()
    sources = sum(pg_type in characterize.POWER_TYPES for _, pg_type in runner.supplies)
    named = [{"D": data, "SLEEP_B": enable, "Q": stored}
             for data, enable, stored in ((1, 1, 1), (0, 1, 0), (1, 0, 1), (1, 0, 0), (0, 0, 1), (0, 0, 0))]
    for state in states:
        print(f"  {state.when}: {state.value_nw:.4g} nW")

    # check the stimulus stored each named state and its power
    assert session.states == named
    expected = {when_string(state): sources * 1e-12 * leakage_weight(*state.values()) * VDD * 1e9 for state in named}
    assert {state.when: state.value_nw for state in states} == pytest.approx(expected)
    assert len(states) == len(expected)
