"""Characteriser batches on a stand-in session"""

import re
from pathlib import Path

import numpy as np
import pytest

from opvert.cells import characterize, kit

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
OPTIONS = "klu method=gear reltol=1e-3"
OPTION_BLOCK = (Path(__file__).parent / "cases" / "options_block_tt.txt").read_text().splitlines()
VDD = 1.8
TRAN = re.compile(r"^tran \S+ (\S+) ")
WRDATA = re.compile(r"^wrdata (\S+) (.+)$")
RAMP = re.compile(r"^alter @vin_a\[pwl\] = \[ 0 (\S+) (\S+) \S+ (\S+) (\S+) 1 \S+ \]$")


class StandInSession:
    """Writes a made-up output edge for every wrdata, settled once the transient reaches settle_ns."""

    def __init__(self, run_dir, settle_ns, temperature=25.0):
        self.run_dir = Path(run_dir)
        self.settle_ns = settle_ns
        self.temperature = temperature
        self.batches = []
        self.log = self.run_dir / "stand_in.log"

    def run(self, commands):
        self.batches.append(list(commands))
        if commands and commands[0] == "echo opvert options":
            return OPTION_BLOCK
        lines = []
        ramp, stop = None, None
        for command in commands:
            if RAMP.match(command):
                ramp = [float(value) for value in RAMP.match(command).groups()]
            if TRAN.match(command):
                stop = float(TRAN.match(command).group(1)) * 1e9
                lines.append(f"Doing analysis at TEMP = {self.temperature:f} and TNOM = 27.000000")
            if WRDATA.match(command):
                name, vectors = WRDATA.match(command).groups()
                self.write(name, vectors.split(), ramp, stop)
        return lines

    def write(self, name, vectors, ramp, stop):
        # the output falls 0.1 ns after the input ramp ends, and reaches its rail only by settle_ns
        low, start, end, high = ramp[0], ramp[1] * 1e9, ramp[2] * 1e9, ramp[3]
        time = np.linspace(0.0, stop, 400)
        vin = np.interp(time, [0, start, end, stop], [low, low, high, high])
        final = 0.0 if high > low else VDD
        level = final if stop >= self.settle_ns else VDD / 2
        vout = np.interp(time, [0, end + 0.1, end + 0.3, stop], [VDD - final, VDD - final, level, level])
        columns = [time * 1e-9, vin, vout] + ([np.zeros_like(time)] if len(vectors) == 3 else [])
        rows = ["time " + " ".join(vectors)]
        rows += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
        (self.run_dir / name).write_text("\n".join(rows) + "\n")


def characteriser(session, options=OPTIONS, temperature=25.0):
    kit_cell = kit.read_cell(CELL)
    runner = characterize.CellCharacteriser(session, kit_cell, VDD, kit.read_conventions(),
                                            characterize.read_ranges()[CELL], options)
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
