"""Grid build: corners, tasks, progress and measurement points"""

import json
import re
from pathlib import Path

import pytest

from opvert import cli
from opvert.cells import arcs, build, characterize, corners, liberty, points
from opvert.cells.corners import parse_corner

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
SAMPLE = ROOT / "liberty" / "tt_025C_1v80"
TT = ROOT / "configs" / "tt.toml"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
UNWATCHED = "sky130_fd_sc_hd__lpflow_isobufsrc_1"

# The stand-ins return the committed sample's combinational cells, so the builds here write those five.
CELLS = tuple(cell for cell in build.liberty_cells() if cell != LATCH)
CELL = CELLS[0]


def sample_result(cell):
    # a corner result made of the committed sample's tables, capacitances and leakage
    read = liberty.read_library(SAMPLE / f"{cell}.lib")["cells"][cell]
    kit_cell = build.kit.read_cell(cell)
    output = kit_cell.outputs[0]
    inputs = [pin.name for pin in kit_cell.inputs]
    timing = [characterize.TimingArc(related, pin, arcs.timing_sense(output.function, inputs, related),
                                     "combinational", tables)
              for (related, pin), tables in read["arcs"].items()]
    return characterize.CornerResult(timing, read["capacitance"], read["leakage"], {}, 1)


def point_record(chosen, temperature):
    # made-up delays at each arc's measurement point, as the characteriser records them
    return {arc: {"slew_ns": point.slew_ns, "load_pf": point.load_pf,
                  "delay_ns": {"rise": 0.2 + temperature * 1e-4, "fall": 0.3 - temperature * 1e-4}}
            for arc, point in chosen.items()}


class StandIns:
    """A session that always starts, and a characteriser that returns the sample with point delays."""

    def __init__(self):
        self.received = {}
        self.returned = {}

    def session(self, deck, run_dir, name):
        return StandInSession()

    def characteriser(self, session, kit_cell, vdd, conventions, cell_range, options):
        return StandInCharacteriser(kit_cell.name, self)


class StandInSession:
    def close(self):
        pass


class StandInCharacteriser:
    def __init__(self, cell, stand_ins):
        self.cell = cell
        self.stand_ins = stand_ins

    def run_corner(self, temperature, points=None):
        result = sample_result(self.cell)
        result.points = point_record(points, temperature)
        self.stand_ins.received[self.cell, temperature] = points
        self.stand_ins.returned[self.cell, temperature] = result.points
        return result


class CountedPool(build.ProcessPoolExecutor):
    """The worker pool, with its size recorded."""

    sizes = []

    def __init__(self, max_workers, **keywords):
        CountedPool.sizes.append(max_workers)
        super().__init__(max_workers, **keywords)


@pytest.fixture
def stand_ins(monkeypatch):
    # extract nothing, and characterise with the stand-ins in this process
    chosen = StandIns()
    extracted = []

    def extract(cells, **keywords):
        extracted.append(keywords["cores"])
        return {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    monkeypatch.setattr(build.geometries, "extract", extract)
    monkeypatch.setattr(build, "NgspiceSession", chosen.session)
    monkeypatch.setattr(build.latch, "characteriser_for", lambda kit_cell: chosen.characteriser)
    chosen.extracted = extracted
    return chosen


def test_grid_holds_the_24_corners():
    print("grid_corners(tt): six temperatures at each of four supplies, each name parsing back")
    temperatures = {"n40": -40.0, "000": 0.0, "025": 25.0, "060": 60.0, "100": 100.0, "125": 125.0}
    supplies = {"1v40": 1.40, "1v60": 1.60, "1v80": 1.80, "1v95": 1.95}
    expected = [f"tt_{degrees}C_{volts}" for volts in supplies for degrees in temperatures]
    names = corners.grid_corners("tt")
    assert list(names) == expected
    assert (names[0], names[-1], len(names)) == ("tt_n40C_1v40", "tt_125C_1v95", 24)
    for name in names:
        corner = parse_corner(name)
        degrees, volts = name.split("_")[1][:-1], name.split("_")[2]
        assert corner.process == "tt"
        assert corner.temperature == temperatures[degrees]
        assert corner.vdd == pytest.approx(supplies[volts], abs=1e-12)


@pytest.mark.parametrize("arguments, words", [
    (["--grid", "--corner", "tt_025C_1v80"], "not both"),
    ([], "name at least one corner with --corner, or build the grid with --grid"),
], ids=["grid and corner", "neither"])
def test_cells_command_refuses_before_any_build(monkeypatch, capsys, arguments, words):
    print(f"opvert cells configs/tt.toml {' '.join(arguments)}: exits with 2 before any simulation")

    # record a call as well, because opvert's main gives any unforeseen error the status 2 too
    started = []

    def no_build(*details, **keywords):
        started.append(details)
        raise AssertionError("the build started")
    monkeypatch.setattr(cli.cell_build, "build", no_build)
    assert cli.main(["cells", str(TT), *arguments]) == 2
    assert words in capsys.readouterr().err
    assert started == []


def test_cells_command_builds_the_grid(monkeypatch):
    print("opvert cells configs/tt.toml --grid hands the build the 24 grid corners, then the study its 16 supplies")
    asked, studied = [], []
    monkeypatch.setattr(cli.cell_build, "build", lambda config, names, jobs: asked.append(names) or ([], []))
    monkeypatch.setattr(cli.inversion_study, "run_study",
                        lambda config, supplies, out_dir, run_name, **keywords: studied.append(
                            (config.name, supplies, Path(out_dir), keywords["extrapolated"])))
    assert cli.main(["cells", str(TT), "--grid", "--extrapolate", "150"]) == 0
    assert asked == [corners.grid_corners("tt")]
    assert studied == [("tt", tuple(round(1.20 + 0.05 * k, 2) for k in range(16)), Path("build/inversion/tt_grid"),
                        [150.0])]


@pytest.mark.parametrize("celsius", ["125", "-40", "nan"])
def test_grid_refuses_an_extrapolation_inside_the_range_before_building(monkeypatch, capsys, celsius):
    print(f"opvert cells configs/tt.toml --grid --extrapolate {celsius}: refused before the build starts")
    monkeypatch.setattr(cli.cell_build, "build", lambda *details, **keywords: pytest.fail("the build started"))
    assert cli.main(["cells", str(TT), "--grid", "--extrapolate", celsius]) == 2
    assert "SweepRunError" in capsys.readouterr().err


def test_grid_tasks_are_one_per_cell_and_supply(tmp_path):
    print("make_tasks on the tt grid: 6 cells at 4 supplies are 24 tasks of 6 corners, the latch's first")
    inputs = build.check_inputs(TT, corners.grid_corners("tt"))
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in inputs.cells}
    tasks = build.make_tasks(inputs, netlists, tmp_path)
    assert len(tasks) == 24
    assert {(task.cell, task.vdd) for task in tasks} == {(cell, vdd) for cell in inputs.cells
                                                        for vdd in corners.GRID_SUPPLIES}
    assert [task.cell for task in tasks[:4]] == [LATCH] * 4
    assert all(task.kind == "combinational" for task in tasks[4:])
    for task in tasks:
        expected = tuple(name for name in corners.grid_corners("tt") if parse_corner(name).vdd == task.vdd)
        assert task.corners == expected and len(expected) == 6
        assert task.points == inputs.points[task.cell]
    assert len({task.run_dir for task in tasks}) == 24


def test_workers_are_capped_at_the_core_count(tmp_path, stand_ins, monkeypatch):
    print("build with jobs=16 on two cores runs 2 processes at a time")
    monkeypatch.setattr(build.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(build, "ProcessPoolExecutor", CountedPool)
    CountedPool.sizes = []
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80"], jobs=16, root=tmp_path, out=printed.append, cells=CELLS)
    assert failures == [] and len(written) == len(CELLS)
    assert any(line.endswith("in 5 processes, 2 at a time") for line in printed)
    assert CountedPool.sizes == [2]
    assert stand_ins.extracted == [2]


def test_build_prints_a_line_per_process_and_its_time(tmp_path, stand_ins):
    print("build of five cells at two supplies: ten numbered progress lines, then CPU and wall time")
    printed = []
    build.build(TT, ["tt_025C_1v80", "tt_025C_1v60"], jobs=1, root=tmp_path, out=printed.append, cells=CELLS)
    progress = [re.match(r"\[(\d+)/10\] (\S+) tt ([\d.]+) V \((\S+)\): CPU [\d.]+ s \([\d.]+ s a corner, "
                         r"benchmark 40 s\), wall [\d.]+ s$", line) for line in printed if line.startswith("[")]
    assert all(progress) and len(progress) == 10
    assert [int(match.group(1)) for match in progress] == list(range(1, 11))
    assert {(match.group(2), match.group(3)) for match in progress} == {(cell, vdd) for cell in CELLS
                                                                        for vdd in ("1.8", "1.6")}
    assert re.fullmatch(r"wrote 10 libraries; CPU [\d.]+ s, wall [\d.]+ s", printed[-1])


def test_grid_record_holds_the_point_delays(tmp_path, stand_ins):
    print("the grid record of a cell holds the delays the characteriser measured at its points")
    build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=lambda text: None, cells=(CELL,))
    record = json.loads((tmp_path / build.RUN_ROOT / "tt_025C_1v80" / f"{CELL}.grid.json").read_text())
    chosen = points.cell_points(points.read_points(), {CELL: build.kit.read_cell(CELL)},
                                characterize.read_ranges())[CELL]
    assert stand_ins.received[CELL, 25.0] == chosen
    assert record["points"] == stand_ins.returned[CELL, 25.0]
    assert sorted(record["points"]) == ["A-X", "SLEEP-X"]
    assert record["points"]["A-X"]["delay_ns"] == {"rise": pytest.approx(0.2025), "fall": pytest.approx(0.2975)}


def points_file(tmp_path, entries):
    # write a points file of the given (cell, arc, slew, load, reason) entries; None leaves a key out
    text = ""
    for cell, arc, slew, load, reason in entries:
        text += f'[[point]]\ncell = "{cell}"\narc = "{arc}"\nslew_ns = {slew!r}\nload_pf = {load!r}\n'
        if reason is not None:
            text += f'reason = "{reason}"\n'
        text += "\n"
    path = tmp_path / "measurement_points.toml"
    path.write_text(text)
    return path


def read_cell_points(path):
    # read a points file and match it against the one cell
    ranges = characterize.read_ranges()
    return points.cell_points(points.read_points(path), {CELL: build.kit.read_cell(CELL)}, {CELL: ranges[CELL]},
                              path)


LARGEST_LOAD = characterize.read_ranges()[CELL].max_load
GOOD = [(CELL, "A-X", 0.15, 0.01, "a usual load"), (CELL, "SLEEP-X", 0.15, 0.01, "a usual load")]
BAD_POINTS = {
    "arc missing": (GOOD[:1], "SLEEP-X", "gives no measurement point"),
    "unknown arc": (GOOD + [(CELL, "B-X", 0.15, 0.01, "a usual load")], "B-X", "not an arc of the cell"),
    "cell not watched": (GOOD + [(UNWATCHED, "A-X", 0.15, 0.01, "a usual load")], "A-X",
                         "names a cell that is not watched"),
    "point twice": (GOOD + GOOD[:1], "A-X", "a second point"),
    "no reason": (GOOD[:1] + [(CELL, "SLEEP-X", 0.15, 0.01, None)], "SLEEP-X", "must hold exactly"),
    "blank reason": (GOOD[:1] + [(CELL, "SLEEP-X", 0.15, 0.01, " ")], "SLEEP-X", "must be text"),
    "slew 1.5001 ns": (GOOD[:1] + [(CELL, "SLEEP-X", 1.5001, 0.01, "a slow edge")], "SLEEP-X",
                       "slew 1.5001 ns lies outside the cell's 0.01 ns to 1.5 ns"),
    "load past the largest": (GOOD[:1] + [(CELL, "SLEEP-X", 0.15, LARGEST_LOAD * 1.0001, "a long wire")], "SLEEP-X",
                              f"lies outside the cell's 0.0005 pF to {LARGEST_LOAD:g} pF"),
}

@pytest.mark.parametrize("case", BAD_POINTS)
def test_bad_point_is_refused(tmp_path, case):
    entries, arc, words = BAD_POINTS[case]
    print(f"measurement points: {case} is refused before any simulation")
    with pytest.raises(points.PointError, match=re.escape(words)):
        read_cell_points(points_file(tmp_path, entries))


@pytest.mark.parametrize("case", BAD_POINTS)
def test_point_refusal_names_the_cell_and_arc(tmp_path, case):
    entries, arc, words = BAD_POINTS[case]
    cell = UNWATCHED if case == "cell not watched" else CELL
    print(f"measurement points: the refusal of {case} names {cell.split('__')[-1]} {arc}")
    path = points_file(tmp_path, entries)
    with pytest.raises(points.PointError) as refusal:
        read_cell_points(path)
    message = str(refusal.value).replace(str(path), "")
    assert cell in message and arc in message


def test_point_at_the_range_ends_is_accepted(tmp_path):
    print(f"measurement points: slew 1.5 ns and load {LARGEST_LOAD:g} pF, exactly at the range ends, are accepted")
    path = points_file(tmp_path, [(CELL, "A-X", 1.5, LARGEST_LOAD, "the range ends"),
                                  (CELL, "SLEEP-X", 0.01, 0.0005, "the range starts")])
    chosen = read_cell_points(path)[CELL]
    assert (chosen["A-X"].slew_ns, chosen["A-X"].load_pf) == (1.5, LARGEST_LOAD)
    assert (chosen["SLEEP-X"].slew_ns, chosen["SLEEP-X"].load_pf) == (0.01, 0.0005)
