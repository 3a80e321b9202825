"""Direct temperature sweeps with stand-in sessions"""

import re
from pathlib import Path

import numpy as np
import pytest

from opvert.cells import characterize, kit
from opvert.inversion import model, stages, sweep

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
CONFIG_OPTIONS = "klu method=gear reltol=1e-3"
OWN_OPTIONS = characterize.cell_options(CONFIG_OPTIONS, 1.8)
VDD = 1.8
START_NS = 0.1


class SupplySession:
    """A session that holds each altered supply and prints it back, unless told to print otherwise."""

    def __init__(self, run_dir, answers=None, dropped=()):
        self.run_dir = Path(run_dir)
        self.log = self.run_dir / "sweep.log"
        self.answers = answers or {}
        self.dropped = set(dropped)
        self.levels = {}
        self.batches = []

    def run(self, commands):
        self.batches.append(list(commands))
        lines = []
        for command in commands:
            altered = re.fullmatch(r"alter (vsup_\w+) = (\S+)", command)
            printed = re.fullmatch(r"print @(vsup_\w+)\[dc\]", command)
            if altered:
                self.levels[altered.group(1)] = altered.group(2)
            elif printed and printed.group(1) not in self.dropped:
                name = printed.group(1)
                value = self.answers.get(name, f"{float(self.levels[name]):.10e}")
                lines.append(f"@{name}[dc] = {value}")
        return lines


def characteriser(session, cell=INVERTER):
    return characterize.CellCharacteriser(session, kit.read_cell(cell), VDD, kit.read_conventions(),
                                          characterize.read_ranges()[cell], OWN_OPTIONS)


@pytest.mark.parametrize("vdd", [1.4, 1.95])
def test_set_supply_moves_every_power_pin_and_reads_it_back(tmp_path, vdd):
    print(f"set_supply to {vdd:g} V: KAPWR, VPB and VPWR altered and printed back, abstol and the options follow")
    session = SupplySession(tmp_path)
    runner = characteriser(session)
    sweep.set_supply(runner, vdd, CONFIG_OPTIONS)
    pins = ("kapwr", "vpb", "vpwr")
    assert session.batches[-1] == ([f"alter vsup_{pin} = {vdd:g}" for pin in pins] + [f"option abstol={vdd * 1e-9:.4g}"]
                                   + [f"print @vsup_{pin}[dc]" for pin in pins])
    assert runner.vdd == vdd
    assert runner.options == f"{CONFIG_OPTIONS} chgtol=1e-16 trtol=0.15 abstol={vdd * 1e-9:.4g}"


@pytest.mark.parametrize("pin", ["vsup_kapwr", "vsup_vpwr"])
def test_set_supply_refuses_a_supply_read_back_at_another_level(tmp_path, pin):
    print(f"set_supply to 1.4 V with {pin} printed back at 1.8 V: SupplyMismatch names it, and vdd stays 1.8 V")
    session = SupplySession(tmp_path, answers={pin: "1.8000000000e+00"})
    runner = characteriser(session)
    with pytest.raises(sweep.SupplyMismatch, match=re.escape(f"{INVERTER}: {pin} holds 1.8 V where 1.4 V was asked; "
                                                              f"see {session.log}")):
        sweep.set_supply(runner, 1.4, CONFIG_OPTIONS)
    assert (runner.vdd, runner.options) == (VDD, OWN_OPTIONS)


@pytest.mark.parametrize("offset, refused", [(0.9e-6, False), (-0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)],
                         ids=["just above, inside", "just below, inside", "just above, past", "just below, past"])
def test_set_supply_read_back_at_its_tolerance(tmp_path, offset, refused):
    print(f"set_supply to 1.4 V with VPB printed back {offset * 1e6:+.1f} uV away: "
          f"{'refused' if refused else 'accepted'}")
    session = SupplySession(tmp_path, answers={"vsup_vpb": f"{1.4 + offset:.10e}"})
    runner = characteriser(session)
    if refused:
        with pytest.raises(sweep.SupplyMismatch, match="vsup_vpb holds"):
            sweep.set_supply(runner, 1.4, CONFIG_OPTIONS)
    else:
        sweep.set_supply(runner, 1.4, CONFIG_OPTIONS)
        assert runner.vdd == 1.4


@pytest.mark.parametrize("pin", ["vsup_kapwr", "vsup_vpb"])
def test_set_supply_refuses_a_missing_print(tmp_path, pin):
    print(f"set_supply to 1.4 V with no print of {pin}: SupplyMismatch names it")
    session = SupplySession(tmp_path, dropped=[pin])
    runner = characteriser(session)
    with pytest.raises(sweep.SupplyMismatch, match=re.escape(f"{pin} holds None V where 1.4 V was asked")):
        sweep.set_supply(runner, 1.4, CONFIG_OPTIONS)
    assert runner.vdd == VDD


def test_set_supply_refuses_a_read_back_of_nan(tmp_path):
    print("set_supply to 1.4 V with VPWR printed back as nan: SupplyMismatch")
    runner = characteriser(SupplySession(tmp_path, answers={"vsup_vpwr": "nan"}))
    with pytest.raises(sweep.SupplyMismatch, match="vsup_vpwr"):
        sweep.set_supply(runner, 1.4, CONFIG_OPTIONS)


def test_set_supply_refuses_a_read_back_that_is_not_a_number(tmp_path):
    print("set_supply to 1.4 V with VPWR printed back as text: SupplyMismatch")
    runner = characteriser(SupplySession(tmp_path, answers={"vsup_vpwr": "1.4O"}))
    with pytest.raises(sweep.SupplyMismatch, match="vsup_vpwr"):
        sweep.set_supply(runner, 1.4, CONFIG_OPTIONS)


class RecordingSession:
    def __init__(self):
        self.batches = []

    def run(self, commands):
        self.batches.append(list(commands))
        return []


class TightRunner:
    """A characteriser that records the options and step cap in force at each point run."""

    def __init__(self, options, failing=False):
        self.session = RecordingSession()
        self.options = options
        self.step_cap_ns = None
        self.settle_start, self.settle_tries = 1.0, characterize.SETTLE_TRIES
        self.failing = failing
        self.seen = []
        self.tails = []

    def set_temperature(self, temperature):
        self.temperature = temperature

    def point_edges(self, chosen):
        self.seen.append((self.options, self.step_cap_ns, self.temperature))
        self.tails.append((self.settle_start, self.settle_tries))
        if self.failing:
            raise characterize.MeasurementFailed("stand-in: no delay")
        return {("A-Y", "rise"): (None, 0.1234), ("A-Y", "fall"): (None, 0.2468)}


@pytest.mark.parametrize("own, tight, back", [
    (OWN_OPTIONS, OWN_OPTIONS.replace("reltol=1e-3", "reltol=1e-05"), "reltol=1e-3"),
    ("klu RELTOL=1e-4 method=gear", "klu reltol=1e-05 method=gear", "RELTOL=1e-4"),
    ("klu method=gear", "klu method=gear reltol=1e-05", "reltol=1e-3"),
], ids=["reltol given", "reltol in capitals", "options without reltol"])
def test_tight_delays_restore_the_own_options(own, tight, back):
    print(f"tight_delays with options '{own}': run at '{tight}' with a 2 ps step cap, then '{back}' is restored")
    runner = TightRunner(own)
    delays = sweep.tight_delays(runner, {}, 45.0)
    assert delays == pytest.approx({("A-Y", "rise"): 123.4, ("A-Y", "fall"): 246.8})
    assert runner.seen == [(tight, model.REPEAT_STEP_PS * 1e-3, 45.0)]
    assert runner.session.batches == [[f"option reltol={model.REPEAT_RELTOL:g}"], [f"option {back}"]]
    assert (runner.options, runner.step_cap_ns) == (own, None)
    assert runner.tails == [(sweep.TIGHT_SETTLE_START, characterize.SETTLE_TRIES + 1)]
    assert (runner.settle_start, runner.settle_tries) == (1.0, characterize.SETTLE_TRIES)


def test_tight_delays_restore_the_own_options_after_a_failed_measurement():
    print("tight_delays whose point run fails: the error passes on, and the own options and step cap are restored")
    runner = TightRunner(OWN_OPTIONS, failing=True)
    with pytest.raises(characterize.MeasurementFailed, match="stand-in"):
        sweep.tight_delays(runner, {}, 125.0)
    assert runner.seen == [(OWN_OPTIONS.replace("reltol=1e-3", "reltol=1e-05"), 0.002, 125.0)]
    assert runner.session.batches == [["option reltol=1e-05"], ["option reltol=1e-3"]]
    assert (runner.options, runner.step_cap_ns) == (OWN_OPTIONS, None)
    assert (runner.settle_start, runner.settle_tries) == (1.0, characterize.SETTLE_TRIES)


@pytest.mark.parametrize("cap, largest", [(None, "1.000000e-10"), (0.002, "2.000000e-12")])
def test_tran_line_takes_the_step_cap(tmp_path, cap, largest):
    print(f"tran_line of a 2 ns transient with step cap {cap} ns: largest step {largest} s")
    runner = characteriser(SupplySession(tmp_path))
    runner.step_cap_ns = cap
    assert runner.tran_line(2.0) == f"tran 2.000000e-12 2.000000e-09 0 {largest}"


def test_internal_nets_leave_out_the_ports():
    print("internal_nets of the extracted clkbufkapwr_8 and inputiso1p_1: every net that is no port, once, in order")
    for cell, nets in [(BUFFER, ["a_110_47"]), ("sky130_fd_sc_hd__lpflow_inputiso1p_1", ["a_68_297", "a_150_297"]),
                       (INVERTER, [])]:
        netlist = EXTRACTED / f"{cell}.spice"
        transistors = stages.read_transistors(netlist, cell)
        assert sweep.internal_nets(transistors, characterize.netlist_ports(netlist, cell)) == nets


def ramp(time, points):
    # interpolate a piecewise linear waveform through the given (time, volts) pairs
    times, volts = zip(*points)
    return np.interp(time, times, volts)


def waves(**nets):
    # make an input rising through half the supply at 0.15 ns and an output falling through it at 0.3 ns
    time = np.linspace(0.0, 2.0, 201)
    data = {"time": time,
            "input": ramp(time, [(0.0, 0.0), (0.1, 0.0), (0.2, VDD), (2.0, VDD)]),
            "output": ramp(time, [(0.0, VDD), (0.2, VDD), (0.4, 0.0), (2.0, 0.0)])}
    for name, points in nets.items():
        data[name] = ramp(time, points)
    return data


def test_crossings_of_nets_that_change_side():
    print("crossings_of: the input, the output and an internal net that changes side, each in seconds with its "
          "edge; a net that stays, a glitch that comes back and a net that crossed before the ramp are left out")
    data = waves(n1=[(0.0, VDD), (0.15, VDD), (0.35, 0.0), (2.0, 0.0)],
                 steady=[(0.0, 0.0), (2.0, 0.0)],
                 glitch=[(0.0, 0.0), (0.2, 0.0), (0.3, 1.2), (0.4, 0.0), (2.0, 0.0)],
                 early=[(0.0, 0.0), (0.02, 0.0), (0.06, VDD), (2.0, VDD)])
    found = sweep.crossings_of(data, "A", "Y", ["n1", "steady", "glitch", "early"], START_NS, VDD)
    assert list(found) == ["A", "Y", "n1"]
    for net, (moment, edge) in {"A": (0.15e-9, "rise"), "Y": (0.3e-9, "fall"), "n1": (0.25e-9, "fall")}.items():
        assert found[net][0] == pytest.approx(moment, rel=0, abs=1e-15)
        assert found[net][1] == edge


def test_crossings_of_a_net_that_glitches_before_it_changes_side():
    print("crossings_of: a net that glitches high, comes back and then rises is given its first rise after the ramp")
    data = waves(n1=[(0.0, 0.0), (0.15, 0.0), (0.25, VDD), (0.35, 0.0), (0.6, 0.0), (0.8, VDD), (2.0, VDD)])
    found = sweep.crossings_of(data, "A", "Y", ["n1"], START_NS, VDD)
    assert found["n1"][0] == pytest.approx(0.2e-9, rel=0, abs=1e-15)
    assert found["n1"][1] == "rise"


@pytest.mark.parametrize("flat, name", [("input", "A"), ("output", "Y")])
def test_crossings_of_refuse_an_arc_end_that_never_crosses(flat, name):
    print(f"crossings_of with the {flat} held low: SweepError names {name}")
    data = waves()
    data[flat] = np.zeros_like(data["time"])
    with pytest.raises(sweep.SweepError, match=f"^{name} does not cross half the supply in the crossing run"):
        sweep.crossings_of(data, "A", "Y", [], START_NS, VDD)


@pytest.mark.parametrize("crossed_ps, refused", [(100.99, False), (101.01, True), (99.01, False), (98.99, True)],
                         ids=["slower, inside", "slower, past", "faster, inside", "faster, past"])
def test_check_crossings_at_one_percent(crossed_ps, refused):
    print(f"check_crossings: crossings {crossed_ps:g} ps apart against a delay of 100 ps: "
          f"{'refused' if refused else 'accepted'}")
    found = {"A": (START_NS * 1e-9, "rise"), "Y": (START_NS * 1e-9 + crossed_ps * 1e-12, "fall")}
    if refused:
        with pytest.raises(sweep.CrossingMismatch, match=f"{INVERTER} A-Y fall: the crossings give"):
            sweep.check_crossings(INVERTER, "A-Y", "fall", found, "A", "Y", 100.0)
    else:
        sweep.check_crossings(INVERTER, "A-Y", "fall", found, "A", "Y", 100.0)


class WaveSession(SupplySession):
    """A session that writes the buffer's waveforms in seconds, as ngspice's wrdata does."""

    def run(self, commands):
        lines = super().run(commands)
        for command in commands:
            if command.startswith("wrdata "):
                _, name, *vectors = command.split()
                time = np.linspace(0.0, 2e-9, 201)
                columns = [ramp(time, [(0.0, 0.0), (0.1e-9, 0.0), (0.2e-9, VDD), (2e-9, VDD)]),
                           ramp(time, [(0.0, 0.0), (0.2e-9, 0.0), (0.3e-9, VDD), (2e-9, VDD)]),
                           ramp(time, [(0.0, VDD), (0.15e-9, VDD), (0.25e-9, 0.0), (2e-9, 0.0)])]
                rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(time, *columns)]
                (self.run_dir / name).write_text("\n".join([" ".join(["time", *vectors]), *rows]) + "\n")
                lines.append("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000")
        return lines


def buffer_crossings(tmp_path):
    session = WaveSession(tmp_path)
    runner = characteriser(session, BUFFER)
    runner.set_temperature(25.0)
    transient = characterize.Transient("A", "rise", "rise", (), 0.15, 0.08)
    return session, runner, sweep.node_crossings(runner, transient, ["a_110_47"])


def test_node_crossings_save_the_nets_for_one_run_only(tmp_path):
    print("node_crossings: the internal nets saved for the one transient, the usual vectors saved again after, "
          "and every net found with its edge")
    session, runner, found = buffer_crossings(tmp_path)
    batch = session.batches[-1]
    assert batch[:2] == ["delete all", "save v(a) v(x) v(xdut.a_110_47)"]
    assert batch[-3:] == ["destroy all", "delete all", f"save {' '.join(runner.saved)}"]
    assert "wrdata nodes.txt v(a) v(x) v(xdut.a_110_47)" in batch
    assert {net: edge for net, (_, edge) in found.items()} == {"A": "rise", "X": "rise", "a_110_47": "fall"}
    assert not (tmp_path / "nodes.txt").exists()


def test_node_crossings_give_seconds_that_check_against_the_delay(tmp_path):
    print("node_crossings of waveforms written in seconds: crossings in seconds, whose difference checks against "
          "the 100 ps delay")
    _, _, found = buffer_crossings(tmp_path)
    assert found["A"][0] == pytest.approx(0.15e-9, rel=0, abs=1e-15)
    sweep.check_crossings(BUFFER, "A-X", "rise", found, "A", "X", 100.0)
