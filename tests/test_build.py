"""Liberty build: inputs refused before simulation, and no mixed corner folders"""

import shutil
from pathlib import Path

import pytest

from opvert import cli
from opvert.cells import arcs, build, characterize, liberty
from opvert.cells.corners import CornerError
from opvert.cells.session import SessionError
from opvert.devices import geometries

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
SAMPLE = ROOT / "liberty" / "tt_025C_1v80"
CASES = ROOT / "tests" / "cases"
TT = ROOT / "configs" / "tt.toml"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
NO_RANGE = "sky130_fd_sc_hd__lpflow_isobufsrc_1"

# The stand-ins return the committed sample's combinational cells, so the builds here write those five.
CELLS = tuple(cell for cell in build.liberty_cells() if cell != LATCH)


def earlier_build(root, corners):
    # copy the committed sample in as an earlier good build of each corner
    for corner in corners:
        library = root / build.LIBRARY_ROOT / corner
        grid = root / build.RUN_ROOT / corner
        library.mkdir(parents=True)
        grid.mkdir(parents=True)
        for cell in CELLS:
            shutil.copy(SAMPLE / f"{cell}.lib", library / f"{cell}.lib")
            (grid / f"{cell}.grid.json").write_text("{}\n")


def sample_result(cell):
    # a corner result made of the committed sample's tables, capacitances and leakage
    read = liberty.read_library(SAMPLE / f"{cell}.lib")["cells"][cell]
    kit_cell = build.kit.read_cell(cell)
    output = kit_cell.outputs[0]
    inputs = [pin.name for pin in kit_cell.inputs]
    timing = [build.characterize.TimingArc(related, pin, arcs.timing_sense(output.function, inputs, related),
                                           "combinational", tables)
              for (related, pin), tables in read["arcs"].items()]
    return characterize.CornerResult(timing, read["capacitance"], read["leakage"], {}, 1)


class StandIns:
    """A session that fails to start on its Nth cell, and a characteriser that returns the sample."""

    def __init__(self, failing_session=None, failure=SessionError, failing_corner=None):
        self.failing_session = failing_session
        self.failure = failure
        self.failing_corner = failing_corner
        self.sessions = []

    def session(self, deck, run_dir, name):
        self.sessions.append(run_dir)
        if len(self.sessions) == self.failing_session:
            raise self.failure(f"stand-in session {len(self.sessions)} stopped at start-up")
        return StandInSession()

    def characteriser(self, session, kit_cell, vdd, conventions, cell_range, options):
        return StandInCharacteriser(kit_cell.name, len(self.sessions), self)


class StandInSession:
    def close(self):
        pass


class StandInCharacteriser:
    def __init__(self, cell, number, stand_ins):
        self.cell = cell
        self.number = number
        self.stand_ins = stand_ins

    def run_corner(self, temperature, points=None):
        if self.number == 3 and self.stand_ins.failing_corner == temperature:
            raise characterize.MeasurementFailed(f"stand-in: {self.cell} gave no delay at {temperature:g} C")
        return sample_result(self.cell)


def use_stand_ins(monkeypatch, chosen):
    # extract nothing, and characterise with the stand-ins
    monkeypatch.setattr(build.geometries, "extract",
                        lambda cells, **keywords: {cell: EXTRACTED / f"{cell}.spice" for cell in cells})
    monkeypatch.setattr(build, "NgspiceSession", chosen.session)
    monkeypatch.setattr(build.latch, "characteriser_for", lambda kit_cell: chosen.characteriser)
    return chosen


@pytest.fixture
def stand_ins(monkeypatch):
    return lambda **settings: use_stand_ins(monkeypatch, StandIns(**settings))


def libraries(root):
    return sorted(path.relative_to(root).as_posix() for path in (root / "build").rglob("*.lib"))


def test_complete_corner_is_put_in_place(tmp_path, stand_ins):
    print("a build whose five cells are all written puts the corner folder in place, with no staging left")
    stand_ins()
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=printed.append, cells=CELLS)
    assert failures == []
    assert libraries(tmp_path) == sorted(f"build/lib/tt_025C_1v80/{cell}.lib" for cell in CELLS)
    assert sorted(path.name for path in written) == sorted(f"{cell}.lib" for cell in CELLS)
    assert sorted(path.name for path in (tmp_path / build.RUN_ROOT / "tt_025C_1v80").iterdir()) == \
        sorted(f"{cell}.grid.json" for cell in CELLS)
    assert not (tmp_path / build.STAGING_ROOT).exists()
    for cell in CELLS:
        read = liberty.read_library(tmp_path / build.LIBRARY_ROOT / "tt_025C_1v80" / f"{cell}.lib")
        assert list(read["cells"]) == [cell]


def test_failed_third_cell_leaves_no_mixed_folder(tmp_path, stand_ins):
    print("a session that fails on its third cell, over an earlier good build: no corner folder is left")
    earlier_build(tmp_path, ["tt_025C_1v80"])
    stand_ins(failing_session=3)
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=printed.append, cells=CELLS)
    assert written == []
    assert len(failures) == 1 and failures[0].startswith(f"{CELLS[2]} tt_025C_1v80: SessionError")
    assert "corner tt_025C_1v80 is not written: 1 of 5 cells failed, 2 stopped" in printed
    assert libraries(tmp_path) == []
    assert not (tmp_path / build.RUN_ROOT / "tt_025C_1v80").exists()
    assert not (tmp_path / build.STAGING_ROOT).exists()


def test_unforeseen_stop_leaves_no_mixed_folder(tmp_path, stand_ins):
    print("a run stopped on its third cell by an unforeseen error, over an earlier good build: no library is left")
    earlier_build(tmp_path, ["tt_025C_1v80"])
    stand_ins(failing_session=3, failure=RuntimeError)
    with pytest.raises(RuntimeError, match="stand-in session 3"):
        build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=lambda text: None, cells=CELLS)
    assert libraries(tmp_path) == []
    assert not (tmp_path / build.STAGING_ROOT).exists()


def test_only_the_failed_corner_is_left_out(tmp_path, stand_ins):
    print("two corners of one supply, the third cell failing at 100 C only: 25 C is put in place, 100 C is not")
    earlier_build(tmp_path, ["tt_025C_1v80", "tt_100C_1v80"])
    stand_ins(failing_corner=100.0)
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80", "tt_100C_1v80"], jobs=1, root=tmp_path,
                                    out=printed.append, cells=CELLS)
    assert [line.split(":")[0] for line in failures] == [f"{CELLS[2]} tt_100C_1v80"]
    assert libraries(tmp_path) == sorted(f"build/lib/tt_025C_1v80/{cell}.lib" for cell in CELLS)
    assert "corner tt_100C_1v80 is not written: 1 of 5 cells failed, 2 stopped" in printed


@pytest.mark.parametrize("corners, error, words", [
    (["tt_025C_9v99"], CornerError, "outside the 1.20 V to 1.95 V"),
    (["tt_025C_1v19"], CornerError, "outside the 1.20 V to 1.95 V"),
    (["tt_025C_1v80", "tt_025C_1v80"], build.RepeatedName, "corner tt_025C_1v80 is named more than once"),
    (["tt_150C_1v80"], CornerError, "outside -40 C to 125 C"),
    ([], build.BuildError, "name at least one corner"),
], ids=["9.99 V", "1.19 V", "corner twice", "150 C", "no corner"])
def test_bad_corner_is_refused_before_any_run(tmp_path, no_build_run, corners, error, words):
    print(f"build: corners {corners} are refused by name, and the earlier build stays untouched")
    earlier_build(tmp_path, ["tt_025C_1v80"])
    before = libraries(tmp_path)
    with pytest.raises(error, match=words):
        build.build(TT, corners, jobs=1, root=tmp_path, out=lambda text: None)
    assert libraries(tmp_path) == before


@pytest.mark.parametrize("cells, error, words", [
    ((CELLS[0], NO_RANGE), characterize.RangeError, f"cell_ranges.toml has no entry for {NO_RANGE}"),
    ((CELLS[0], "sky130_fd_sc_hd__nokit_cell"), build.kit.MissingKitCell, "nokit_cell"),
    ((CELLS[0], CELLS[1], CELLS[0]), build.RepeatedName, f"cell {CELLS[0]} is listed more than once"),
], ids=["no range entry", "not in the kit", "cell twice"])
def test_bad_cell_list_is_refused_before_any_run(tmp_path, no_build_run, cells, error, words):
    print(f"build: the cell list {', '.join(cell.split('__')[-1] for cell in cells)} is refused by name")
    with pytest.raises(error, match=words):
        build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=lambda text: None, cells=cells)
    assert list(tmp_path.iterdir()) == []


def test_cut_netlist_is_refused_before_any_session(tmp_path, monkeypatch, no_build_run):
    print("build: an extracted netlist cut before its .ends is refused before the first ngspice session")
    cut = CASES / "geometry_cut_short.spice"
    monkeypatch.setattr(build.geometries, "extract", lambda cells, **keywords: {cell: cut for cell in cells})
    with pytest.raises(geometries.UnclosedSubcircuit, match="has no .ends line"):
        build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=lambda text: None, cells=(CELLS[0],))


def test_command_line_refuses_a_supply_with_error_status(capsys, no_build_run):
    print("opvert cells --corner tt_025C_9v99 exits with 2 and names the supply range")
    assert cli.main(["cells", str(TT), "--corner", "tt_025C_9v99"]) == 2
    assert "CornerError: corner tt_025C_9v99 has a supply of 9.99 V" in capsys.readouterr().err


def test_left_out_cell_is_written_beside_the_grid(tmp_path, stand_ins, monkeypatch):
    print("a cell left out at a corner is characterised and written under build/cells/CORNER/left_out only")
    stand_ins()
    monkeypatch.setattr(build, "left_out_cells", lambda: {"tt_025C_1v80": {CELLS[1]: "a made-up reason"}})
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=printed.append, cells=CELLS)
    assert failures == []
    expected = [f"build/lib/tt_025C_1v80/{cell}.lib" for cell in CELLS if cell != CELLS[1]]
    assert libraries(tmp_path) == sorted(expected + [f"build/cells/tt_025C_1v80/left_out/{CELLS[1]}.lib"])
    assert sorted(path.name for path in written) == sorted(f"{cell}.lib" for cell in CELLS if cell != CELLS[1])
    assert any(f"{CELLS[1]} is left out of the written library at tt_025C_1v80 (a made-up reason)" in line
               for line in printed)


def cells_file(tmp_path, entry):
    path = tmp_path / "cells.toml"
    path.write_text(f'[liberty]\ncells = ["{CELLS[0]}", "{LATCH}"]\n\n[[liberty.left_out]]\n{entry}\n')
    return path


def test_left_out_entries_are_read_by_corner(tmp_path):
    print("a left-out entry maps each of its corners to the cell and its reason")
    path = cells_file(tmp_path, f'cell = "{LATCH}"\ncorners = ["ff_n40C_1v76", "ff_n40C_1v56"]\nreason = "median"')
    assert build.left_out_cells(path) == {"ff_n40C_1v76": {LATCH: "median"}, "ff_n40C_1v56": {LATCH: "median"}}


@pytest.mark.parametrize("entry, error, words", [
    ('cell = "sky130_fd_sc_hd__nokit_cell"\ncorners = ["ff_n40C_1v76"]\nreason = "median"', build.BadLeftOut,
     "not among the"),
    (f'cell = "{LATCH}"\ncorners = ["ff_n40C_1v76"]\nreason = " "', build.BadLeftOut, "gives no reason"),
    (f'cell = "{LATCH}"\ncorners = []\nreason = "median"', build.BadLeftOut, "names no corner"),
    (f'cell = "{LATCH}"\ncorners = ["ff_40C_1v76"]\nreason = "median"', CornerError, "ff_40C_1v76"),
    (f'cell = "{LATCH}"\ncorners = ["ff_n40C_1v76", "ff_n40C_1v76"]\nreason = "median"', build.BadLeftOut,
     "a second time"),
    (f'cell = "{LATCH}"\ncorners = ["ff_n40C_1v76"]', build.BadLeftOut, "exactly cell, corners and reason"),
], ids=["unknown cell", "no reason", "no corner", "bad corner name", "corner twice", "no reason key"])
def test_bad_left_out_entry_is_refused(tmp_path, entry, error, words):
    print(f"a left-out entry is refused: {words}")
    with pytest.raises(error, match=words):
        build.left_out_cells(cells_file(tmp_path, entry))
