"""Latch setup time against a swept ngspice deck"""

import re
from pathlib import Path

import pytest

from opvert import config, spice
from opvert.cells import characterize, kit
from opvert.cells.corners import parse_corner
from opvert.cells.latch import LatchCharacteriser
from opvert.cells.session import NgspiceSession

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
NETLIST = Path(__file__).parent / "fixtures" / "extracted" / f"{CELL}.spice"
SWEEP_DECK = Path(__file__).parent / "cases" / "latch_setup_sweep.sp"
CORNER = "tt_025C_1v80"
SLEW = 0.1225
WINDOW_NS = (-1.0, 1.0)
BOUND_PS = 2.0
EDGES = ("rise", "fall")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
STEP_LINE = re.compile(r"^step (\S+) (\S+) (\S+) (\S+) (\S+)$")


def cell_range():
    return characterize.read_ranges()[CELL]


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    corner = parse_corner(CORNER)
    tt = config.load("configs/tt.toml")
    kit_cell = kit.read_cell(CELL)
    ports = characterize.netlist_ports(NETLIST, CELL)
    options = characterize.cell_options(tt.options, corner.vdd)
    deck = characterize.build_deck(kit_cell, NETLIST, ports, tt.models_line(), options, corner.vdd)

    # run the product's setup search for each D edge
    limits = {}
    with NgspiceSession(deck, tmp_path_factory.mktemp("search"), "char") as session:
        runner = LatchCharacteriser(session, kit_cell, corner.vdd, kit.read_conventions(), cell_range(), options)
        runner.set_temperature(corner.temperature)
        for edge in EDGES:
            print(f"searching the setup time of D {edge} against SLEEP_B fall, both at {SLEW} ns, "
                  f"from {WINDOW_NS[0]} ns to {WINDOW_NS[1]} ns")
            reference = runner.reference("D", edge, SLEW)
            limits[edge] = runner.search(
                f"setup D {edge}", lambda value: runner.setup_probe(edge, SLEW, SLEW, value, reference),
                *WINDOW_NS)
            print(f"D {edge}: unconstrained delay {reference:.5g} ns, setup {limits[edge]:.5g} ns after "
                  f"{runner.searches[-1]['probes']} probes")
    return {"config": tt, "corner": corner, "options": options, "limits": limits}


def sweep_deck(searched, edge):
    vdd = searched["corner"].vdd
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    deck = SWEEP_DECK.read_text()
    for key, value in {
        "EDGE": edge, "VDD": f"{vdd:g}", "TEMPERATURE": f"{searched['corner'].temperature:g}",
        "MODELS": searched["config"].models_line(), "NETLIST": NETLIST.resolve(), "OPTIONS": searched["options"],
        "OLD": f"{old:g}", "NEW": f"{new:g}", "SLEW": f"{SLEW * 1e-9:.6e}",
        "LOAD": f"{cell_range().min_load * 1e-12:.6e}",
    }.items():
        deck = deck.replace(f"@{key}@", str(value))
    assert not spice.PLACEHOLDER_PATTERN.findall(deck)
    return deck


def report_step(edge):
    # print each sweep step as ngspice reaches it
    def on_line(line):
        match = STEP_LINE.match(line.strip())
        if match:
            step, value, delay, final, passed = (float(field) for field in match.groups())
            measured = f"delay {delay * 1e9:.4f} ns, " if delay else ""
            outcome = "passes" if passed else "fails"
            print(f"  D {edge} {step * 1e12:g} ps step, setup {value * 1e9:.4f} ns: {measured}Q ends at {final:.3f} V, "
                  f"{outcome}")
    return on_line


def test_setup_against_swept_deck(searched, tmp_path_factory):
    swept = {}
    for edge in EDGES:
        print(f"sweeping D {edge} against SLEEP_B fall in a fresh ngspice, 20 ps steps then 1 ps steps")
        run = spice.run_ngspice(sweep_deck(searched, edge), tmp_path_factory.mktemp(f"sweep_{edge}"),
                                f"sweep_{edge}", on_line=report_step(edge))
        run.check()
        temperatures = spice.simulated_temperatures(run.output)
        assert temperatures and set(temperatures) == {searched["corner"].temperature}

        # read the deck's unconstrained delay and setup time
        printed = {}
        for line in run.output.splitlines():
            match = PRINTED.match(line)
            if match:
                printed[match.group(1).lower()] = float(match.group(2))
        assert "setup" in printed, f"the sweep of D {edge} found no setup time"
        swept[edge] = printed["setup"] * 1e9
        print(f"D {edge}: unconstrained delay {printed['reference'] * 1e9:.5g} ns, setup {swept[edge]:.4f} ns "
              f"from the sweep")

    # compare both edges once both are printed
    for edge in EDGES:
        searched_limit = searched["limits"][edge]
        print(f"D {edge}: setup {searched_limit:.5f} ns from the search against {swept[edge]:.5f} ns from the sweep, "
              f"{abs(searched_limit - swept[edge]) * 1000:.2f} ps apart")
    for edge in EDGES:
        assert abs(searched["limits"][edge] - swept[edge]) <= BOUND_PS / 1000, edge
