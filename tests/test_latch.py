"""Latch probes and their outcomes"""

import numpy as np
import pytest

from opvert.cells import characterize, kit, latch
from opvert.cells.session import SessionError

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
VDD = 1.8
THRESHOLDS = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")}
TIME = np.linspace(0.0, 4.0, 401)


def ramp(start, end, low, high):
    return np.interp(TIME, [0.0, start, end, 4.0], [low, low, high, high])


def wave(data, output, enable=None):
    return {"time": TIME, "data": data, "enable": ramp(0.1, 0.2, 0, VDD) if enable is None else enable,
            "output": output}


def test_q_that_follows_in_time_is_captured():
    print("Q rises 0.3 ns after D, within a 0.33 ns allowance")
    data = ramp(1.0, 1.1, 0.0, VDD)
    output = ramp(1.3, 1.4, 0.0, VDD)
    assert latch.captured(wave(data, output), "data", "rise", VDD, VDD, THRESHOLDS, 0.9, 0.33)


def test_q_just_past_its_allowed_delay_is_lost():
    print("Q rises 0.3 ns after D, just past a 0.299 ns allowance")
    data = ramp(1.0, 1.1, 0.0, VDD)
    output = ramp(1.3, 1.4, 0.0, VDD)
    assert not latch.captured(wave(data, output), "data", "rise", VDD, VDD, THRESHOLDS, 0.9, 0.299)


def test_q_that_never_moves_is_lost_not_an_error():
    print("Q never moves after D rises: the probe is lost")
    data = ramp(1.0, 1.1, 0.0, VDD)
    output = np.zeros_like(TIME)
    assert not latch.captured(wave(data, output), "data", "rise", VDD, VDD, THRESHOLDS, 0.9, 10.0)


def test_q_short_of_the_rail_is_lost():
    print("Q ends 11 % of the rail short of its target: lost; 9 % short: captured")
    data = ramp(1.0, 1.1, 0.0, VDD)
    assert not latch.captured(wave(data, ramp(1.3, 1.4, 0.0, 0.89 * VDD)), "data", "rise", VDD, VDD,
                              THRESHOLDS, 0.9, 1.0)
    assert latch.captured(wave(data, ramp(1.3, 1.4, 0.0, 0.91 * VDD)), "data", "rise", VDD, VDD,
                          THRESHOLDS, 0.9, 1.0)


def test_falling_q_is_measured_from_the_opening_edge():
    print("Q falls 0.25 ns after SLEEP_B rises")
    enable = ramp(1.0, 1.2, 0.0, VDD)
    output = ramp(1.3, 1.4, VDD, 0.0)
    assert latch.captured(wave(np.zeros_like(TIME), output, enable), "enable", "fall", 0.0, VDD, THRESHOLDS,
                          0.9, 0.26)
    assert not latch.captured(wave(np.zeros_like(TIME), output, enable), "enable", "fall", 0.0, VDD, THRESHOLDS,
                              0.9, 0.24)


def test_q_that_rises_where_it_should_fall_is_lost():
    print("Q rises where the probe asks for a fall: lost")
    enable = ramp(1.0, 1.2, 0.0, VDD)
    output = ramp(1.3, 1.4, 0.0, VDD)
    assert not latch.captured(wave(np.zeros_like(TIME), output, enable), "enable", "fall", 0.0, VDD, THRESHOLDS,
                              0.9, 10.0)


def test_kept_level_and_a_glitch_past_the_band():
    print("Q kept within 10 % of its rail passes, a glitch to 11 % fails, in either sense")
    assert latch.kept(np.zeros(10), 0.0, VDD)
    glitch = np.zeros(10)
    glitch[5] = 0.09 * VDD
    assert latch.kept(glitch, 0.0, VDD)
    glitch[5] = 0.11 * VDD
    assert not latch.kept(glitch, 0.0, VDD)
    assert not latch.kept(VDD - glitch, VDD, VDD)
    assert latch.kept(VDD - glitch / 2, VDD, VDD)


def test_kept_refuses_an_empty_or_garbled_wave():
    print("an empty or NaN output wave is refused")
    with pytest.raises(latch.measure.BadWaveform):
        latch.kept([], 0.0, VDD)
    with pytest.raises(latch.measure.BadWaveform):
        latch.kept([0.0, float("nan")], 0.0, VDD)


def test_captured_refuses_a_garbled_wave():
    print("a wave whose time runs backwards is refused")
    bad = wave(ramp(1.0, 1.1, 0.0, VDD), ramp(1.3, 1.4, 0.0, VDD))
    bad["time"] = TIME[::-1]
    with pytest.raises(latch.measure.BadWaveform):
        latch.captured(bad, "data", "rise", VDD, VDD, THRESHOLDS, 0.9, 1.0)


def test_worst_pulse_width_in_both_orders():
    print("the larger of two pulse widths is written, in either order")
    assert latch.worst([0.31, 0.42]) == 0.42
    assert latch.worst([0.42, 0.31]) == 0.42
    with pytest.raises(characterize.CharacterisationError):
        latch.worst([])


def test_merged_points():
    print("a repeated point is dropped, a step or a point back in time is refused")
    assert latch.merged([(0, 0.0), (1.0, 1.8), (1.0, 1.8), (2.0, 0.0)]) == [(0, 0.0), (1.0, 1.8), (2.0, 0.0)]
    with pytest.raises(characterize.CharacterisationError, match="steps"):
        latch.merged([(0, 0.0), (1.0, 1.8), (1.0, 0.0)])
    with pytest.raises(characterize.CharacterisationError, match="backwards"):
        latch.merged([(0, 0.0), (1.0, 1.8), (0.5, 0.0)])


def test_leakage_states_hold_q():
    print("six leakage states: Q follows D while transparent, either level while closed")
    states = latch.latch_states("D", "SLEEP_B", "Q")
    assert len(states) == 6
    assert all(state["Q"] == state["D"] for state in states if state["SLEEP_B"])
    closed = {(state["D"], state["Q"]) for state in states if not state["SLEEP_B"]}
    assert closed == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_printed_values_are_read_or_refused():
    print("leakage lines are read by name, and a missing or garbled one is refused")
    lines = ["leak_vpwr = -1.25e-12", "noise", "leak_vpb = 2e-15"]
    pattern = latch.PRINTED_VALUE
    assert characterize.read_currents(lines, ["leak_vpwr", "leak_vpb"], "D", pattern) == {
        "leak_vpwr": -1.25e-12, "leak_vpb": 2e-15}
    with pytest.raises(characterize.LeakageReadError, match="printed no leak_vpb"):
        characterize.read_currents(lines[:1], ["leak_vpwr", "leak_vpb"], "D", pattern)
    with pytest.raises(characterize.LeakageReadError, match="not a finite"):
        characterize.read_currents(["leak_vpwr = nan"], ["leak_vpwr"], "D", pattern)


class FailingSession:
    """Answers the set-up commands and stops at the first transient, as ngspice does on a non-converged run."""

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.log = run_dir / "stand_in.log"

    def run(self, commands):
        if any(command.startswith("tran") for command in commands):
            raise SessionError(f"ngspice reported an error in batch 3 (Error: timestep too small); see {self.log}")
        return []


def test_probe_whose_run_fails_stops_the_cell(tmp_path):
    print("a probe whose ngspice run fails raises the session's named error")
    kit_cell = kit.read_cell(CELL)
    runner = latch.LatchCharacteriser(FailingSession(tmp_path), kit_cell, VDD, kit.read_conventions(),
                                      characterize.CellRange(0.01, 1.5, 0.0005, 0.16), "klu")
    runner.gap = 0.5
    with pytest.raises(SessionError, match="timestep too small"):
        runner.setup_probe("rise", 0.01, 0.01, 0.2, 0.3)
    with pytest.raises(SessionError, match="timestep too small"):
        runner.search("setup", lambda value: runner.hold_probe("fall", 0.01, 0.01, value, 0.3), -1.0, 1.0)


def test_cell_without_a_latch_group_is_refused(tmp_path):
    print("a combinational cell is refused by the latch characteriser")
    kit_cell = kit.read_cell("sky130_fd_sc_hd__lpflow_inputiso1p_1")
    with pytest.raises(latch.NoLatchGroup):
        latch.LatchCharacteriser(FailingSession(tmp_path), kit_cell, VDD, kit.read_conventions(),
                                 characterize.CellRange(0.01, 1.5, 0.0005, 0.16), "klu")


class LeakageSession:
    """Prints each supply's current at a tenth of the hold and at its end, the end drawing early * ratio."""

    def __init__(self, run_dir, ratio):
        self.run_dir = run_dir
        self.log = run_dir / "stand_in.log"
        self.ratio = ratio

    def run(self, commands):
        lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"] if any(
            command.startswith("tran") for command in commands) else []
        for command in commands:
            if command.startswith("print leak_"):
                name = command.split()[1]
                current = -1e-12 * (self.ratio if name.startswith("leak_end") else 1.0)
                lines.append(f"{name} = {current:.9e}")
        return lines


@pytest.mark.parametrize("ratio, settled", [(1.0099, True), (1.0103, False), (0.9902, True), (0.9899, False)])
def test_leakage_must_settle_within_one_percent(tmp_path, ratio, settled):
    print(f"a stored state whose current ends at {ratio} times its early value is "
          f"{'taken' if settled else 'refused'}")
    runner = latch.LatchCharacteriser(LeakageSession(tmp_path, ratio), kit.read_cell(CELL), VDD,
                                      kit.read_conventions(), characterize.CellRange(0.01, 1.5, 0.0005, 0.16), "klu")
    runner.set_temperature(25.0)
    runner.gap = 0.5
    if settled:
        states = runner.leakage()
        assert len(states) == 6
        assert all(state.value_nw == pytest.approx(2 * 1e-12 * VDD * 1e9 * ratio) for state in states)
    else:
        with pytest.raises(latch.LeakageNotSettled, match="at 100 ms and .* at 1000 ms"):
            runner.leakage()


def test_latch_input_power_conditions(tmp_path):
    print("the latch's D power holds while closed, SLEEP_B's where Q already holds D")
    runner = latch.LatchCharacteriser(FailingSession(tmp_path), kit.read_cell(CELL), VDD, kit.read_conventions(),
                                      characterize.CellRange(0.01, 1.5, 0.0005, 0.16), "klu")
    assert runner.input_power_when("D") == "!SLEEP_B"
    assert runner.input_power_when("SLEEP_B") == "(!D&!Q)|(D&Q)"
