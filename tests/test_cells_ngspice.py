"""Cell characterisation against direct ngspice runs"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from opvert import config, spice
from opvert.cells import characterize, kit, liberty
from opvert.cells.corners import parse_corner
from opvert.cells.model import CellModel
from opvert.cells.session import NgspiceSession

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
NETLIST = Path(__file__).parent / "fixtures" / "extracted" / f"{CELL}.spice"
DIRECT_DECK = Path(__file__).parent / "cases" / "direct_check.sp"
CORNER = "tt_025C_1v80"
BOUND_PCT = 5.0
BOUND_PS = 2.0
PRINTED = re.compile(r"^\s*([\w()]+)\s*=\s*(\S+)\s*$")
CELL_RANGE = characterize.read_ranges()[CELL]
CORNER_POINTS = {(CELL_RANGE.min_slew, CELL_RANGE.max_load)}


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    print(f"characterising {CELL} at {CORNER} on its extracted netlist")
    corner = parse_corner(CORNER)
    tt = config.load("configs/tt.toml")
    kit_cell = kit.read_cell(CELL)
    conventions = kit.read_conventions()
    cell_range = characterize.read_ranges()[CELL]
    ports = characterize.netlist_ports(NETLIST, CELL)
    options = characterize.cell_options(tt.options, corner.vdd)
    deck = characterize.build_deck(kit_cell, NETLIST, ports, tt.models_line(), options, corner.vdd)
    run_dir = tmp_path_factory.mktemp("characterise")
    with NgspiceSession(deck, run_dir, "char") as session:
        runner = characterize.CellCharacteriser(session, kit_cell, corner.vdd, conventions, cell_range, options)
        result = runner.run_corner(corner.temperature)

    # write the library and read its tables back
    model = CellModel(kit_cell, CORNER, result.capacitance, result.arcs, result.leakage,
                      {"Y": cell_range.max_load}, cell_range.max_slew)
    text = liberty.write_library([model], conventions, liberty.corner_header(corner, [kit_cell]), "a test")
    library = liberty.read_library(text)
    return {"config": tt, "corner": corner, "result": result, "library": library,
            "tables": library["cells"][CELL]["arcs"][("A", "Y")]}


def off_grid_points(table):
    slews, loads = table.index_1, table.index_2
    middle = lambda values, k: math.sqrt(values[k] * values[k + 1])
    return [
        (middle(slews, 1), middle(loads, 1)),
        (middle(slews, len(slews) - 2), middle(loads, len(loads) - 2)),
        (middle(slews, len(slews) - 2), middle(loads, 0)),
        (middle(slews, 0), middle(loads, len(loads) - 2)),
    ]


def point_commands(points, vdd):
    lines = []
    for k, (edge, slew, load) in enumerate(points):
        ramp = slew / 0.6
        low, high = (0, vdd) if edge == "rise" else (vdd, 0)
        output = "fall" if edge == "rise" else "rise"
        stop = 0.1 + ramp + 2.0 + 40.0 * load
        first, second = (0.8 * vdd, 0.2 * vdd) if output == "fall" else (0.2 * vdd, 0.8 * vdd)
        lines += [
            f"alter @va[pwl] = [ 0 {low} 1e-10 {low} {(0.1 + ramp) * 1e-9:.6e} {high} 1 {high} ]",
            f"alter cload = {load * 1e-12:.6e}",
            f"tran {stop * 1e-12:.6e} {stop * 1e-9:.6e} 0 {stop * 1e-9 / 20:.6e}",
            f"meas tran delay{k} trig v(a) val={vdd / 2} {edge}=1 targ v(y) val={vdd / 2} {output}=1",
            f"meas tran slew{k} trig v(y) val={first} {output}=1 targ v(y) val={second} {output}=1",
            f"print delay{k} slew{k}",
            "destroy all",
        ]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def direct(characterised, tmp_path_factory):
    tables = characterised["tables"]
    vdd = characterised["corner"].vdd
    cell_range = characterize.read_ranges()[CELL]
    points = [("rise", s, c) for s, c in off_grid_points(tables["cell_fall"])]
    points += [("fall", s, c) for s, c in off_grid_points(tables["cell_rise"])]
    points += [(edge, cell_range.min_slew, cell_range.max_load) for edge in ("rise", "fall")]
    stop = 0.1 + characterize.CAPACITANCE_SLEW_NS / 0.6 + 2.0 + 40.0 * cell_range.min_load
    deck = DIRECT_DECK.read_text()
    for key, value in {
        "VDD": f"{vdd:g}", "TEMPERATURE": f"{characterised['corner'].temperature:g}",
        "MODELS": characterised["config"].models_line(), "NETLIST": NETLIST.resolve(),
        "OPTIONS": characterize.cell_options(characterised["config"].options, vdd),
        "POINTS": point_commands(points, vdd),
        "CAP_END": f"{(0.1 + characterize.CAPACITANCE_SLEW_NS / 0.6) * 1e-9:.6e}",
        "CAP_LOAD": f"{cell_range.min_load * 1e-12:.6e}", "CAP_STOP": f"{stop * 1e-9:.6e}",
    }.items():
        deck = deck.replace(f"@{key}@", str(value))
    assert "@" not in deck.replace("@va[pwl]", "")

    # run the direct deck in a fresh batch process
    print(f"running {len(points)} direct transients, a charge run and an operating point in a fresh ngspice")
    run = spice.run_ngspice(deck, tmp_path_factory.mktemp("direct"), "direct")
    run.check()
    printed = {}
    for line in run.output.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    return {"points": points, "printed": printed}


def within_bound(table_value, simulated):
    return abs(table_value - simulated) <= max(BOUND_PCT / 100 * abs(simulated), BOUND_PS / 1000)


def test_tables_have_distinct_corners(characterised):
    print("checking that each written table of the A to Y arc has four different corner values")
    for name, table in characterised["tables"].items():
        corners = {table.values[0][0], table.values[0][-1], table.values[-1][0], table.values[-1][-1]}
        assert len(corners) == 4, name


def test_interpolation_off_grid_against_ngspice(characterised, direct):
    tables = characterised["tables"]
    printed = direct["printed"]
    for k, (edge, slew, load) in enumerate(direct["points"]):
        if (slew, load) in CORNER_POINTS:
            continue
        output = "fall" if edge == "rise" else "rise"
        delay = liberty.interpolate(tables[f"cell_{output}"], slew, load)
        transition = liberty.interpolate(tables[f"{output}_transition"], slew, load)
        simulated_delay = printed[f"delay{k}"] * 1e9
        simulated_slew = printed[f"slew{k}"] * 1e9
        print(f"A {edge} at slew {slew:.4g} ns, load {load:.4g} pF: delay {delay:.5g} against "
              f"{simulated_delay:.5g} ns, slew {transition:.5g} against {simulated_slew:.5g} ns")
        assert within_bound(delay, simulated_delay)
        assert within_bound(transition, simulated_slew)


def test_largest_load_against_ngspice(direct):
    cell_range = CELL_RANGE
    printed = direct["printed"]
    slews = [printed[f"slew{k}"] * 1e9 for k, (_, slew, load) in enumerate(direct["points"])
             if (slew, load) == (cell_range.min_slew, cell_range.max_load)]
    print(f"output transitions at the committed largest load of {cell_range.max_load} pF with a 10 ps edge: "
          f"{', '.join(f'{slew:.4g}' for slew in slews)} ns, the slower against 1.5 ns")
    assert len(slews) == 2
    assert max(slews) == pytest.approx(1.5, rel=0.02)


def test_points_cover_last_interval(characterised, direct):
    print("checking that the direct points lie off the grid in both axes and in each last interval")
    table = characterised["tables"]["cell_fall"]
    slews = [slew for edge, slew, load in direct["points"] if edge == "rise" and (slew, load) not in CORNER_POINTS]
    loads = [load for edge, slew, load in direct["points"] if edge == "rise" and (slew, load) not in CORNER_POINTS]
    assert not set(slews) & set(table.index_1) and not set(loads) & set(table.index_2)
    assert any(table.index_1[-2] < slew < table.index_1[-1] for slew in slews)
    assert any(table.index_2[-2] < load < table.index_2[-1] for load in loads)


def test_rise_capacitance_against_ramp_current_run(characterised, direct):
    rise, _ = characterised["result"].capacitance["A"]
    vdd = characterised["corner"].vdd
    integrated = -direct["printed"]["charge_rise"] / vdd * 1e12
    print(f"rise capacitance {rise * 1000:.4g} fF against {integrated * 1000:.4g} fF from ngspice's integ measure")
    assert rise == pytest.approx(integrated, rel=0.05)


def test_leakage_against_hand_calculation(characterised, direct):
    printed = direct["printed"]
    vdd = characterised["corner"].vdd
    by_hand = -vdd * (printed["i(vkapwr)"] + printed["i(vvpwr)"] + printed["i(vvpb)"]) * 1e9
    written = {state.when: state.value_nw for state in characterised["result"].leakage}
    print(f"leakage with A high {written['A']:.5g} nW against {by_hand:.5g} nW from the supply currents")
    assert written["A"] == pytest.approx(by_hand, rel=0.01)
