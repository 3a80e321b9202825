"""Supply changes in a live session against a fresh deck"""

from pathlib import Path

import pytest

from opvert import config as configuration
from opvert.cells import build, characterize, kit
from opvert.cells.session import NgspiceSession
from opvert.inversion import sweep

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
NETLIST = ROOT / "tests" / "fixtures" / "extracted" / f"{CELL}.spice"
START_VDD = 1.20
VDD = 1.40
CELSIUS = 25.0


def delays_in_session(run_dir, deck_vdd, vdd=None):
    # open a session on a deck written at deck_vdd, move it to vdd if asked, and measure at the points
    config = configuration.load(ROOT / "configs" / "tt.toml")
    _, kit_cells, ranges, chosen = build.check_cells([CELL])
    options = characterize.cell_options(config.options, deck_vdd)
    deck = characterize.cell_deck(kit_cells[CELL], str(NETLIST), config.models_line(), options, deck_vdd)
    with NgspiceSession(deck, run_dir, "sweep") as session:
        runner = characterize.CellCharacteriser(session, kit_cells[CELL], deck_vdd, kit.read_conventions(),
                                                ranges[CELL], options)
        if vdd is not None:
            sweep.set_supply(runner, vdd, config.options)
        return sweep.edge_delays(runner, chosen[CELL], CELSIUS)


def test_supply_moved_in_the_session_gives_the_fresh_deck_delays(tmp_path):
    print(f"{CELL} at {VDD:g} V and {CELSIUS:g} C: a session opened at {START_VDD:g} V and moved by set_supply "
          f"against a second simulation of a deck written at {VDD:g} V")
    moved = delays_in_session(tmp_path / "moved", START_VDD, VDD)
    fresh = delays_in_session(tmp_path / "fresh", VDD)
    print(f"moved {moved}, fresh {fresh}")
    assert set(moved) == set(fresh) == {("A-Y", "rise"), ("A-Y", "fall")}

    # the same to well under the sweep's own repeatability; a supply left at 1.20 V is 30 % slower
    for key in fresh:
        assert moved[key] == pytest.approx(fresh[key], rel=1e-5)
