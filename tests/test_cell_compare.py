"""Cell result sets: refusals and the arc delay bound"""

import dataclasses
import subprocess
from pathlib import Path

import pytest

from opvert import cli, compare

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
GOOD_BOUND = 'relative_pct = 1.0\nfloor_ps = 0.5\nunit = "ps"\nreason = "a written reason of five words or more"\n'


def result_set(name="a", vdd=1.8, temperatures=(-40.0, 25.0, 125.0), delays=None):
    delays = delays or {(CELL, "A-Y", "rise"): (143.1, 130.8, 114.5), (CELL, "A-Y", "fall"): (118.0, 121.6, 126.9)}
    return compare.CellResultSet(name, f"{name}.txt", vdd, temperatures, {(CELL, "A-Y"): (0.15, 0.02)}, delays)


@pytest.mark.parametrize("order", ["A first", "B first"])
@pytest.mark.parametrize("change, words", [
    ({"vdd": 1.6}, "were measured at 1.8 V and 1.6 V"),
    ({"temperatures": (-40.0, 25.0, 100.0)}, "were measured at temperatures"),
])
def test_other_supply_or_temperatures_are_refused(change, words, order):
    print(f"two cell result sets measured with {change} apart are refused by name, {order}")
    a, b = result_set("a"), result_set("b", **change)
    if order == "B first":
        a, b = b, a
        words = words.replace("1.8 V and 1.6 V", "1.6 V and 1.8 V")
    with pytest.raises(compare.MeasurementPointsDiffer, match=words):
        compare.compare_cells(a, b, compare.load_cell_bounds())


@pytest.mark.parametrize("side", ["A", "B"])
def test_arc_edge_on_one_side_is_a_move(side):
    print(f"an arc edge missing in {side} counts as one move")
    whole, short = result_set("whole"), result_set("short")
    short = dataclasses.replace(short, delays={key: value for key, value in short.delays.items() if key[2] == "rise"})
    a, b = (short, whole) if side == "A" else (whole, short)
    moves = compare.compare_cells(a, b, compare.load_cell_bounds())
    assert [(move.device, move.parameter, move.why) for move in moves] == [(CELL, "A-Y fall",
                                                                           f"arc edge missing in {side}")]


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("[arc_delay\n", "not valid TOML"),
    ("[vth.p300]\nabsolute = 0.001\n", "no bound for arc_delay"),
    ("[arc_delay]\n" + GOOD_BOUND.replace('reason = "a written reason of five words or more"', 'reason = "short"'),
     "has no written reason"),
    ("[arc_delay]\n" + GOOD_BOUND.replace('unit = "ps"', 'unit = "ns"'), "unit must be ps"),
    ("[arc_delay]\n" + GOOD_BOUND.replace("floor_ps = 0.5", "floor_ps = 0"), "floor_ps must be a positive number"),
    ("[arc_delay]\n" + GOOD_BOUND.replace("relative_pct = 1.0", "relative_pct = -1.0"),
     "relative_pct must be a positive number"),
    ("[arc_delay]\n" + GOOD_BOUND + "margin = 2\n", "unknown key margin"),
])
def test_garbled_cell_bound_is_refused(tmp_path, text, words):
    print(f"a bounds file whose arc_delay entry is garbled is refused: {words}")
    path = tmp_path / "bounds.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(compare.CompareError, match=words):
        compare.load_cell_bounds(path)


def test_good_cell_bound_is_read(tmp_path):
    print("a whole arc_delay entry is read with its percentage, floor and reason")
    path = tmp_path / "bounds.toml"
    path.write_text("[arc_delay]\n" + GOOD_BOUND)
    bound = compare.load_cell_bounds(path)
    assert (bound.relative_pct, bound.floor_ps, bound.unit) == (1.0, 0.5, "ps")
    assert bound.limit(100.0, 102.0) == pytest.approx(1.01)
    assert bound.limit(10.0, 10.2) == 0.5


def test_grid_report_without_grid_records_fails(tmp_path, monkeypatch, capsys):
    print("opvert grid-report in a project with no grid records exits with 2, names the first missing record "
          "and writes no report")
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "tt.toml").write_text((ROOT / "configs" / "tt.toml").read_text())
    for command in (["init", "-q"], ["add", "configs"],
                    ["-c", "user.name=opvert", "-c", "user.email=opvert@localhost", "commit", "-q", "-m", "tt"]):
        subprocess.run(["git", *command], cwd=tmp_path, check=True)
    monkeypatch.chdir(tmp_path)
    status = cli.main(["grid-report", "configs/tt.toml", "--signoff", "build/signoff/grid", "--build-run", "a run",
                       "--signoff-run", "a run"])
    assert status == 2
    assert "MissingRecord: build/cells/tt_n40C_1v40/sky130_fd_sc_hd__lpflow_inputiso1p_1.grid.json" in \
        capsys.readouterr().err
    assert not (tmp_path / "build" / "cells" / "grid_report.md").exists()


def test_grid_report_outside_git_fails(tmp_path, monkeypatch, capsys):
    print("opvert grid-report where git gives no commit exits with 2 before it reads anything")
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "tt.toml").write_text((ROOT / "configs" / "tt.toml").read_text())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert cli.main(["grid-report", "configs/tt.toml", "--build-run", "a run", "--signoff-run", "a run"]) == 2
    assert "git gives no commit for the report" in capsys.readouterr().err
