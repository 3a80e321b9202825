"""Cell watch: point runs, the cell baseline, its bench and opvert compare"""

import dataclasses
import re
from pathlib import Path

import pytest

from opvert import baseline, cli, compare
from opvert import config as configuration
from opvert.cells import build, characterize, points, watch

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
TT = ROOT / "configs" / "tt.toml"
CONFIG = configuration.load(TT)
CELLS = build.liberty_cells()
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
FIRST, SECOND = CELLS[0], CELLS[3]
TEMPERATURES = (-40.0, 25.0, 125.0)
POINTS = {(FIRST, "A-X"): (0.15, 0.01), (SECOND, "A-Y"): (0.15, 0.02)}
DELAYS = {
    (FIRST, "A-X", "rise"): (184.8, 176.3, 167.0),
    (FIRST, "A-X", "fall"): (320.7, 311.1, 297.0),
    (SECOND, "A-Y", "rise"): (143.1, 130.8, 114.5),
    (SECOND, "A-Y", "fall"): (118.0, 121.6, 126.9),
}


def made_up_delay(cell, arc, edge, temperature):
    # make up a delay in ns for every cell, arc, edge and temperature
    return 0.1 + 0.01 * CELLS.index(cell) + 0.001 * len(arc) + (0.05 if edge == "fall" else 0) + temperature * 1e-5


class StandIns:
    """A session that always starts, and a characteriser that fails in one chosen cell."""

    def __init__(self, failing=None):
        self.failing = failing
        self.temperatures = {}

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

    def set_temperature(self, temperature):
        self.temperature = temperature
        self.stand_ins.temperatures.setdefault(self.cell, []).append(temperature)

    def point_delays(self, chosen):
        if self.cell == self.stand_ins.failing:
            raise characterize.MeasurementFailed(f"stand-in: {self.cell} gave no delay")
        return {arc: {edge: made_up_delay(self.cell, arc, edge, self.temperature) for edge in watch.EDGES}
                for arc in chosen}


def refuse(*details, **keywords):
    raise AssertionError("an extraction, session or worker pool started")


@pytest.fixture
def no_point_run(monkeypatch):
    # make extraction, ngspice sessions and worker pools fail loudly
    monkeypatch.setattr(watch.geometries, "extract", refuse)
    monkeypatch.setattr(watch.build, "NgspiceSession", refuse)
    monkeypatch.setattr(watch.build, "ProcessPoolExecutor", refuse)


@pytest.fixture
def stand_ins(monkeypatch, no_point_run):
    # extract nothing, and measure with the stand-ins in this process
    def use(**settings):
        chosen = StandIns(**settings)
        monkeypatch.setattr(watch.geometries, "extract",
                            lambda cells, **keywords: {cell: EXTRACTED / f"{cell}.spice" for cell in cells})
        monkeypatch.setattr(watch.build, "NgspiceSession", chosen.session)
        monkeypatch.setattr(watch.build.latch, "characteriser_for", lambda kit_cell: chosen.characteriser)
        return chosen
    return use


@pytest.mark.parametrize("temperatures", [(126.0,), (-41.0,), (25.0, 126.0)])
def test_temperature_outside_the_models_is_refused(tmp_path, no_point_run, temperatures):
    print(f"measure at {' '.join(f'{t:g}' for t in temperatures)} C is refused before any simulation")
    with pytest.raises(watch.PointRunError, match="lies outside -40 C to 125 C"):
        watch.measure(CONFIG, tmp_path, temperatures=temperatures, jobs=1, out=lambda text: None)


def test_temperature_range_ends_are_measured(tmp_path, stand_ins):
    print("measure at -40 C and 125 C, the ends of the trusted range, gives a result")
    chosen = stand_ins()
    result = watch.measure(CONFIG, tmp_path, temperatures=(-40, 125), jobs=1, out=lambda text: None)
    assert result.temperatures == (-40.0, 125.0)
    assert chosen.temperatures[FIRST] == [-40, 125]


def test_measure_gives_delays_in_ps_in_the_cell_order(tmp_path, stand_ins):
    print("measure with stand-ins: one tuple of ps per arc edge, in the cell list's order, the latch run first")
    chosen = stand_ins()
    printed = []
    result = watch.measure(CONFIG, tmp_path, jobs=1, out=printed.append)
    arcs = {cell: points.arc_names(build.kit.read_cell(cell)) for cell in CELLS}
    expected = [(cell, arc, edge) for cell in CELLS for arc in arcs[cell] for edge in watch.EDGES]
    assert list(result.delays) == expected
    assert list(result.points) == [(cell, arc) for cell in CELLS for arc in arcs[cell]]
    assert (result.name, result.vdd, result.temperatures) == ("tt", 1.8, TEMPERATURES)
    for (cell, arc, edge), delays in result.delays.items():
        assert delays == pytest.approx([made_up_delay(cell, arc, edge, t) * 1e3 for t in TEMPERATURES])
    assert all(chosen.temperatures[cell] == list(TEMPERATURES) for cell in CELLS)
    assert printed[1].startswith(f"[1/6] {LATCH} tt 1.8 V")


def test_failed_cell_stops_the_measurement(tmp_path, stand_ins):
    print(f"measure with {CELLS[2].split('__')[-1]} failing: PointRunError names the cell, and no result")
    stand_ins(failing=CELLS[2])
    with pytest.raises(watch.PointRunError, match=f"^{CELLS[2]}: MeasurementFailed: stand-in"):
        watch.measure(CONFIG, tmp_path, jobs=1, out=lambda text: None)


def cell_set(delays=None, point_changes=None):
    # make a small result set of two cells, with some delays or points changed
    return compare.CellResultSet("tt", "run", 1.8, TEMPERATURES, {**POINTS, **(point_changes or {})},
                                 {**DELAYS, **(delays or {})})


def write_set(path, result_set):
    path.write_text(baseline.cell_text(result_set, CONFIG, "--cells configs/tt.toml"))
    return path


def test_round_trip_keeps_the_points_and_four_digits(tmp_path):
    print("cell_text read back by read_cells: the same points, and delays at four significant digits")
    unrounded = {key: tuple(value * 1.000123 for value in values) for key, values in DELAYS.items()}
    stored = cell_set(unrounded)
    read = baseline.read_cells(write_set(tmp_path / "cells.txt", stored))
    assert (read.name, read.vdd, read.temperatures) == ("tt", 1.8, TEMPERATURES)
    assert read.points == stored.points
    assert read.delays == {key: tuple(float(f"{value:.4g}") for value in values) for key, values in unrounded.items()}
    assert list(read.delays) == list(stored.delays)
    assert path_lines(tmp_path / "cells.txt")[-1] == "end 2 cells 2 points 4 delays"


def path_lines(path):
    return path.read_text().splitlines()


def without_delays(lines):
    return [line for line in lines[:-1] if not line.startswith("delay")] + ["end 2 cells 2 points 0 delays"]


GARBLED = {
    "not generated": (lambda lines: ["# written by hand"] + lines[1:], "line 1: not a cell baseline"),
    "unparsed line": (lambda lines: lines[:5] + ["speed 1 2 3"] + lines[5:], "line 6: unparsed line 'speed 1 2 3'"),
    "delay before its point": (lambda lines: lines[:6] + [lines[7], lines[6]] + lines[8:],
                               f"line 7: {FIRST} A-X has a delay but no point"),
    "edge twice": (lambda lines: lines[:8] + [lines[7]] + lines[8:],
                   f"line 9: edge 'rise' of {FIRST} A-X is unknown or repeated"),
    "too few values": (lambda lines: lines[:7] + ["delay A-X rise 184.8 176.3"] + lines[8:],
                       "line 8: unparsed line 'delay A-X rise 184.8 176.3'"),
    "not a number": (lambda lines: lines[:7] + [lines[7].replace("184.8", "18x.8")] + lines[8:],
                     "line 8: not a number in '18x.8 176.3 167'"),
    "no delay rows": (without_delays, "no vdd, temperatures or delay rows"),
    "cut at a line end": (lambda lines: lines[:9], "no end line, so the file may be cut short"),
    "no end line": (lambda lines: lines[:-1], "no end line, so the file may be cut short"),
    "count differs": (lambda lines: lines[:-1] + ["end 2 cells 2 points 5 delays"],
                      "line 14: the end line counts 2 cells and 2 points and 5 delays, "
                      "but the file holds 2 cells and 2 points and 4 delays"),
    "a cell dropped": (lambda lines: lines[:9] + lines[13:],
                       "line 10: the end line counts 2 cells and 2 points and 4 delays, "
                       "but the file holds 1 cells and 1 points and 2 delays"),
    "line after the end": (lambda lines: lines + [f"cell {SECOND}"], "line 15: a line after the end line"),
    "blank line after the end": (lambda lines: lines + [""], "line 15: a line after the end line"),
    "garbled end": (lambda lines: lines[:-1] + ["end 2 cells"],
                    "line 14: end line 'end 2 cells' is not of the form 'end N cells N points N delays'"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_cell_baseline_is_refused(tmp_path, case):
    garble, words = GARBLED[case]
    print(f"read_cells refuses a cell baseline by name: {case}")
    path = write_set(tmp_path / "cells.txt", cell_set())
    assert path.read_text().splitlines()[7] == "delay A-X rise 184.8 176.3 167"
    assert path.read_text().splitlines()[13] == "end 2 cells 2 points 4 delays"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(compare.CompareError, match=re.escape(words)):
        baseline.read_cells(path)


def test_missing_cell_baseline_is_refused(tmp_path):
    print("read_cells refuses a cell baseline that does not exist")
    with pytest.raises(compare.CompareError, match="does not exist"):
        baseline.read_cells(tmp_path / "tt" / "cells.txt")


@pytest.mark.parametrize("name", ["tt", "ff"])
def test_committed_cell_baseline_reads_back(name):
    path = ROOT / "baseline" / name / "cells.txt"
    print(f"{path}: {path.stat().st_size} bytes, read back")
    stored = baseline.read_cells(path)
    assert stored.name == name and path.stat().st_size < 4096
    assert {cell for cell, _ in stored.points} == set(CELLS)
    assert len(stored.delays) == 2 * len(stored.points)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    # run the bench from the project folder with a stand-in for the measurement
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stored = {name: baseline.read_cells(ROOT / "baseline" / name / "cells.txt") for name in cli.CELL_BASELINE_CONFIGS}

    def use(fresh):
        monkeypatch.setattr(cli.cell_watch, "measure", lambda config, run_dir, **keywords: fresh[config.name])
    return stored, use


def test_bench_needs_the_signoff_folder(monkeypatch, capsys):
    print("opvert bench cell-baseline without SIGNOFF_DIR exits with 2 and names it")
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(cli.cell_watch, "measure", refuse)
    assert cli.main(["bench", "cell-baseline"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_of_the_stored_sets_moves_nothing(bench, capsys):
    print("opvert bench cell-baseline measuring exactly the stored sets: moved = 0 and the CPU budget")
    stored, use = bench
    use(stored)
    assert cli.main(["bench", "cell-baseline"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if not line.startswith("#")][-1] == "moved = 0"
    assert any(re.fullmatch(r"# CPU [\d.]+ s \(budget 300 s\)", line) for line in lines)
    assert not any(line.startswith("# moved:") for line in lines)


def test_bench_lists_a_delay_moved_by_3_percent(bench, capsys):
    print("opvert bench cell-baseline with one tt delay moved by 3 %: moved = 1 and its line")
    stored, use = bench
    key = next(iter(stored["tt"].delays))
    delays = stored["tt"].delays[key]
    moved = {**stored["tt"].delays, key: (delays[0] * 1.03,) + delays[1:]}
    use({**stored, "tt": dataclasses.replace(stored["tt"], delays=moved)})
    assert cli.main(["bench", "cell-baseline"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "moved = 1"
    assert [line for line in lines if line.startswith("# moved:")] == [
        f"# moved: {key[0]} {key[1]} {key[2]} delay at -40 C: A {delays[0]:.6g}, B {delays[0] * 1.03:.6g}, "
        f"moved {delays[0] * 0.03:.4g} ps, bound {(delays[0] * 1.015) / 100:.4g} ps"]


def test_bench_refuses_a_stored_set_at_another_supply_before_measuring(bench, monkeypatch, tmp_path, capsys):
    print("opvert bench cell-baseline with the tt cell baseline stored at 1.6 V: exit 2 before any measurement")
    stored, use = bench
    moved = tmp_path / "tt_cells.txt"
    moved.write_text((ROOT / "baseline" / "tt" / "cells.txt").read_text().replace("\nvdd 1.8\n", "\nvdd 1.6\n"))
    monkeypatch.setattr(cli.baseline, "cell_path_for",
                        lambda name: moved if name == "tt" else ROOT / "baseline" / name / "cells.txt")
    monkeypatch.setattr(cli.cell_watch, "measure", refuse)
    assert cli.main(["bench", "cell-baseline"]) == 2
    error = capsys.readouterr().err
    assert "MeasurementPointsDiffer" in error and "1.6 V and 1.8 V" in error


def run_compare(tmp_path, a, b):
    return cli.main(["compare", str(write_set(tmp_path / "a.txt", a)), str(write_set(tmp_path / "b.txt", b))])


def test_compare_of_equal_cell_baselines(tmp_path, capsys):
    print("opvert compare of two equal cell baselines exits with 0")
    assert run_compare(tmp_path, cell_set(), cell_set()) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "moved = 0"


def test_compare_lists_a_moved_delay(tmp_path, capsys):
    print("opvert compare with one delay moved by 3 % exits with 1 and lists the move")
    assert run_compare(tmp_path, cell_set(), cell_set({(FIRST, "A-X", "rise"): (184.8, 181.6, 167.0)})) == 1
    out = capsys.readouterr().out
    assert f"  {FIRST} A-X rise delay at 25 C: A 176.3, B 181.6, moved 5.3 ps" in out
    assert out.splitlines()[-1] == "moved = 1"


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_compare_refuses_a_cut_cell_baseline(tmp_path, capsys, order):
    print(f"opvert compare of a whole cell baseline and one cut after its first cell, {order}: exits with 2")
    whole = write_set(tmp_path / "whole.txt", cell_set())
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(path_lines(whole)[:9]) + "\n")
    sides = [str(whole), str(cut)] if order == "A first" else [str(cut), str(whole)]
    assert cli.main(["compare", *sides]) == 2
    assert f"{cut}: no end line, so the file may be cut short" in capsys.readouterr().err


@pytest.mark.parametrize("order", ["configuration first", "configuration second"])
@pytest.mark.parametrize("change, words", [
    ({"vdd": 1.6}, ("1.8 V and 1.6 V", "1.6 V and 1.8 V")),
    ({"temperatures": (-40.0, 25.0, 100.0)}, ("temperatures -40 25 125 C and -40 25 100 C",
                                              "temperatures -40 25 100 C and -40 25 125 C")),
])
def test_compare_refuses_a_configuration_at_other_conditions_before_any_run(tmp_path, monkeypatch, capsys, change,
                                                                           words, order):
    print(f"opvert compare --cells of configs/tt.toml and a cell baseline with {change}, {order}: "
          "refused before any measurement")
    monkeypatch.setattr(cli.cell_watch, "measure", refuse)
    stored = write_set(tmp_path / "cells.txt", dataclasses.replace(cell_set(), **change))
    sides = [str(TT), str(stored)]
    expected = f"{TT} and {stored} were measured at {words[0]}"
    if order == "configuration second":
        sides, expected = sides[::-1], f"{stored} and {TT} were measured at {words[1]}"
    assert cli.main(["compare", "--cells", *sides, "--out", str(tmp_path / "out")]) == 2
    assert expected in capsys.readouterr().err


def test_compare_runs_a_configuration_at_the_same_conditions(tmp_path, monkeypatch, capsys):
    print("opvert compare --cells of configs/tt.toml and a cell baseline at its supply and temperatures: measured")
    monkeypatch.setattr(cli.cell_watch, "measure", lambda config, run_dir, **keywords: cell_set())
    stored = write_set(tmp_path / "cells.txt", cell_set())
    assert cli.main(["compare", "--cells", str(TT), str(stored), "--out", str(tmp_path / "out")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "moved = 0"


def test_compare_refuses_different_points(tmp_path, capsys):
    print("opvert compare of cell baselines measured at different points for one arc exits with 2")
    assert run_compare(tmp_path, cell_set(), cell_set(point_changes={(FIRST, "A-X"): (0.15, 0.02)})) == 2
    assert f"measured {FIRST} A-X at different points" in capsys.readouterr().err


@pytest.mark.parametrize("order", ["cells first", "devices first"])
def test_compare_refuses_a_cell_against_a_device_baseline(tmp_path, capsys, order):
    print(f"opvert compare of a cell baseline and baseline/tt/devices.txt, {order}: exits with 2")
    sides = [str(write_set(tmp_path / "cells.txt", cell_set())), str(ROOT / "baseline" / "tt" / "devices.txt")]
    if order == "devices first":
        sides.reverse()
    assert cli.main(["compare", *sides]) == 2
    assert "a cell result set cannot be compared with a device result set" in capsys.readouterr().err


def hand_limit(a, b):
    bound = compare.load_cell_bounds()
    return max(bound.relative_pct / 100 * (abs(a) + abs(b)) / 2, bound.floor_ps)


def bound_case(size, side):
    # step a delay up by its last stored digit until it passes the bound worked out by hand
    a, digit = (500.0, 0.1) if size == "large" else (20.0, 0.01)
    steps = 1
    while abs(float(f"{a + steps * digit:.4g}") - a) <= hand_limit(a, a + steps * digit):
        steps += 1
    b = float(f"{a + (steps - 1 if side == 'inside' else steps) * digit:.4g}")

    # check that the percentage governs the large delay and the floor the small one
    bound = compare.load_cell_bounds()
    assert (bound.relative_pct / 100 * (a + b) / 2 > bound.floor_ps) == (size == "large")
    return a, b, hand_limit(a, b)


@pytest.mark.parametrize("size", ["large", "small"])
@pytest.mark.parametrize("side, status", [("inside", 0), ("past", 1)])
def test_delay_at_its_bound(tmp_path, capsys, size, side, status):
    a, b, limit = bound_case(size, side)
    print(f"a {size} delay of {a:g} ps moved to {b:g} ps, {side} its bound of {limit:.4g} ps: exits with {status}")
    assert (abs(b - a) > limit) == (status == 1)
    key = (FIRST, "A-X", "rise")
    assert run_compare(tmp_path, cell_set({key: (a, 176.3, 167.0)}), cell_set({key: (b, 176.3, 167.0)})) == status
    assert capsys.readouterr().out.splitlines()[-1] == f"moved = {status}"


@pytest.mark.parametrize("bigger", [FIRST, SECOND], ids=["first cell", "second cell"])
def test_moves_are_listed_worst_first(tmp_path, capsys, bigger):
    print(f"two delays moved by 5 % and 2 %, the bigger in the {'first' if bigger == FIRST else 'second'} cell")
    factors = {FIRST: 1.05 if bigger == FIRST else 1.02, SECOND: 1.05 if bigger == SECOND else 1.02}
    keys = {FIRST: (FIRST, "A-X", "rise"), SECOND: (SECOND, "A-Y", "fall")}
    moved = {key: (DELAYS[key][0], DELAYS[key][1] * factors[cell], DELAYS[key][2]) for cell, key in keys.items()}
    assert run_compare(tmp_path, cell_set(), cell_set(moved)) == 1
    listed = [line.split(":")[0].strip() for line in capsys.readouterr().out.splitlines() if line.startswith("  ")]
    smaller = SECOND if bigger == FIRST else FIRST
    assert listed == [" ".join(keys[bigger]) + " delay at 25 C", " ".join(keys[smaller]) + " delay at 25 C"]
