"""Internal energy against a hand-written ngspice run"""

import re
from pathlib import Path

import pytest

from opvert import config, spice
from opvert.cells import characterize, kit
from opvert.cells.corners import parse_corner
from opvert.cells.session import NgspiceSession

CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
NETLIST = Path(__file__).parent / "fixtures" / "extracted" / f"{CELL}.spice"
HAND_DECK = Path(__file__).parent / "cases" / "power_check.sp"
CORNER = "tt_025C_1v80"
# a light load, and the largest with the slowest edge, where the load's C V^2 is 80 times the internal energy
POINTS = [(0.2, 0.01), (1.5, 1.13)]
STEP_NS = 0.01
BOUND_PCT = 3.0
PRINTED = re.compile(r"^\s*(energy_\w+)\s*=\s*(\S+)\s*$")


@pytest.fixture(scope="module")
def corner():
    return parse_corner(CORNER)


@pytest.fixture(scope="module")
def tt():
    return config.load("configs/tt.toml")


@pytest.fixture(scope="module")
def characterised(corner, tt, tmp_path_factory):
    print(f"{CELL}: A to X rise and fall at {POINTS} (ns, pF) through the characteriser at {CORNER}")
    kit_cell = kit.read_cell(CELL)
    cell_range = characterize.read_ranges()[CELL]
    options = characterize.cell_options(tt.options, corner.vdd)
    ports = characterize.netlist_ports(NETLIST, CELL)
    deck = characterize.build_deck(kit_cell, NETLIST, ports, tt.models_line(), options, corner.vdd)
    with NgspiceSession(deck, tmp_path_factory.mktemp("characterise"), "char") as session:
        runner = characterize.CellCharacteriser(session, kit_cell, corner.vdd, kit.read_conventions(), cell_range,
                                                options)
        runner.set_temperature(corner.temperature)
        jobs = [characterize.Transient("A", edge, edge, (), slew, load) for slew, load in POINTS
                for edge in ("rise", "fall")]
        energies = [point.energy for point in runner.measure_points(jobs)]
    return {(job.slew, job.load, job.input_edge): energy for job, energy in zip(jobs, energies)}


def hand_run(corner, tt, slew, load, run_dir):
    # fill the hand-written deck, with the ramp that the kit's 20 % to 80 % slew asks for and a settling tail
    start = characterize.RAMP_START_NS
    ramp = slew / 0.6
    stop = start + ramp + characterize.SETTLE_BASE_NS + characterize.SETTLE_NS_PER_PF * load
    deck = HAND_DECK.read_text()
    for key, value in {
        "VDD": f"{corner.vdd:g}", "TEMPERATURE": f"{corner.temperature:g}", "MODELS": tt.models_line(),
        "NETLIST": NETLIST.resolve(), "OPTIONS": characterize.cell_options(tt.options, corner.vdd),
        "LOAD": f"{load * 1e-12:.6e}", "START": f"{start * 1e-9:.6e}", "RAMP_END": f"{(start + ramp) * 1e-9:.6e}",
        "STOP": f"{stop * 1e-9:.6e}", "STEP": f"{STEP_NS * 1e-9:.6e}", "HALF": f"{corner.vdd / 2:g}",
    }.items():
        deck = deck.replace(f"@{key}@", str(value))
    assert "@" not in deck.replace("@va[pwl]", "")

    # integrate the supply currents in a fresh batch process
    print(f"integrating the KAPWR, VPWR and VPB currents at {slew} ns and {load} pF with meas integ, "
          f"{STEP_NS} ns steps to {stop:.4g} ns")
    run = spice.run_ngspice(deck, run_dir, "power_check")
    run.check()
    printed = {}
    for line in run.output.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    assert sorted(printed) == ["energy_fall", "energy_rise"], run.output[-2000:]
    return printed


@pytest.fixture(scope="module")
def by_hand(corner, tt, tmp_path_factory):
    energies = {}
    for slew, load in POINTS:
        printed = hand_run(corner, tt, slew, load, tmp_path_factory.mktemp("hand"))
        energies[(slew, load, "rise")] = printed["energy_rise"]
        energies[(slew, load, "fall")] = printed["energy_fall"]
    return energies


@pytest.mark.parametrize("slew, load", POINTS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_against_meas_integ(characterised, by_hand, slew, load, edge):
    ours, theirs = characterised[(slew, load, edge)], by_hand[(slew, load, edge)]
    print(f"A to X {edge} at {slew} ns and {load} pF: characteriser {ours * 1000:.5g} fJ, "
          f"meas integ {theirs * 1000:.5g} fJ, {100 * (ours - theirs) / theirs:+.2f} %")
    assert ours == pytest.approx(theirs, rel=BOUND_PCT / 100)


@pytest.mark.parametrize("slew, load", POINTS)
def test_edges_differ_beyond_the_bound(by_hand, slew, load):
    rise, fall = by_hand[(slew, load, "rise")], by_hand[(slew, load, "fall")]
    print(f"at {slew} ns and {load} pF the rise ({rise * 1000:.5g} fJ) and fall ({fall * 1000:.5g} fJ) energies "
          "are told apart by the bound")
    assert rise > 0 and fall > 0
    assert abs(rise - fall) > 3 * BOUND_PCT / 100 * max(rise, fall)
