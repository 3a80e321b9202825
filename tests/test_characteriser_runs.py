"""Characteriser batches on a stand-in session"""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from opvert.cells import characterize, kit

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
INPUTISO1P = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
OPTIONS = "klu method=gear reltol=1e-3"
OPTION_BLOCK = (Path(__file__).parent / "cases" / "options_block_tt.txt").read_text().splitlines()
VDD = 1.8
TRAN = re.compile(r"^tran \S+ (\S+) ")
WRDATA = re.compile(r"^wrdata (\S+) (.+)$")
RAMP = re.compile(r"^alter @vin_(\w+)\[pwl\] = \[ 0 (\S+) (\S+) \S+ (\S+) (\S+) 1 \S+ \]$")
HELD = re.compile(r"^alter @vin_(\w+)\[pwl\] = \[ 0 (\S+) 1 \S+ \]$")
LOAD = re.compile(r"^alter cload = (\S+)$")

# Each made-up supply current is a leakage delivered throughout and a triangular pulse of PULSE_NS after the
# input ramp ends, peaking at the supply's own current (in A, and negative in ngspice, which delivers it).
LEAKAGE_A = 1e-9
PULSE_NS = 0.2
PULSE_PEAK_A = {"i(vsup_kapwr)": 1e-4, "i(vsup_vpb)": 2e-5, "i(vsup_vpwr)": 3e-6}

# each pulse holds peak * PULSE_NS / 2 of charge, so the three of clkinvkapwr_2 draw 1.23e-14 C at 1.8 V,
# and the two of inputiso1p_1 (VPB and VPWR) 2.3e-15 C
PULSE_ENERGY_PJ = 1.23e-14 * 1.8 * 1e12
ISO_PULSE_ENERGY_PJ = 2.3e-15 * 1.8 * 1e12


class StandInSession:
    """Writes a made-up output edge, supply and load currents for every wrdata, settled once the transient
    reaches settle_ns."""

    def __init__(self, run_dir, settle_ns, temperature=25.0, holds=None, scale=None):
        self.run_dir = Path(run_dir)
        self.settle_ns = settle_ns
        self.temperature = temperature
        self.holds = holds or (lambda side: False)
        self.scale = scale or (lambda side: 1.0)
        self.batches = []
        self.log = self.run_dir / "stand_in.log"

    def run(self, commands):
        self.batches.append(list(commands))
        if commands and commands[0] == "echo opvert options":
            return OPTION_BLOCK
        lines = []
        ramp, stop, side, load = None, None, {}, None
        for command in commands:
            if LOAD.match(command):
                load = float(LOAD.match(command).group(1))
            if RAMP.match(command):
                ramp = [float(value) for value in RAMP.match(command).groups()[1:]]
            if HELD.match(command):
                pin, level = HELD.match(command).groups()
                side[pin] = int(float(level) > VDD / 2)
            if TRAN.match(command):
                stop = float(TRAN.match(command).group(1)) * 1e9
                lines.append(f"Doing analysis at TEMP = {self.temperature:f} and TNOM = 27.000000")
            if WRDATA.match(command):
                name, vectors = WRDATA.match(command).groups()
                self.write(name, vectors.split(), ramp, stop, side, load)
                side = {}
        return lines

    def write(self, name, vectors, ramp, stop, side, load):
        # sample the ramp and pulse corners exactly, so that the trapezoid rule integrates the pulses exactly
        low, start, end, high = ramp[0], ramp[1] * 1e9, ramp[2] * 1e9, ramp[3]
        corners = [start, end, end + 0.1, end + 0.2, end + 0.3]
        time = np.unique(np.concatenate((np.linspace(0.0, stop, 400), [t for t in corners if t < stop])))
        vin = np.interp(time, [0, start, end, stop], [low, low, high, high])

        # the output falls 0.1 ns after the input ramp ends, and reaches its rail only by settle_ns
        final = 0.0 if high > low else VDD
        level = final if stop >= self.settle_ns else VDD / 2
        vout = np.interp(time, [0, end + 0.1, end + 0.3, stop], [VDD - final, VDD - final, level, level])
        if self.holds(side):
            vout = np.full_like(time, VDD)

        # the load takes its charge in a triangle over the output edge
        swing = vout[-1] - vout[0]
        load_pulse = np.interp(time, [0, end + 0.1, end + 0.2, end + 0.3, stop + 1], [0, 0, 1, 0, 0])
        load_current = load_pulse * load * swing / 0.1e-9

        # write each vector by its name
        pulse = np.interp(time, [0, end, end + PULSE_NS / 2, end + PULSE_NS, stop + 1], [0, 0, 1, 0, 0])
        columns = [time * 1e-9, vin, vout]
        for vector in vectors[2:]:
            if vector.startswith("i(vin_"):
                columns.append(np.zeros_like(time))
            elif vector == "@cload[i]":
                columns.append(load_current)
            else:
                columns.append(-LEAKAGE_A - PULSE_PEAK_A[vector] * self.scale(side) * pulse)
        rows = ["time " + " ".join(vectors)]
        rows += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
        (self.run_dir / name).write_text("\n".join(rows) + "\n")


def characteriser(session, options=OPTIONS, temperature=25.0, cell=CELL, function=None):
    kit_cell = kit.read_cell(cell)
    if function is not None:
        pins = tuple(replace(pin, function=function) if pin.direction == "output" else pin for pin in kit_cell.pins)
        kit_cell = replace(kit_cell, pins=pins)
    runner = characterize.CellCharacteriser(session, kit_cell, VDD, kit.read_conventions(),
                                            characterize.read_ranges()[cell], options)
    runner.set_temperature(temperature)
    return runner


def transients(count):
    return [characterize.Transient("A", "rise", "fall", (), 0.1, 0.001 * (k + 1)) for k in range(count)]


def tran_stops(batch):
    return [float(TRAN.match(command).group(1)) * 1e9 for command in batch if TRAN.match(command)]


def test_settled_edges_take_one_batch(tmp_path):
    print("three edges that settle at once take one batch and one option read-back")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    results = runner.measure(transients(3))
    assert len(results) == 3 and runner.count == 3
    firsts = [batch[0] for batch in session.batches]
    assert firsts == ["set wr_singlescale", "option temp = 25",
                      "alter @vin_a[pwl] = [ 0 0 1.000000e-10 0 2.666667e-10 1.8 1 1.8 ]", "echo opvert options"]
    assert len(tran_stops(session.batches[2])) == 3


def test_unsettled_edge_is_rerun_with_a_longer_tail(tmp_path):
    print("an edge that settles only with a four times longer tail is simulated twice")
    first_stop = 0.1 + 0.1 / 0.6 + characterize.SETTLE_BASE_NS + characterize.SETTLE_NS_PER_PF * 0.001
    session = StandInSession(tmp_path, settle_ns=first_stop * 1.5)
    runner = characteriser(session)
    runner.measure(transients(1))
    stops = [stop for batch in session.batches for stop in tran_stops(batch)]
    assert len(stops) == 2 and runner.count == 2
    assert stops[1] == pytest.approx((stops[0] - 0.1 - 0.1 / 0.6) * 4 + 0.1 + 0.1 / 0.6, rel=1e-5)


def test_edge_that_never_settles_stops_the_cell(tmp_path):
    print(f"an edge that never settles stops the cell after {characterize.SETTLE_TRIES} transients")
    session = StandInSession(tmp_path, settle_ns=1e9)
    runner = characteriser(session)
    with pytest.raises(characterize.MeasurementFailed, match="had not settled"):
        runner.measure(transients(1))
    assert runner.count == characterize.SETTLE_TRIES


@pytest.mark.parametrize("settle_at, runs", [(1.0, 2), (4.0, 3), (16.0, 4)], ids=["full tail", "four tails",
                                                                               "sixteen tails"])
def test_short_first_tail_is_lengthened_to_the_full_one(tmp_path, settle_at, runs):
    print(f"a tight rerun starting at a quarter tail, with an edge that settles at {settle_at:g} tails: {runs} runs")
    tail = characterize.SETTLE_BASE_NS + characterize.SETTLE_NS_PER_PF * 0.001
    ramp_end = 0.1 + 0.1 / 0.6
    session = StandInSession(tmp_path, settle_ns=ramp_end + settle_at * tail)
    runner = characteriser(session)
    runner.settle_start, runner.settle_tries = 0.25, characterize.SETTLE_TRIES + 1
    runner.measure(transients(1))
    stops = [stop for batch in session.batches for stop in tran_stops(batch)]
    assert stops == pytest.approx([ramp_end + 0.25 * 4 ** k * tail for k in range(runs)], rel=1e-5)


def test_short_first_tail_that_never_settles_stops_the_cell(tmp_path):
    print(f"a tight rerun that never settles stops the cell after {characterize.SETTLE_TRIES + 1} transients, "
          f"its last at the usual longest tail")
    session = StandInSession(tmp_path, settle_ns=1e9)
    runner = characteriser(session)
    runner.settle_start, runner.settle_tries = 0.25, characterize.SETTLE_TRIES + 1
    with pytest.raises(characterize.MeasurementFailed, match=f"had not settled after {characterize.SETTLE_TRIES + 1}"):
        runner.measure(transients(1))
    stops = [stop for batch in session.batches for stop in tran_stops(batch)]
    tail = characterize.SETTLE_BASE_NS + characterize.SETTLE_NS_PER_PF * 0.001
    assert stops[-1] == pytest.approx(0.1 + 0.1 / 0.6 + 4 ** (characterize.SETTLE_TRIES - 1) * tail, rel=1e-5)


def test_measured_points_are_not_run_again(tmp_path):
    print("a second sweep over points already measured at this temperature runs no transient")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    first = runner.measure(transients(2))
    batches = len(session.batches)
    assert runner.measure(list(reversed(transients(2)))) == list(reversed(first))
    assert len(session.batches) == batches


def test_new_temperature_measures_again(tmp_path):
    print("a new temperature clears the measured points")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    runner.measure(transients(2))
    runner.set_temperature(25.0)
    runner.measure(transients(2))
    assert runner.count == 4


def test_wrong_simulated_temperature_stops_the_cell(tmp_path):
    print("a stand-in that simulates 26 C where 25 C was asked stops the cell")
    session = StandInSession(tmp_path, settle_ns=0.0, temperature=26.0)
    runner = characteriser(session)
    with pytest.raises(characterize.TemperatureMismatch, match="26"):
        runner.measure(transients(1))


@pytest.mark.parametrize("simulated, accepted", [(25.009, True), (25.011, False), (24.991, True), (24.989, False)])
def test_temperature_tolerance(simulated, accepted):
    print(f"check_temperatures: {simulated} C against 25 C is {'accepted' if accepted else 'refused'}")
    lines = [f"Doing analysis at TEMP = {simulated:f} and TNOM = 27.000000"]
    if accepted:
        characterize.check_temperatures(lines, 1, 25.0)
    else:
        with pytest.raises(characterize.TemperatureMismatch):
            characterize.check_temperatures(lines, 1, 25.0)


def test_temperature_count_mismatch():
    print("check_temperatures: one reported analysis for two run is refused")
    with pytest.raises(characterize.TemperatureMismatch, match="1 analysis temperatures for 2"):
        characterize.check_temperatures(["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"], 2, 25.0)


def test_option_mismatch_stops_the_cell(tmp_path):
    print("an option block that does not show the asked reltol stops the cell")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session, options="klu method=gear reltol=1e-4")
    with pytest.raises(characterize.spice.OptionMismatch, match="reltol"):
        runner.measure(transients(1))


def test_options_read_back_at_each_temperature(tmp_path):
    print("the options in force are read back once at each temperature of a process")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    runner.measure(transients(1))
    runner.set_temperature(25.0)
    runner.measure(transients(1))
    assert [batch[0] for batch in session.batches].count("echo opvert options") == 2


@pytest.mark.parametrize("options, gmin", [
    ("klu method=gear reltol=1e-3", "1e-12"),
    ("klu method=gear reltol=1e-3 gmin=1e-13", "1e-13"),
    ("GMIN=1e-11 klu", "1e-11"),
])
def test_gmin_given_back_after_leakage(options, gmin):
    print(f"configured_gmin: after the leakage points, {options!r} runs on at gmin {gmin}")
    assert characterize.configured_gmin(options) == gmin


def wrdata_vectors(session):
    return [command.split()[2:] for batch in session.batches for command in batch if command.startswith("wrdata")]


def test_delay_transients_carry_every_power_supply(tmp_path):
    print("a delay transient of clkinvkapwr_2 writes the currents of KAPWR, VPB, VPWR and the load, and no ground's")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    runner.measure(transients(1))
    assert session.batches[0] == ["set wr_singlescale", "set wr_vecnames",
                                  "save v(a) v(y) i(vin_a) i(vsup_kapwr) i(vsup_vpb) i(vsup_vpwr) @cload[i]"]
    assert wrdata_vectors(session) == [["v(a)", "v(y)", "i(vsup_kapwr)", "i(vsup_vpb)", "i(vsup_vpwr)", "@cload[i]"]]


def test_energy_from_the_supply_columns(tmp_path):
    print(f"the three supply pulses of the stand-in draw {PULSE_ENERGY_PJ * 1000:.4g} fJ above leakage on a fall")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    points = runner.measure_points(transients(2))
    assert [point.energy for point in points] == pytest.approx([PULSE_ENERGY_PJ] * 2, rel=1e-6)
    assert [(point.delay, point.slew) for point in points] == runner.measure(transients(2))
    assert runner.count == 2


def test_energy_of_a_rise_less_the_load(tmp_path):
    print("an output rise into 2 fF draws the pulses less 2 fF times 1.8 V squared")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    point = runner.measure_points([characterize.Transient("A", "fall", "rise", (), 0.1, 0.002)])[0]
    assert point.energy == pytest.approx(PULSE_ENERGY_PJ - 0.002 * VDD ** 2, rel=1e-6)


def test_energy_of_a_subclass_ramp_start(tmp_path):
    print("a subclass that moves the ramp start to 0.5 ns measures its energy from there")

    class LaterRamp(characterize.CellCharacteriser):
        def ramp_start(self, transient):
            return 0.5

    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = LaterRamp(session, kit.read_cell(CELL), VDD, kit.read_conventions(), characterize.read_ranges()[CELL],
                       OPTIONS)
    runner.set_temperature(25.0)
    point = runner.measure_points(transients(1))[0]
    assert point.energy == pytest.approx(PULSE_ENERGY_PJ, rel=1e-6)
    assert any(command.startswith("alter @vin_a[pwl] = [ 0 0 5.000000e-10 0 ") for command in session.batches[2])


def test_garbled_supply_column_stops_the_cell(tmp_path):
    print("a supply column with a NaN stops the cell with MeasurementFailed")

    class NotANumber(StandInSession):
        def write(self, name, vectors, ramp, stop, side, load):
            super().write(name, vectors, ramp, stop, side, load)
            path = self.run_dir / name
            rows = path.read_text().splitlines()
            fields = rows[5].split()
            fields[-2] = "nan"
            rows[5] = " ".join(fields)
            path.write_text("\n".join(rows) + "\n")

    runner = characteriser(NotANumber(tmp_path, settle_ns=0.0))
    with pytest.raises(characterize.MeasurementFailed, match="not finite"):
        runner.measure(transients(1))


def test_supply_columns_out_of_order_are_refused(tmp_path):
    print("a wave file whose supply columns come in another order than asked is refused")

    class Swapped(StandInSession):
        def write(self, name, vectors, ramp, stop, side, load):
            super().write(name, vectors[:2] + vectors[2:][::-1], ramp, stop, side, load)

    runner = characteriser(Swapped(tmp_path, settle_ns=0.0))
    with pytest.raises(characterize.spice.UnparsedLine, match="not v"):
        runner.measure(transients(1))


def test_no_input_power_where_every_toggle_switches(tmp_path):
    print("clkinvkapwr_2: A switches Y on every toggle, so it gets no input power and no transient")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session)
    assert runner.quiet_states("A") == {"rise": [], "fall": []}
    assert runner.input_power({("A", "rise"): {0.01, 1.5}, ("A", "fall"): {0.01, 1.5}}) == {}
    assert runner.count == 0


SLEW_INDICES = {("A", "rise"): {0.5, 0.01, 0.1}, ("A", "fall"): {0.01, 1.5},
                ("SLEEP", "rise"): {0.02, 0.2}, ("SLEEP", "fall"): {0.03, 0.3}}


def test_input_power_on_each_pin_slew_index(tmp_path):
    print("inputiso1p_1: A under SLEEP high and SLEEP under A high, each at its own slews into the lightest load")
    session = StandInSession(tmp_path, settle_ns=0.0, holds=lambda side: 1 in side.values())
    runner = characteriser(session, cell=INPUTISO1P)
    power = runner.input_power(SLEW_INDICES)
    assert sorted(power) == ["A", "SLEEP"]
    for pin in power:
        for edge, name in (("rise", "rise_power"), ("fall", "fall_power")):
            curve = power[pin][name]
            print(f"  {pin} {name}: {curve.index_1} ns, {curve.values} pJ")
            assert curve.index_1 == sorted(SLEW_INDICES[(pin, edge)])
            assert curve.values == pytest.approx([ISO_PULSE_ENERGY_PJ] * len(curve.index_1), rel=1e-6)
    assert runner.count == 9
    loads = {LOAD.match(command).group(1) for batch in session.batches for command in batch if LOAD.match(command)}
    assert loads == {f"{characterize.read_ranges()[INPUTISO1P].min_load * 1e-12:.6e}"}


def test_input_power_mean_over_side_states(tmp_path):
    print("a cell whose output follows A alone: SLEEP toggles quietly under A low and A high, and the mean is written")
    session = StandInSession(tmp_path, settle_ns=0.0, holds=lambda side: "a" in side,
                             scale=lambda side: 1.0 + side.get("a", 0))
    runner = characteriser(session, cell=INPUTISO1P, function="(A)")
    power = runner.input_power({("SLEEP", "rise"): {0.02, 0.2}, ("SLEEP", "fall"): {0.03, 0.3},
                                ("A", "rise"): {0.01}, ("A", "fall"): {0.01}})
    assert sorted(power) == ["SLEEP"]
    assert power["SLEEP"]["rise_power"].values == pytest.approx([1.5 * ISO_PULSE_ENERGY_PJ] * 2, rel=1e-6)
    assert power["SLEEP"]["fall_power"].values == pytest.approx([1.5 * ISO_PULSE_ENERGY_PJ] * 2, rel=1e-6)
    assert runner.count == 8


def test_input_power_of_an_edge_without_its_own_table(tmp_path):
    print("inputiso1p_1: a SLEEP fall that no delay table starts with takes the slews of every SLEEP table")
    session = StandInSession(tmp_path, settle_ns=0.0, holds=lambda side: 1 in side.values())
    runner = characteriser(session, cell=INPUTISO1P)
    indices = {key: value for key, value in SLEW_INDICES.items() if key != ("SLEEP", "fall")}
    indices[("SLEEP", "rise")] = {0.02, 0.2}
    power = runner.input_power(indices)
    assert power["SLEEP"]["fall_power"].index_1 == [0.02, 0.2]


def test_input_power_without_slew_index_stops_the_cell(tmp_path):
    print("inputiso1p_1: a pin that toggles quietly but has no delay table to take its slews from stops the cell")
    session = StandInSession(tmp_path, settle_ns=0.0, holds=lambda side: 1 in side.values())
    runner = characteriser(session, cell=INPUTISO1P)
    indices = {key: value for key, value in SLEW_INDICES.items() if key[0] != "SLEEP"}
    with pytest.raises(characterize.MeasurementFailed, match="SLEEP rise"):
        runner.input_power(indices)


def test_quiet_toggle_that_switches_the_output_stops_the_cell(tmp_path):
    print("inputiso1p_1: a toggle taken as quiet whose output falls and stays low stops the cell")
    session = StandInSession(tmp_path, settle_ns=0.0)
    runner = characteriser(session, cell=INPUTISO1P)
    with pytest.raises(characterize.MeasurementFailed, match="had not settled"):
        runner.input_power(SLEW_INDICES)


def test_input_power_is_conditioned_on_the_quiet_states(tmp_path):
    print("the input groups hold a when: A of inputiso1p_1 under SLEEP, SLEEP under A, none for clkinvkapwr_2")
    runner = characteriser(StandInSession(tmp_path, settle_ns=0.0), cell=INPUTISO1P)
    assert runner.input_power_when("A") == "SLEEP"
    assert runner.input_power_when("SLEEP") == "A"
    assert characteriser(StandInSession(tmp_path, settle_ns=0.0)).input_power_when("A") is None


def test_input_power_when_of_several_states(tmp_path):
    print("a cell whose output follows A alone: SLEEP is quiet under A low and A high, so its when holds both")
    runner = characteriser(StandInSession(tmp_path, settle_ns=0.0), cell=INPUTISO1P, function="(A)")
    assert runner.input_power_when("SLEEP") == "(!A)|(A)"
    assert runner.input_power_when("A") is None
