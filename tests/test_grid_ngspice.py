"""Grid corner delay against a fresh ngspice run"""

import re
from pathlib import Path

import pytest

from opvert import config, spice
from opvert.cells import characterize, kit
from opvert.cells.corners import parse_corner
from opvert.cells.points import read_points
from opvert.cells.session import NgspiceSession

CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ARC = "A-X"
NETLIST = Path(__file__).parent / "fixtures" / "extracted" / f"{CELL}.spice"
HAND_DECK = Path(__file__).parent / "cases" / "grid_delay_check.sp"
CORNER = parse_corner("tt_060C_1v95")
POINTS = {arc: point for (cell, arc), point in read_points().items() if cell == CELL}
POINT = POINTS[ARC]
STEP_NS = 0.001
# Allow 1 % because the characteriser's own steps and tolerances differ from the deck's fixed 1 ps step.
BOUND_PCT = 1.0
PRINTED = re.compile(r"^\s*(delay_\w+)\s*=\s*(\S+)\s+targ\s*=")


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    print(f"{CELL}: {ARC} at {POINT.slew_ns} ns and {POINT.load_pf} pF through the characteriser at {CORNER.name}")
    tt = config.load("configs/tt.toml")
    kit_cell = kit.read_cell(CELL)
    options = characterize.cell_options(tt.options, CORNER.vdd)
    ports = characterize.netlist_ports(NETLIST, CELL)
    deck = characterize.build_deck(kit_cell, NETLIST, ports, tt.models_line(), options, CORNER.vdd)
    with NgspiceSession(deck, tmp_path_factory.mktemp("characterise"), "char") as session:
        runner = characterize.CellCharacteriser(session, kit_cell, CORNER.vdd, kit.read_conventions(),
                                                characterize.read_ranges()[CELL], options)
        runner.set_temperature(CORNER.temperature)

        # Pass the points of both arcs, because point_delays measures every arc of the cell and needs a point for each.
        return runner.point_delays(POINTS)[ARC]


@pytest.fixture(scope="module")
def by_hand(tmp_path_factory):
    tt = config.load("configs/tt.toml")
    conventions = kit.read_conventions()
    thresholds = conventions.thresholds
    assert all(thresholds[f"{kind}_threshold_pct_{edge}"] == 50.0
               for kind in ("input", "output") for edge in ("rise", "fall"))

    # check the rails and port order that the deck writes out
    pg_types = {pin.name: pin.pg_type for pin in kit.read_cell(CELL).pg_pins}
    assert pg_types == {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground", "VNB": "pwell"}
    assert characterize.netlist_ports(NETLIST, CELL) == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]

    # ramp A so that its slew between the kit's thresholds is the point's slew
    start = characterize.RAMP_START_NS
    ends = {}
    for edge in ("rise", "fall"):
        span = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
        ends[edge] = start + POINT.slew_ns * conventions.slew_derate_from_library / span
    stop = max(ends.values()) + characterize.SETTLE_BASE_NS + characterize.SETTLE_NS_PER_PF * POINT.load_pf

    # fill the hand-written deck
    deck = spice.fill(HAND_DECK.read_text(), {
        "VDD": f"{CORNER.vdd:g}", "TEMPERATURE": f"{CORNER.temperature:g}", "MODELS": tt.models_line(),
        "NETLIST": NETLIST.resolve(), "OPTIONS": characterize.cell_options(tt.options, CORNER.vdd),
        "LOAD": f"{POINT.load_pf * 1e-12:.6e}", "START": f"{start * 1e-9:.6e}",
        "RISE_END": f"{ends['rise'] * 1e-9:.6e}", "FALL_END": f"{ends['fall'] * 1e-9:.6e}",
        "STOP": f"{stop * 1e-9:.6e}", "STEP": f"{STEP_NS * 1e-9:.6e}", "HALF": f"{CORNER.vdd / 2:g}",
    }, HAND_DECK.name)
    lines = deck.splitlines()
    assert ".temp 60" in lines
    assert {"vvpwr vpwr 0 1.95", "vvpb vpb 0 1.95", "vvgnd vgnd 0 0", "vvnb vnb 0 0", "vsleep sleep 0 0"} <= set(lines)
    assert "alter" not in deck and "option temp" not in deck

    # measure both edges in a fresh batch process
    print(f"measuring both edges with .meas in a fresh ngspice -b at {CORNER.temperature:g} C and {CORNER.vdd} V, "
          f"{STEP_NS * 1000:g} ps steps to {stop:.4g} ns")
    run = spice.run_ngspice(deck, tmp_path_factory.mktemp("hand"), "grid_delay_check")
    run.check()
    assert spice.simulated_temperatures(run.output) == [CORNER.temperature], run.output[-2000:]
    found = [PRINTED.match(line).groups() for line in run.output.splitlines() if PRINTED.match(line)]
    assert sorted(name for name, _ in found) == ["delay_fall", "delay_rise"], run.output[-2000:]
    return {name.removeprefix("delay_"): float(value) * 1e9 for name, value in found}


def test_corner_is_not_shipped():
    print(f"{CORNER.name} is a grid corner that the kit does not ship")
    assert not CORNER.kit_ships


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_point_delay_against_fresh_ngspice(characterised, by_hand, edge):
    ours, theirs = characterised[edge], by_hand[edge]
    print(f"X {edge} at {CORNER.name}: characteriser {ours * 1000:.4f} ps, .meas {theirs * 1000:.4f} ps, "
          f"{100 * (ours - theirs) / theirs:+.3f} %")
    assert ours == pytest.approx(theirs, rel=BOUND_PCT / 100)


def test_edges_differ_beyond_the_bound(by_hand):
    rise, fall = by_hand["rise"], by_hand["fall"]
    print(f"the rise ({rise * 1000:.4f} ps) and fall ({fall * 1000:.4f} ps) delays differ by "
          f"{100 * abs(rise - fall) / max(rise, fall):.1f} %, against a bound of {BOUND_PCT} %")
    assert rise > 0 and fall > 0
    assert abs(rise - fall) > 2 * BOUND_PCT / 100 * max(rise, fall)
