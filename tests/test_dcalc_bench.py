"""dcalc bench"""

import csv
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from opvert import config as configuration
from opvert.timing import dcalc, points, reference, sta

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "liberty" / "tt_025C_1v80"
NETLISTS = Path(__file__).parent / "fixtures" / "extracted"
ISOBUF = SAMPLE / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib"


# the miss rule
@pytest.mark.parametrize("model, measured, missed", [
    (104.99, 100.0, False), (105.01, 100.0, True), (95.01, 100.0, False), (94.99, 100.0, True),
    (21.99, 20.0, False), (22.01, 20.0, True), (18.01, 20.0, False), (17.99, 20.0, True),
])
def test_the_miss_rule_takes_5_percent_or_2_ps(model, measured, missed):
    assert dcalc.misses(model, measured) is missed


@pytest.mark.parametrize("larger, smaller", [(105.2, 100.0), (22.1, 20.0)])
def test_the_miss_rule_holds_in_both_orders(larger, smaller):
    # a value as far below the reference as another lies above it misses too
    assert dcalc.misses(larger, smaller)
    assert dcalc.misses(smaller - (larger - smaller), smaller)


def test_error_is_the_model_less_its_reference():
    assert dcalc.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert dcalc.error_pct(90.0, 100.0) == pytest.approx(-10.0)


# stand-in probes
def isobuf_plan():
    library = reference.Library(
        "cell", ("A", "SLEEP"), "X", "(A&!SLEEP)", {"VGND": 0.0, "VPWR": 1.8}, {}, 1.0, None,
        {"A": "combinational", "SLEEP": "combinational"}, {})
    plan = dcalc.CellPlan(Path("cell.lib"), library, {}, Path("cell.spice"), ["A", "SLEEP", "VGND", "VPWR", "X"])
    edge = dcalc.ArcEdge("cell", "SLEEP", "X", "fall", (0.01, 1.5), (0.0005, 0.28))
    plan.edges.append(edge)
    point = points.CheckPoint("any", 0.3, 0.02, 0, 0)
    copies = [reference.Stimulus("SLEEP-X-fall-any", "SLEEP", "rise", "fall", (("A", 1),), 0.3, 0.02),
              reference.Stimulus("SLEEP-X-fall-any", "SLEEP", "rise", "fall", (("A", 0),), 0.3, 0.02)]
    plan.points["SLEEP-X-fall-any"] = (edge, point, copies)
    return plan


def sta_edges(delay_ns=0.2, slew_ns=0.05, voltage=1.8, temperature=25.0, edge=("SLEEP", "rise", "X", "fall")):
    return {"SLEEP-X-fall-any": {edge: sta.Edge(delay_ns, slew_ns, 1.0, voltage, temperature, "lib", "cell")}}


@pytest.mark.parametrize("first, second, chosen", [
    (reference.Measured(0.21, 0.06), reference.Measured(0.19, 0.04), "A=1"),
    (reference.Measured(0.19, 0.04), reference.Measured(0.21, 0.06), "A=0"),
])
def test_the_slowest_side_state_is_compared(first, second, chosen):
    rows = dcalc.compare_cell(isobuf_plan(), sta_edges(), [first, second], 1.8, 25.0)
    assert len(rows) == 1
    row = rows[0]
    assert row.side_state == chosen
    assert (row.ngspice_delay_ps, row.ngspice_slew_ps) == (pytest.approx(210.0), pytest.approx(60.0))
    assert (row.liberty_delay_ps, row.liberty_slew_ps) == (pytest.approx(200.0), pytest.approx(50.0))
    assert (row.arc, row.edge, row.point, row.slew_ns, row.load_pf) == ("SLEEP-X", "fall", "any", 0.3, 0.02)


@pytest.mark.parametrize("edges", [
    sta_edges(edge=("SLEEP", "fall", "X", "fall")),
    sta_edges(edge=("SLEEP", "rise", "X", "rise")),
    sta_edges(edge=("A", "rise", "X", "fall")),
    {},
])
def test_a_missing_or_swapped_opensta_edge_is_refused(edges):
    with pytest.raises(sta.StaError):
        dcalc.compare_cell(isobuf_plan(), edges, [reference.Measured(0.2, 0.05)] * 2, 1.8, 25.0)


@pytest.mark.parametrize("voltage, temperature", [(1.6, 25.0), (1.8, 100.0)])
def test_opensta_at_another_voltage_or_temperature_is_refused(voltage, temperature):
    with pytest.raises(sta.StaError):
        dcalc.compare_cell(isobuf_plan(), sta_edges(voltage=voltage, temperature=temperature),
                           [reference.Measured(0.2, 0.05)] * 2, 1.8, 25.0)


def compared(edge="fall", point="any", delay=(200.0, 210.0), slew=(50.0, 50.5)):
    return dcalc.Compared("cell", "SLEEP-X", edge, point, 0.3, 0.02, "A=1", delay[0], delay[1], slew[0], slew[1])


def test_points_table_keeps_each_value_in_its_column():
    text = dcalc.points_text([compared(delay=(200.0, 230.0), slew=(50.0, 50.5))])
    rows = list(csv.DictReader(io.StringIO(text)))
    assert list(rows[0]) == dcalc.POINTS_HEADER
    assert rows[0]["liberty_delay_ps"] == "200" and rows[0]["ngspice_delay_ps"] == "230"
    assert rows[0]["liberty_slew_ps"] == "50" and rows[0]["ngspice_slew_ps"] == "50.5"
    assert (rows[0]["delay_miss"], rows[0]["slew_miss"]) == ("1", "0")
    assert (rows[0]["slew_ns"], rows[0]["load_pf"], rows[0]["edge"]) == ("0.3", "0.02", "fall")


@pytest.mark.parametrize("first, second", [((100.0, 103.0), (50.0, 48.0)), ((50.0, 48.0), (100.0, 103.0))])
def test_worst_pct_is_the_largest_error_of_any_delay_or_slew(first, second):
    rows = [compared(point="last", delay=first, slew=(10.0, 10.0)), compared(point="any", delay=(20.0, 20.0),
                                                                              slew=second)]
    assert dcalc.worst_pct(rows) == pytest.approx(100 * 2 / 48)
    assert dcalc.worst_pct([]) != dcalc.worst_pct([])


def test_an_edge_with_fewer_than_three_points_leaves_its_arc_unchecked():
    plan = isobuf_plan()
    plan.edges.append(dcalc.ArcEdge("cell", "A", "X", "rise", (0.01, 1.5), (0.0005, 0.28)))
    full = [compared(point=name) for name in ("last", "first_slew", "any")]
    rise = [dcalc.Compared("cell", "A-X", "rise", name, 0.3, 0.02, "", 1, 1, 1, 1) for name in ("last", "any")]
    outcome = dcalc.CellOutcome("cell", full + rise, None, 1.0)
    assert dcalc.unchecked_arcs([plan], [outcome]) == [("cell", "A-X")]
    outcome = dcalc.CellOutcome("cell", full + rise + rise[:1], None, 1.0)
    assert dcalc.unchecked_arcs([plan], [outcome]) == []


# reading and planning before any run
def test_plan_reads_the_sample_library(no_run):
    plans = dcalc.plan([ISOBUF], NETLISTS, 1.8, 25.0, 417)
    plan = plans[0]
    assert [(edge.arc, edge.edge) for edge in plan.edges] == [
        ("A-X", "rise"), ("A-X", "fall"), ("SLEEP-X", "rise"), ("SLEEP-X", "fall")]
    assert len(plan.points) == 12
    assert plan.library.rails == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    _, _, copies = plan.points["SLEEP-X-fall-last"]
    assert [(copy.input_edge, copy.side_state) for copy in copies] == [("rise", (("A", 1),))]


def test_a_library_of_another_corner_is_refused(no_run):
    with pytest.raises(dcalc.SupplyMismatch):
        dcalc.plan([ISOBUF], NETLISTS, 1.6, 25.0, 417)
    with pytest.raises(dcalc.SupplyMismatch):
        dcalc.plan([ISOBUF], NETLISTS, 1.8, 100.0, 417)


def test_a_pg_pin_off_the_corners_rails_is_refused(tmp_path, no_run):
    path = tmp_path / ISOBUF.name
    text = ISOBUF.read_text()
    assert 'voltage_map ("VPB", 1.8);' in text
    path.write_text(text.replace('voltage_map ("VPB", 1.8);', 'voltage_map ("VPB", 1.6);'))
    with pytest.raises(dcalc.SupplyMismatch, match="pg_pin VPB is at 1.6 V"):
        dcalc.plan([path], NETLISTS, 1.8, 25.0, 417)


def test_a_missing_tool_is_refused_before_any_run(tmp_path, monkeypatch, no_run):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(dcalc.MissingInput, match="is not on PATH"):
        dcalc.run_bench([ISOBUF], NETLISTS, "* models", "reltol=1e-3", "tt_025C_1v80", 25.0, 1.8, 417,
                        tmp_path / "run", tmp_path / "points.csv")
    assert not (tmp_path / "points.csv").exists()


def test_the_command_refuses_every_corner_before_the_first_run(tmp_path):
    # the first corner is written and runs, the second holds no library, so nothing may run at all
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "tt.toml").write_text((ROOT / "configs" / "tt.toml").read_text())
    (tmp_path / "build" / "lib" / "tt_025C_1v80").mkdir(parents=True)
    (tmp_path / "build" / "lib" / "tt_025C_1v80" / ISOBUF.name).write_text(ISOBUF.read_text())
    shutil.copytree(NETLISTS, tmp_path / "build" / "extracted")
    result = subprocess.run([sys.executable, "-m", "opvert", "dcalc", "tt_025C_1v80", "tt_100C_1v80", "--seed",
                             "417", "--out", str(tmp_path / "out")], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert "MissingInput: build/lib/tt_100C_1v80 holds no written library" in result.stderr
    assert not (tmp_path / "out").exists()


def test_a_missing_netlist_or_library_is_refused(tmp_path, no_run):
    with pytest.raises(dcalc.MissingInput):
        dcalc.plan([ISOBUF], tmp_path, 1.8, 25.0, 417)
    with pytest.raises(dcalc.MissingInput):
        dcalc.plan([tmp_path / "missing.lib"], NETLISTS, 1.8, 25.0, 417)
    with pytest.raises(dcalc.MissingInput):
        dcalc.plan([], NETLISTS, 1.8, 25.0, 417)


def test_netlist_ports_other_than_the_librarys_pins_are_refused(tmp_path, no_run):
    (tmp_path / "sky130_fd_sc_hd__lpflow_isobufsrc_4.spice").write_text(
        ".subckt sky130_fd_sc_hd__lpflow_isobufsrc_4 A SLEEP VGND VPWR X\n.ends\n")
    with pytest.raises(dcalc.UnsupportedLibrary):
        dcalc.plan([ISOBUF], tmp_path, 1.8, 25.0, 417)


def test_a_table_pair_with_different_indexes_is_refused(tmp_path, no_run):
    text = ISOBUF.read_text()
    start = text.index("rise_transition (")
    cut = text.index('index_1("', start)
    garbled = text[:cut] + 'index_1("0.02, ' + text[cut + len('index_1("0.01, '):]
    path = tmp_path / ISOBUF.name
    path.write_text(garbled)
    with pytest.raises(dcalc.IndexMismatch):
        dcalc.plan([path], NETLISTS, 1.8, 25.0, 417)


# the bench under signoff
def run_bench(tmp_path, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, "-m", "opvert", "bench", "dcalc", "--seed", "417"], cwd=tmp_path,
                          env=env, capture_output=True, text=True, timeout=120)


def test_the_bench_needs_signoffs_corner(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 2 and "SIGNOFF_CORNER is not set" in result.stderr


def test_the_bench_refuses_a_corner_that_disagrees_with_its_name(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_CORNER="tt_025C_1v80", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.6",
                       SIGNOFF_TEMP="25", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 2 and "ConfigError" in result.stderr


# one cell through OpenSTA and ngspice
def test_the_sample_inverter_meets_the_bound_at_its_unseen_points(tmp_path):
    library = SAMPLE / "sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib"
    config = configuration.load(ROOT / "configs" / "tt.toml")
    figures = dcalc.run_bench([library], NETLISTS, config.models_line(), config.options, "tt_025C_1v80", 25.0, 1.8,
                              417, tmp_path / "run", tmp_path / "points.csv")
    print(*(f"{row.arc} {row.edge} {row.point}: delay {row.liberty_delay_ps:.2f} / {row.ngspice_delay_ps:.2f} ps, "
            f"slew {row.liberty_slew_ps:.2f} / {row.ngspice_slew_ps:.2f} ps" for row in figures["rows"]), sep="\n")
    assert not figures["failed"]
    assert (figures["misses"], figures["unchecked_arcs"]) == (0, 0)
    assert len(figures["rows"]) == 6
    assert (tmp_path / "points.csv").read_text() == dcalc.points_text(figures["rows"])


# a planted table that is right at its grid points and wrong between them
def coarsened(text, group):
    # keep the first and last slew of one of the output's tables, so that its corner points stay exact
    start = text.index(f"{group} (", text.index('pin ("Y")'))
    end = text.index("}", start)
    block = text[start:end]
    index_start = block.index('index_1("')
    index_line = block[index_start:block.index(";", index_start) + 1]
    slews = re.findall(r'"([^"]*)"', index_line)[0].split(", ")
    values_line = block[block.index('values("'):block.index(";", block.index('values("')) + 1]
    rows = re.findall(r'"([^"]*)"', values_line)
    planted = (block.replace(index_line, f'index_1("{slews[0]}, {slews[-1]}");')
               .replace(values_line, f'values("{rows[0]}", "{rows[-1]}");'))
    return text[:start] + planted + text[end:]


def test_a_table_that_misses_between_grid_points_is_listed_and_left_as_written(tmp_path):
    original = SAMPLE / "sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib"
    text = original.read_text()
    for group in ("cell_rise", "rise_transition", "rise_power"):
        text = coarsened(text, group)
    library = tmp_path / original.name
    library.write_text(text)
    config = configuration.load(ROOT / "configs" / "tt.toml")
    lines = []
    figures = dcalc.run_bench([library], NETLISTS, config.models_line(), config.options, "tt_025C_1v80", 25.0, 1.8,
                              417, tmp_path / "run", tmp_path / "points.csv", out=lines.append)
    print(*lines, sep="\n")
    rising = [row for row in figures["rows"] if row.edge == "rise"]
    falling = [row for row in figures["rows"] if row.edge == "fall"]
    assert any(row.delay_miss for row in rising)
    assert not any(row.delay_miss or row.slew_miss for row in falling)
    assert figures["misses"] == sum(row.delay_miss + row.slew_miss for row in rising)
    assert any(line.startswith("# miss: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A-Y rise delay") for line in lines)
    assert library.read_text() == text


# a cell whose run fails
def failing_project(tmp_path):
    # lay out a project whose one written cell has a netlist that ngspice cannot run
    corner = tmp_path / "build" / "lib" / "tt_025C_1v80"
    corner.mkdir(parents=True)
    library = SAMPLE / "sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib"
    (corner / library.name).write_text(library.read_text())
    netlists = tmp_path / "build" / "extracted"
    netlists.mkdir()
    (netlists / "sky130_fd_sc_hd__lpflow_clkinvkapwr_2.spice").write_text(
        ".subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y\n"
        "xbroken A Y no_such_subcircuit\n.ends\n")
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "tt.toml").write_text((ROOT / "configs" / "tt.toml").read_text())
    return tmp_path


def test_a_failed_run_leaves_its_arcs_unchecked_and_fails_the_bench(tmp_path, monkeypatch, capsys):
    project = failing_project(tmp_path)
    monkeypatch.chdir(project)
    signoff_dir = project / "signoff_dir"
    signoff_dir.mkdir()
    for name, value in (("SIGNOFF_CORNER", "tt_025C_1v80"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "25"), ("SIGNOFF_DIR", str(signoff_dir))):
        monkeypatch.setenv(name, value)
    from opvert import cli
    assert cli.main(["bench", "dcalc", "--seed", "417"]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "failed: SimulationError" in printed
    assert "misses = 0" in printed and "unchecked_arcs = 1" in printed
    assert (signoff_dir / dcalc.POINTS_FILE).read_text() == ",".join(dcalc.POINTS_HEADER) + "\n"
