"""Cell watch: swept runs, the cell baseline, its bench and opvert compare"""

import dataclasses
import re
from pathlib import Path

import pytest

from opvert import baseline, cli, compare
from opvert import config as configuration
from opvert.cells import build, characterize, points, watch
from opvert.inversion import model, run
from opvert.inversion.compare import format_summary, parse_summary

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
TT = ROOT / "configs" / "tt.toml"
CONFIG = configuration.load(TT)
CELLS = build.liberty_cells()
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
FIRST, SECOND = CELLS[0], CELLS[3]
TEMPERATURES = (-40.0, 25.0, 125.0)
SUPPLIES = model.GRID_SUPPLIES
SWEPT_SUPPLIES = (1.8, 1.4, 1.6, 1.95)
POINTS = {(FIRST, "A-X"): (0.15, 0.01), (SECOND, "A-Y"): (0.15, 0.02)}
DELAYS = {
    (FIRST, "A-X", "rise"): (184.8, 176.3, 167.0),
    (FIRST, "A-X", "fall"): (320.7, 311.1, 297.0),
    (SECOND, "A-Y", "rise"): (143.1, 130.8, 114.5),
    (SECOND, "A-Y", "fall"): (118.0, 121.6, 126.9),
}
TURNS = {
    (FIRST, "A-X", "rise"): ("-40,none-", "-40,none-", "-40,t73.14", "125,t37.64"),
    (FIRST, "A-X", "fall"): ("-40,none-", "-40,none-", "-40,none-", "-40,none-"),
    (SECOND, "A-Y", "rise"): ("-40,none-", "-40,none-", "-40,none-", "-40,none-"),
    (SECOND, "A-Y", "fall"): ("125,none+", "125,none+", "u,flat", "62.35,p17.5/t62.35"),
}
# the stand-in's tight rerun moves every delay by this much, so the repeatability is 0.1 ps
TIGHT_NS = 1e-4


def made_up_delay(cell, arc, edge, temperature, vdd):
    # make up a delay in ns, slower cold on rise, slower hot on fall, with a peak at 60 C on fall at 1.95 V
    base = 0.1 + 0.01 * CELLS.index(cell) + 0.001 * len(arc) + 0.02 * (1.95 - vdd)
    if edge == "rise":
        return base - 2e-5 * temperature
    if vdd == 1.95:
        return base + 0.05 - 1e-6 * (temperature - 60.0) ** 2
    return base + 0.05 + 2e-5 * temperature


def made_up_turns(edge):
    # give the baseline tokens of the made-up delays at the four grid supplies
    return ("-40,none-",) * 4 if edge == "rise" else ("125,none+",) * 3 + ("60,p60",)


class StandIns:
    """A session that prints back its supplies, and a characteriser that fails in one chosen cell."""

    def __init__(self, failing=None):
        self.failing = failing
        self.runs = {}
        self.sessions = {}

    def session(self, deck, run_dir, name):
        return StandInSession(run_dir, name)

    def characteriser(self, session, kit_cell, vdd, conventions, cell_range, options):
        self.sessions[kit_cell.name] = session
        return StandInCharacteriser(session, kit_cell, vdd, options, self)


class StandInSession:
    def __init__(self, run_dir, name):
        self.log = Path(run_dir) / f"{name}.log"
        self.levels = {}
        self.commands = []

    def run(self, commands):
        # hold each altered supply and print it back as ngspice does
        self.commands += commands
        lines = []
        for command in commands:
            altered = re.fullmatch(r"alter (vsup_\w+) = (\S+)", command)
            printed = re.fullmatch(r"print @(vsup_\w+)\[dc\]", command)
            if altered:
                self.levels[altered.group(1)] = float(altered.group(2))
            elif printed:
                lines.append(f"@{printed.group(1)}[dc] = {self.levels[printed.group(1)]:.10e}")
        return lines

    def close(self):
        pass


class StandInCharacteriser:
    def __init__(self, session, kit_cell, vdd, options, stand_ins):
        self.session = session
        self.cell = kit_cell
        self.vdd = vdd
        self.options = options
        self.output = kit_cell.outputs[0].name
        self.supplies = [(pin.name, pin.pg_type) for pin in kit_cell.pg_pins]
        self.step_cap_ns = None
        self.stand_ins = stand_ins

    def set_temperature(self, temperature):
        self.temperature = temperature
        self.stand_ins.runs.setdefault(self.cell.name, []).append(
            (self.vdd, temperature, self.step_cap_ns is not None))

    def point_edges(self, chosen):
        if self.cell.name == self.stand_ins.failing:
            raise characterize.MeasurementFailed(f"stand-in: {self.cell.name} gave no delay")

        # answer fall before rise, so that the result's order must come from the sweep
        tight = TIGHT_NS if self.step_cap_ns is not None else 0.0
        return {(arc, edge): (None, made_up_delay(self.cell.name, arc, edge, self.temperature, self.vdd) + tight)
                for arc in chosen for edge in ("fall", "rise")}


def refuse(*details, **keywords):
    raise AssertionError("an extraction, session or worker pool started")


@pytest.fixture
def stand_ins(monkeypatch, no_build_run):
    # extract nothing, and sweep with the stand-ins in this process
    def use(**settings):
        chosen = StandIns(**settings)
        monkeypatch.setattr(run.geometries, "extract",
                            lambda cells, **keywords: {cell: EXTRACTED / f"{cell}.spice" for cell in cells})
        monkeypatch.setattr(run.build, "NgspiceSession", chosen.session)
        monkeypatch.setattr(run.build.latch, "characteriser_for", lambda kit_cell: chosen.characteriser)
        return chosen
    return use


def swept_runs(supplies, temperatures=model.SWEEP_TEMPERATURES):
    # list every supply's sweep in turn, each followed by its tight rerun
    return [(vdd, t, tight) for vdd in supplies
            for tight, chosen in ((False, temperatures), (True, model.REPEAT_TEMPERATURES)) for t in chosen]


@pytest.mark.parametrize("temperatures", [(126.0,), (-41.0,), (25.0, 126.0)])
def test_temperature_outside_the_models_is_refused(tmp_path, no_build_run, temperatures):
    print(f"measure at {' '.join(f'{t:g}' for t in temperatures)} C is refused before any simulation")
    with pytest.raises(watch.PointRunError, match="lies outside -40 C to 125 C"):
        watch.measure(CONFIG, tmp_path, temperatures=temperatures, jobs=1, out=lambda text: None)


@pytest.mark.parametrize("supplies, words", [
    ((1.4, 1.6, 1.8, 1.96), "supply 1.96 V lies outside 1.20 V to 1.95 V"),
    ((1.19, 1.6), "supply 1.19 V lies outside 1.20 V to 1.95 V"),
])
def test_supply_outside_the_models_is_refused(tmp_path, no_build_run, supplies, words):
    print(f"measure at inversion supplies {' '.join(f'{v:g}' for v in supplies)} V is refused before any simulation")
    with pytest.raises(run.SweepRunError, match=re.escape(words)):
        watch.measure(CONFIG, tmp_path, supplies=supplies, jobs=1, out=lambda text: None)


def test_temperature_range_ends_are_measured(tmp_path, stand_ins):
    print("measure at -40 C and 125 C, the ends of the trusted range: delays at those two, turns from the 5 K sweep")
    chosen = stand_ins()
    result = watch.measure(CONFIG, tmp_path, temperatures=(-40, 125), jobs=1, out=lambda text: None)
    assert result.temperatures == (-40.0, 125.0)
    assert result.delays[FIRST, "A-X", "rise"] == pytest.approx(
        [made_up_delay(FIRST, "A-X", "rise", t, 1.8) * 1e3 for t in (-40, 125)])
    assert chosen.runs[FIRST] == swept_runs(SWEPT_SUPPLIES)


def test_temperature_between_sweep_steps_is_swept(tmp_path, stand_ins):
    print("measure at 27 C, between two steps of the 5 K sweep: swept as well, and read at 27 C")
    chosen = stand_ins()
    result = watch.measure(CONFIG, tmp_path, temperatures=(27.0,), jobs=1, out=lambda text: None)
    assert result.delays[FIRST, "A-X", "fall"] == pytest.approx((made_up_delay(FIRST, "A-X", "fall", 27, 1.8) * 1e3,))
    assert chosen.runs[FIRST] == swept_runs(SWEPT_SUPPLIES, sorted(model.SWEEP_TEMPERATURES + (27.0,)))
    assert tuple(format_summary(s) for s in result.turns[FIRST, "A-X", "fall"]) == made_up_turns("fall")


def test_measure_gives_delays_and_turns_in_the_cell_order(tmp_path, stand_ins):
    print("measure with stand-ins: one tuple of ps and one of tokens per arc edge, in the cell list's order, "
          "rise before fall, the latch run first")
    chosen = stand_ins()
    printed = []
    result = watch.measure(CONFIG, tmp_path, jobs=1, out=printed.append)
    arcs = {cell: points.arc_names(build.kit.read_cell(cell)) for cell in CELLS}
    expected = [(cell, arc, edge) for cell in CELLS for arc in arcs[cell] for edge in watch.EDGES]
    assert list(result.delays) == expected
    assert list(result.turns) == expected
    assert list(result.points) == [(cell, arc) for cell in CELLS for arc in arcs[cell]]
    assert (result.name, result.vdd, result.temperatures, result.supplies) == ("tt", 1.8, TEMPERATURES, SUPPLIES)
    for (cell, arc, edge), delays in result.delays.items():
        assert delays == pytest.approx([made_up_delay(cell, arc, edge, t, 1.8) * 1e3 for t in TEMPERATURES])
        assert tuple(format_summary(s) for s in result.turns[cell, arc, edge]) == made_up_turns(edge)
    assert all(chosen.runs[cell] == swept_runs(SWEPT_SUPPLIES) for cell in CELLS)
    assert printed[1].startswith(f"[1/6] {LATCH} tt: CPU")


def test_every_power_pin_follows_the_supply(tmp_path, stand_ins):
    print("measure with stand-ins: every power pin of the kapwr cell altered to each supply in turn, no ground pin")
    chosen = stand_ins()
    watch.measure(CONFIG, tmp_path, cells=[SECOND], jobs=1, out=lambda text: None)
    altered = [command for command in chosen.sessions[SECOND].commands if command.startswith("alter")]
    assert altered == [f"alter vsup_{pin} = {vdd:g}" for vdd in SWEPT_SUPPLIES for pin in ("kapwr", "vpb", "vpwr")]


def test_measure_without_inversion_supplies_sweeps_the_own_supply_only(tmp_path, stand_ins):
    print("measure with supplies=(): only the configuration's own supply is swept, and no turns are kept")
    chosen = stand_ins()
    result = watch.measure(CONFIG, tmp_path, supplies=(), cells=[FIRST, SECOND], jobs=1, out=lambda text: None)
    assert result.supplies == ()
    assert set(result.turns.values()) == {()}
    assert chosen.runs[FIRST] == swept_runs((1.8,))
    for (cell, arc, edge), delays in result.delays.items():
        assert delays == pytest.approx([made_up_delay(cell, arc, edge, t, 1.8) * 1e3 for t in TEMPERATURES])


def test_failed_cell_stops_the_measurement(tmp_path, stand_ins):
    print(f"measure with {CELLS[2].split('__')[-1]} failing: SweepRunError names the cell, and no result")
    stand_ins(failing=CELLS[2])
    with pytest.raises(run.SweepRunError, match=f"^{CELLS[2]}: MeasurementFailed: stand-in"):
        watch.measure(CONFIG, tmp_path, jobs=1, out=lambda text: None)


def summaries(tokens):
    return tuple(parse_summary(token) for token in tokens)


def cell_set(delays=None, point_changes=None, turns=None, supplies=SUPPLIES):
    # make a small result set of two cells, with some delays, points or turns changed
    chosen = {**TURNS, **(turns or {})}
    return compare.CellResultSet("tt", "run", 1.8, TEMPERATURES, {**POINTS, **(point_changes or {})},
                                 {**DELAYS, **(delays or {})}, supplies,
                                 {key: summaries(tokens) for key, tokens in chosen.items()})


def write_set(path, result_set, config=CONFIG):
    path.write_text(baseline.cell_text(result_set, config, "--cells configs/tt.toml"))
    return path


def test_round_trip_keeps_the_points_turns_and_four_digits(tmp_path):
    print("cell_text read back by read_cells: the same points, supplies and turns, and delays at four digits")
    unrounded = {key: tuple(value * 1.000123 for value in values) for key, values in DELAYS.items()}
    stored = cell_set(unrounded)
    read = baseline.read_cells(write_set(tmp_path / "cells.txt", stored))
    assert (read.name, read.vdd, read.temperatures, read.supplies) == ("tt", 1.8, TEMPERATURES, SUPPLIES)
    assert read.points == stored.points
    assert read.delays == {key: tuple(float(f"{value:.4g}") for value in values) for key, values in unrounded.items()}
    assert list(read.delays) == list(stored.delays)
    assert read.turns == stored.turns
    assert {key: tuple(format_summary(s) for s in value) for key, value in read.turns.items()} == TURNS
    assert path_lines(tmp_path / "cells.txt")[-1] == "end 2 cells 2 points 4 delays 4 turns"


def path_lines(path):
    return path.read_text().splitlines()


def without(lines, *kinds, end="end 2 cells 2 points 0 delays 0 turns"):
    return [line for line in lines[:-1] if not line.startswith(kinds)] + [end]


FULL_END = "2 cells and 2 points and 4 delays and 4 turns"
GARBLED = {
    "not generated": (lambda lines: ["# written by hand"] + lines[1:], "line 1: not a cell baseline"),
    "unparsed line": (lambda lines: lines[:6] + ["speed 1 2 3"] + lines[6:], "line 7: unparsed line 'speed 1 2 3'"),
    "delay before its point": (lambda lines: lines[:7] + [lines[8], lines[7]] + lines[9:],
                               f"line 8: {FIRST} A-X has a delay but no point"),
    "edge twice": (lambda lines: lines[:9] + [lines[8]] + lines[9:],
                   f"line 10: edge 'rise' of {FIRST} A-X is unknown or repeated"),
    "too few values": (lambda lines: lines[:8] + ["delay A-X rise 184.8 176.3"] + lines[9:],
                       "line 9: unparsed line 'delay A-X rise 184.8 176.3'"),
    "not a number": (lambda lines: lines[:8] + [lines[8].replace("184.8", "18x.8")] + lines[9:],
                     "line 9: not a number in '18x.8 176.3 167'"),
    "no delay rows": (lambda lines: without(lines, "delay", "turns"), "no vdd, temperatures, supplies or delay rows"),
    "cut at a line end": (lambda lines: lines[:10], "no end line, so the file may be cut short"),
    "no end line": (lambda lines: lines[:-1], "no end line, so the file may be cut short"),
    "count differs": (lambda lines: lines[:-1] + ["end 2 cells 2 points 5 delays 4 turns"],
                      "line 19: the end line counts 2 cells and 2 points and 5 delays and 4 turns, "
                      f"but the file holds {FULL_END}"),
    "a cell dropped": (lambda lines: lines[:12] + lines[18:],
                       f"line 13: the end line counts {FULL_END}, "
                       "but the file holds 1 cells and 1 points and 2 delays and 2 turns"),
    "line after the end": (lambda lines: lines + [f"cell {SECOND}"], "line 20: a line after the end line"),
    "blank line after the end": (lambda lines: lines + [""], "line 20: a line after the end line"),
    "garbled end": (lambda lines: lines[:-1] + ["end 2 cells"],
                    "line 19: end line 'end 2 cells' is not of the form 'end N cells N points N delays N turns'"),
    "end line without turns": (lambda lines: lines[:-1] + ["end 2 cells 2 points 4 delays"],
                               "line 19: end line 'end 2 cells 2 points 4 delays' is not of the form"),
    "unknown turns token": (lambda lines: lines[:10] + [lines[10].replace("-40,none-", "-40,rising", 1)] + lines[11:],
                            "line 11: summary token '-40,rising': unknown kind 'rising'"),
    "three turns tokens": (lambda lines: lines[:10] + [lines[10].rsplit(" ", 1)[0]] + lines[11:],
                           "line 11: unparsed line 'turns A-X rise -40,none- -40,none- -40,t73.14'"),
    "five turns tokens": (lambda lines: lines[:10] + [lines[10] + " -40,none-"] + lines[11:],
                          "line 11: unparsed line 'turns A-X rise -40,none- -40,none- -40,t73.14 125,t37.64 "
                          "-40,none-'"),
    "turns without their delay": (lambda lines: lines[:9] + lines[10:],
                                  f"line 11: turns of {FIRST} A-X fall come without its delay or twice"),
    "turns before their delay": (lambda lines: lines[:8] + [lines[10]] + lines[8:10] + lines[11:],
                                 f"line 9: turns of {FIRST} A-X rise come without its delay or twice"),
    "a delay without turns": (lambda lines: lines[:11] + lines[12:-1] + ["end 2 cells 2 points 4 delays 3 turns"],
                              f"{FIRST} A-X fall has a delay but no turns"),
    "turns repeated": (lambda lines: lines[:11] + [lines[10]] + lines[11:],
                       f"line 12: turns of {FIRST} A-X rise come without its delay or twice"),
    "no supplies line": (lambda lines: lines[:5] + lines[6:],
                         "line 10: unparsed line 'turns A-X rise -40,none- -40,none- -40,t73.14 125,t37.64'"),
    "no supplies line and no turns": (lambda lines: without(lines[:5] + lines[6:], "turns",
                                                            end="end 2 cells 2 points 4 delays 0 turns"),
                                      "no vdd, temperatures, supplies or delay rows"),
    "supplies twice": (lambda lines: lines[:6] + [lines[5]] + lines[6:],
                       "line 7: unparsed line 'supplies 1.4 1.6 1.8 1.95'"),
    "a supply repeated": (lambda lines: lines[:5] + ["supplies 1.4 1.4 1.8 1.95"] + lines[6:],
                          "line 6: supplies must be positive volts without a repeat"),
    "turns count differs": (lambda lines: lines[:-1] + ["end 2 cells 2 points 4 delays 3 turns"],
                            "line 19: the end line counts 2 cells and 2 points and 4 delays and 3 turns, "
                            f"but the file holds {FULL_END}"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_cell_baseline_is_refused(tmp_path, case):
    garble, words = GARBLED[case]
    print(f"read_cells refuses a cell baseline by name: {case}")
    path = write_set(tmp_path / "cells.txt", cell_set())
    lines = path_lines(path)
    assert lines[5] == "supplies 1.4 1.6 1.8 1.95"
    assert lines[8] == "delay A-X rise 184.8 176.3 167"
    assert lines[10] == "turns A-X rise -40,none- -40,none- -40,t73.14 125,t37.64"
    assert lines[18] == "end 2 cells 2 points 4 delays 4 turns"
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(compare.CompareError, match=re.escape(words)):
        baseline.read_cells(path)


def test_missing_cell_baseline_is_refused(tmp_path):
    print("read_cells refuses a cell baseline that does not exist")
    with pytest.raises(compare.CompareError, match="does not exist"):
        baseline.read_cells(tmp_path / "tt" / "cells.txt")


@pytest.mark.parametrize("change, words", [
    ({"supplies": ()}, "the cell part of tt holds no inversion supplies"),
    ({"turns": {**cell_set().turns, (FIRST, "A-X", "rise"): summaries(("-40,none-",) * 3)}},
     f"{FIRST} A-X rise: 3 inversion results for 4 supplies"),
])
def test_cell_text_refuses_a_set_it_cannot_write(change, words):
    print(f"cell_text refuses a set by name: {words}")
    with pytest.raises(compare.CompareError, match=re.escape(words)):
        baseline.cell_text(dataclasses.replace(cell_set(), **change), CONFIG, "--cells configs/tt.toml")


@pytest.mark.parametrize("case", ["a delay without turns", "turns without a delay"])
def test_cell_text_refuses_what_read_cells_refuses(tmp_path, case):
    print(f"cell_text refuses a set with {case}, since read_cells would refuse the file")
    result_set = cell_set()
    turns = dict(result_set.turns)
    if case == "a delay without turns":
        del turns[FIRST, "A-X", "fall"]
    else:
        turns[FIRST, "SLEEP-X", "rise"] = summaries(("-40,none-",) * 4)
    with pytest.raises(compare.CompareError):
        baseline.cell_text(dataclasses.replace(result_set, turns=turns), CONFIG, "--cells configs/tt.toml")


COMMITTED = ["tt", "ff"]


def committed_path(name):
    return ROOT / "baseline" / name / "cells.txt"


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_cell_baseline_reads_back_with_every_turns_row(name):
    path = committed_path(name)
    print(f"{path}: {path.stat().st_size} bytes, read back, a turns row after every delay row")
    stored = baseline.read_cells(path)
    assert stored.name == name and path.stat().st_size < 4096
    assert {cell for cell, _ in stored.points} == set(CELLS)
    assert len(stored.delays) == 2 * len(stored.points)
    assert stored.supplies == SUPPLIES

    # pair every delay row with a turns row in the same cell's block
    block, delays, turns = None, set(), set()
    for line in path_lines(path):
        fields = line.split()
        if fields[:1] == ["cell"]:
            block = fields[1]
        elif fields[:1] in (["delay"], ["turns"]):
            (delays if fields[0] == "delay" else turns).add((block, fields[1], fields[2]))
    assert delays == turns == set(stored.delays) == set(stored.turns)
    assert all(len(value) == len(SUPPLIES) for value in stored.turns.values())


@pytest.mark.parametrize("name", COMMITTED)
def test_min_for_max_fault_sample_has_a_resolved_worst_case_at_an_end(name):
    print(f"baseline/{name}/cells.txt holds an arc edge whose resolved worst case lies at one end of the range "
          "while its stored delays make the other end faster, so a detector taking the minimum is caught")
    stored = baseline.read_cells(committed_path(name))
    at_own_supply = stored.supplies.index(stored.vdd)
    ends = {model.LOWEST_TEMPERATURE: model.HIGHEST_TEMPERATURE, model.HIGHEST_TEMPERATURE: model.LOWEST_TEMPERATURE}
    caught = []
    for key, summaries_at in stored.turns.items():
        worst = summaries_at[at_own_supply].worst_celsius
        if worst not in ends:
            continue
        delays = dict(zip(stored.temperatures, stored.delays[key]))
        if delays[ends[worst]] < delays[worst]:
            caught.append(key)
    print(f"{len(caught)} arc edges would catch the fault, the first {' '.join(caught[0]) if caught else 'none'}")
    assert caught


@pytest.fixture
def bench(monkeypatch, tmp_path):
    # run the bench from the project folder with a stand-in for the measurement
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stored = {name: baseline.read_cells(committed_path(name)) for name in cli.CELL_BASELINE_CONFIGS}
    asked = []

    def use(fresh, store=None):
        # store the given sets in place of the committed ones, and answer each measurement with its fresh set
        paths = {name: committed_path(name) for name in cli.CELL_BASELINE_CONFIGS}
        for name, result_set in (store or {}).items():
            paths[name] = write_set(tmp_path / f"{name}_cells.txt", result_set,
                                    configuration.load(ROOT / "configs" / f"{name}.toml"))
        monkeypatch.setattr(cli.baseline, "cell_path_for", lambda name: paths[name])

        def measure(config, run_dir, **keywords):
            asked.append((config.name, keywords["temperatures"], keywords["supplies"]))
            return fresh[config.name]
        monkeypatch.setattr(cli.cell_watch, "measure", measure)
    return stored, use, asked


def bench_lines(capsys):
    assert cli.main(["bench", "cell-baseline"]) == 0
    return capsys.readouterr().out.splitlines()


def moved_lines(lines):
    return [line for line in lines if line.startswith("# moved:")]


def test_bench_needs_the_signoff_folder(monkeypatch, capsys):
    print("opvert bench cell-baseline without SIGNOFF_DIR exits with 2 and names it")
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(cli.cell_watch, "measure", refuse)
    assert cli.main(["bench", "cell-baseline"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_of_the_stored_sets_moves_nothing(bench, capsys):
    print("opvert bench cell-baseline measuring exactly the stored sets: moved = 0, the CPU budget, and each "
          "configuration measured at its stored temperatures and supplies")
    stored, use, asked = bench
    use(stored)
    lines = bench_lines(capsys)
    assert [line for line in lines if not line.startswith("#")][-1] == "moved = 0"
    assert any(re.fullmatch(r"# CPU [\d.]+ s \(budget 300 s\)", line) for line in lines)
    assert not moved_lines(lines)
    assert asked == [(name, TEMPERATURES, SUPPLIES) for name in cli.CELL_BASELINE_CONFIGS]
    assert "# configs/tt.toml against " in "\n".join(lines) and "4 inversion supplies, 0 moved" in "\n".join(lines)


def test_bench_lists_a_delay_moved_by_3_percent(bench, capsys):
    print("opvert bench cell-baseline with one tt delay moved by 3 %: moved = 1 and its line")
    stored, use, _ = bench
    key = next(iter(stored["tt"].delays))
    delays = stored["tt"].delays[key]
    moved = {**stored["tt"].delays, key: (delays[0] * 1.03,) + delays[1:]}
    use({**stored, "tt": dataclasses.replace(stored["tt"], delays=moved)})
    lines = bench_lines(capsys)
    assert lines[-1] == "moved = 1"
    assert moved_lines(lines) == [
        f"# moved: {key[0]} {key[1]} {key[2]} delay at -40 C: A {delays[0]:.6g}, B {delays[0] * 1.03:.6g}, "
        f"moved {delays[0] * 0.03:.4g} ps, bound {(delays[0] * 1.015) / 100:.4g} ps"]


def with_turn(result_set, key, token, supply=1.8):
    # replace one arc edge's token at one supply
    changed = list(result_set.turns[key])
    changed[result_set.supplies.index(supply)] = parse_summary(token)
    return dataclasses.replace(result_set, turns={**result_set.turns, key: tuple(changed)})


def stored_and_fresh(stored, key, tokens, order):
    # give the stored tt set the first token and the fresh set the second, or the other way round
    first, second = tokens if order == "stored first" else tokens[::-1]
    return with_turn(stored["tt"], key, first), with_turn(stored["tt"], key, second), first, second


@pytest.mark.parametrize("order", ["stored first", "fresh first"])
def test_bench_lists_a_turn_changed_in_kind(bench, capsys, order):
    print(f"opvert bench cell-baseline with one tt token -40,none- against 125,none+ at 1.8 V, {order}: "
          "the worst case and the inversion both move")
    stored, use, _ = bench
    key = next(iter(stored["tt"].turns))
    kept, fresh, a, b = stored_and_fresh(stored, key, ("-40,none-", "125,none+"), order)
    use({**stored, "tt": fresh}, store={"tt": kept})
    lines = bench_lines(capsys)
    assert lines[-1] == "moved = 2"
    worst_a, sign_a = a.split(",")
    worst_b, sign_b = b.split(",")
    where = f"# moved: {' '.join(key)} inversion at 1.8 V"
    assert moved_lines(lines) == [
        f"{where}: worst-case temperature {worst_a} C in A against {worst_b} C in B, 165 K apart (more than 10 K)",
        f"{where}: inversion {sign_a} in A against {sign_b} in B"]


@pytest.mark.parametrize("order", ["stored first", "fresh first"])
@pytest.mark.parametrize("moved_to, status", [("29.99", 0), ("30.01", 1)], ids=["inside", "past"])
def test_bench_turn_temperature_at_its_bound(bench, capsys, moved_to, status, order):
    print(f"opvert bench cell-baseline with a trough at 20 C against {moved_to} C at 1.8 V, {order}: "
          f"moved = {status}")
    stored, use, _ = bench
    key = next(iter(stored["tt"].turns))
    kept, fresh, a, b = stored_and_fresh(stored, key, ("-40,t20", f"-40,t{moved_to}"), order)
    use({**stored, "tt": fresh}, store={"tt": kept})
    lines = bench_lines(capsys)
    assert lines[-1] == f"moved = {status}"
    expected = [f"# moved: {' '.join(key)} inversion at 1.8 V: trough at {a.split(',t')[1]} C in A against "
                f"{b.split(',t')[1]} C in B, 10.01 K apart (more than 10 K)"]
    assert moved_lines(lines) == (expected if status else [])


@pytest.mark.parametrize("order", ["stored first", "fresh first"])
def test_bench_worst_case_exactly_at_its_bound_moves_nothing(bench, capsys, order):
    print(f"opvert bench cell-baseline with a worst case at -34.95 C against -24.95 C, {order}: moved = 0")
    stored, use, _ = bench
    key = next(iter(stored["tt"].turns))
    kept, fresh, _, _ = stored_and_fresh(stored, key, ("-34.95,none-", "-24.95,none-"), order)
    use({**stored, "tt": fresh}, store={"tt": kept})
    assert bench_lines(capsys)[-1] == "moved = 0"


def test_bench_refuses_a_stored_set_at_another_supply_before_measuring(bench, monkeypatch, tmp_path, capsys):
    print("opvert bench cell-baseline with the tt cell baseline stored at 1.6 V: exit 2 before any measurement")
    stored, use, _ = bench
    moved = tmp_path / "tt_cells.txt"
    moved.write_text(committed_path("tt").read_text().replace("\nvdd 1.8\n", "\nvdd 1.6\n"))
    monkeypatch.setattr(cli.baseline, "cell_path_for", lambda name: moved if name == "tt" else committed_path(name))
    monkeypatch.setattr(cli.cell_watch, "measure", refuse)
    assert cli.main(["bench", "cell-baseline"]) == 2
    error = capsys.readouterr().err
    assert "MeasurementPointsDiffer" in error and "1.6 V and 1.8 V" in error


@pytest.mark.parametrize("supplies", ["1.4 1.6 1.8 1.9", "1.6 1.4 1.8 1.95", "1.4 1.6 1.8"])
def test_bench_refuses_a_stored_set_at_other_supplies_before_measuring(monkeypatch, tmp_path, capsys, supplies):
    print(f"opvert bench cell-baseline with the tt turns stored at {supplies} V: exit 2 before any measurement")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stored = baseline.read_cells(committed_path("tt"))
    values = tuple(float(v) for v in supplies.split())
    turns = {key: value[:len(values)] for key, value in stored.turns.items()}
    moved = write_set(tmp_path / "tt_cells.txt", dataclasses.replace(stored, supplies=values, turns=turns))
    monkeypatch.setattr(cli.baseline, "cell_path_for", lambda name: moved if name == "tt" else committed_path(name))
    monkeypatch.setattr(cli.cell_watch, "measure", refuse)
    assert cli.main(["bench", "cell-baseline"]) == 2
    error = capsys.readouterr().err
    assert "MeasurementPointsDiffer" in error
    assert f"{moved} holds inversion results at {supplies} V, not at the 1.4 1.6 1.8 1.95 V that the run sweeps" \
        in error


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


@pytest.mark.parametrize("order", ["in order", "reversed"])
def test_compare_lists_a_turn_that_became_flat(tmp_path, capsys, order):
    print(f"opvert compare with one token -40,none- against u,flat at 1.6 V, {order}: exits with 1 and lists both")
    key = (FIRST, "A-X", "fall")
    sides = [cell_set(), cell_set(turns={key: ("-40,none-", "u,flat", "-40,none-", "-40,none-")})]
    tokens = ["-40", "u"], ["none-", "flat"]
    if order == "reversed":
        sides, tokens = sides[::-1], (tokens[0][::-1], tokens[1][::-1])
    assert run_compare(tmp_path, *sides) == 1
    out = capsys.readouterr().out
    where = f"  {FIRST} A-X fall inversion at 1.6 V"
    assert [line for line in out.splitlines() if line.startswith("  ")] == [
        f"{where}: worst-case temperature {tokens[0][0]} in A against {tokens[0][1]} in B (u is not resolved)",
        f"{where}: inversion {tokens[1][0]} in A against {tokens[1][1]} in B"]
    assert out.splitlines()[-1] == "moved = 2"


@pytest.mark.parametrize("order", ["grid supplies first", "grid supplies second"])
@pytest.mark.parametrize("other", [(1.4, 1.6, 1.8, 1.9), (1.6, 1.4, 1.8, 1.95)], ids=["1.9 V", "swapped"])
def test_compare_refuses_sets_at_other_supplies(tmp_path, capsys, other, order):
    print(f"opvert compare of cell baselines with turns at 1.4 1.6 1.8 1.95 V and "
          f"{' '.join(f'{v:g}' for v in other)} V, {order}: exits with 2")
    texts = ["1.4 1.6 1.8 1.95", " ".join(f"{v:g}" for v in other)]
    sides = [cell_set(), cell_set(supplies=other)]
    if order == "grid supplies second":
        sides, texts = sides[::-1], texts[::-1]
    assert run_compare(tmp_path, *sides) == 2
    assert (f"{tmp_path / 'a.txt'} and {tmp_path / 'b.txt'} hold inversion results at supplies "
            f"{texts[0]} V and {texts[1]} V") in capsys.readouterr().err


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_compare_refuses_a_cut_cell_baseline(tmp_path, capsys, order):
    print(f"opvert compare of a whole cell baseline and one cut after its first cell's delays, {order}: exits with 2")
    whole = write_set(tmp_path / "whole.txt", cell_set())
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(path_lines(whole)[:10]) + "\n")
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


def test_compare_refuses_a_configuration_against_turns_at_other_supplies_before_any_run(tmp_path, monkeypatch,
                                                                                       capsys):
    print("opvert compare --cells of configs/tt.toml and a cell baseline with turns at 1.4 1.6 1.8 1.9 V: "
          "refused before any measurement")
    monkeypatch.setattr(cli.cell_watch, "measure", refuse)
    stored = write_set(tmp_path / "cells.txt", cell_set(supplies=(1.4, 1.6, 1.8, 1.9)))
    assert cli.main(["compare", "--cells", str(TT), str(stored), "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert "1.4 1.6 1.8 1.9" in error and "started" not in error


def test_compare_runs_a_configuration_at_the_same_conditions(tmp_path, monkeypatch, capsys):
    print("opvert compare --cells of configs/tt.toml and a cell baseline at its supply, temperatures and supplies: "
          "measured")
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


def test_turn_bound_is_read_with_its_reason():
    print("load_turn_bound reads the committed 10 K bound on turn temperatures, in K with a written reason")
    bound = compare.load_turn_bound()
    assert bound.kelvin == 10.0
    assert len(bound.reason.split()) >= 5


@pytest.mark.parametrize("entry, words", [
    (None, "no bound for turn_temperature"),
    ('kelvin = 10.0\nreason = "Two steps of the 5 K sweep."', "unit must be K"),
    ('kelvin = 10.0\nunit = "C"\nreason = "Two steps of the 5 K sweep."', "unit must be K"),
    ('kelvin = 0.0\nunit = "K"\nreason = "Two steps of the 5 K sweep."', "kelvin must be a positive number"),
    ('kelvin = -10.0\nunit = "K"\nreason = "Two steps of the 5 K sweep."', "kelvin must be a positive number"),
    ('kelvin = "10"\nunit = "K"\nreason = "Two steps of the 5 K sweep."', "kelvin must be a positive number"),
    ('kelvin = 10.0\nunit = "K"', "has no written reason"),
    ('kelvin = 10.0\nunit = "K"\nreason = "two steps"', "has no written reason"),
    ('kelvin = 10.0\nunit = "K"\nfloor = 1.0\nreason = "Two steps of the 5 K sweep."', "unknown key floor"),
])
def test_garbled_turn_bound_is_refused(tmp_path, entry, words):
    print(f"load_turn_bound refuses a garbled [turn_temperature]: {words}")
    text = compare.BOUNDS_FILE.read_text().split("[turn_temperature]")[0]
    path = tmp_path / "bounds.toml"
    path.write_text(text + (f"[turn_temperature]\n{entry}\n" if entry is not None else ""))
    with pytest.raises(compare.CompareError, match=re.escape(words)):
        compare.load_turn_bound(path)


@pytest.mark.parametrize("side", ["A", "B"])
def test_inversion_results_on_one_side_only_move(side):
    print(f"an arc edge whose inversion results are missing in {side} counts as one move beside its delays")
    key = (SECOND, "A-Y", "fall")
    whole = cell_set()
    cut = dataclasses.replace(whole, turns={k: v for k, v in whole.turns.items() if k != key})
    a, b = (cut, whole) if side == "A" else (whole, cut)
    moves = compare.compare_cells(a, b, compare.load_cell_bounds(), compare.load_turn_bound())
    assert [(move.device, move.parameter, move.quantity, move.why) for move in moves] == [
        (SECOND, "A-Y fall", "inversion", f"inversion results missing in {side}")]


@pytest.mark.parametrize("line, refused", [("supplies 0 1.6 1.8 1.95", True), ("supplies -1.4 1.6 1.8 1.95", True),
                                           ("supplies 0.001 1.6 1.8 1.95", False)],
                         ids=["zero", "negative", "just above zero"])
def test_supplies_line_of_zero_or_below_is_refused(tmp_path, line, refused):
    print(f"read_cells with '{line}': {'refused' if refused else 'read'}")
    path = write_set(tmp_path / "cells.txt", cell_set())
    path.write_text(path.read_text().replace("supplies 1.4 1.6 1.8 1.95", line))
    if refused:
        with pytest.raises(compare.CompareError, match="line 6: supplies must be positive volts without a repeat"):
            baseline.read_cells(path)
    else:
        assert baseline.read_cells(path).supplies == (0.001, 1.6, 1.8, 1.95)
