"""Timing error report on stand-in sources"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from opvert.timing import report

CASES = Path(__file__).resolve().parent / "cases" / "timing_report"
LIMITS = CASES / "cells.limits.toml"
CORNERS = ("tt_025C_1v80", "tt_n40C_1v40")
KIT_CORNERS = ("tt_025C_1v80",)
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
GENERATOR = "opvert timing-report build/signoff/cells"
DCALC_HEADER = ("cell,arc,edge,point,slew_ns,load_pf,side_state,liberty_delay_ps,ngspice_delay_ps,delay_miss,"
                "liberty_slew_ps,ngspice_slew_ps,slew_miss")


@pytest.fixture
def bench(tmp_path):
    # copy signoff's stand-in folder and leave an earlier report beside it
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    (tmp_path / "timing").mkdir()
    (tmp_path / "timing" / "report.md").write_text("an earlier report\n")
    return tmp_path


def write(root):
    return report.write_report(root / "signoff", CORNERS, KIT_CORNERS, root / "timing", GENERATOR, "abc1234",
                               limits=LIMITS)


def test_bins_in_percent():
    print("errors in % fall into the underflow bin, the 2 % bins and the overflow bin")
    errors = [-25.0, -20.0, -19.9, -2.0, -0.1, 0.0, 1.99, 2.0, 19.99, 20.0, 31.0]
    counts = report.bin_counts(errors, report.PERCENT_EDGES)
    expected = {0: 1, 1: 2, 10: 2, 11: 2, 12: 1, 20: 1, 21: 2}
    assert counts == [expected.get(index, 0) for index in range(22)]


def test_bins_in_ps():
    print("errors in ps fall into the underflow bin, the 2 ps bins and the overflow bin")
    errors = [-40.0, -20.5, -3.0, 3.0, 19.0, 20.0]
    counts = report.bin_counts(errors, report.PS_EDGES)
    expected = {0: 2, 9: 1, 12: 1, 20: 1, 21: 1}
    assert counts == [expected.get(index, 0) for index in range(22)]


def test_value_on_an_edge_goes_to_the_bin_above():
    print("a value on an edge is counted above it, as numpy does for every edge but the last, and here the last too")
    counts = report.bin_counts([-10.01, -10.0, -5.0, -2.0, 2.0, 4.99, 5.0, 9.99, 10.0], report.COARSE_EDGES)
    assert counts == [1, 1, 1, 1, 2, 2, 1]
    inner = [-20.0, -2.0, 0.0, 2.0, 18.0]
    numpy_counts, _ = np.histogram(inner, bins=report.PERCENT_EDGES)
    assert report.bin_counts(inner, report.PERCENT_EDGES)[1:-1] == list(numpy_counts)
    assert np.histogram([20.0], bins=report.PERCENT_EDGES)[0][-1] == 1
    assert report.bin_counts([20.0], report.PERCENT_EDGES)[-2:] == [0, 1]


def kit_file(folder, own, kit):
    path = folder / "reference.tt_025C_1v80.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    f"{INVERTER},A-Y,combinational,cell_rise,0 0,{own},{kit}\n")
    return path


def signoff_item(table, ngspice, name=f"{ISOLATION}/tt_025C_1v80/delay/A-X/rise"):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [ngspice]}


def direct_entries(*items):
    content = {"verdict": "PASS", "checks": {"arcs": {"items": list(items)}}}
    return report.signoff_entries(Path("report.json"), content, ["tt_025C_1v80"])["tt_025C_1v80"]


def dcalc_file(folder, rows):
    path = folder / "dcalc_points.csv"
    path.write_text("\n".join([DCALC_HEADER, *rows]) + "\n")
    return path


@pytest.mark.parametrize("own, missed", [(109.99, False), (110.01, True), (90.01, False), (89.99, True)])
def test_kit_entry_misses_just_past_the_reference_limit(tmp_path, own, missed):
    print(f"a written entry of {own} ps against the kit's 100 ps with a limit of 10 %")
    entries = report.kit_entries(kit_file(tmp_path, own, 100.0), "tt_025C_1v80", 10.0)
    assert [entry.miss for entry in entries] == [missed]


def test_signoff_items_land_in_their_table_class():
    print("a delay rise item is cell_rise and a slew fall item is fall_transition")
    entries = direct_entries(signoff_item(105.0, 100.0, f"{ISOLATION}/tt_025C_1v80/delay/A-X/rise"),
                             signoff_item(47.5, 50.0, f"{ISOLATION}/tt_025C_1v80/slew/A-X/fall/between"))
    assert [(entry.arc_class, entry.model_ps, entry.place) for entry in entries] == [
        ("cell_rise", 105.0, "grid point"), ("fall_transition", 47.5, "between")]


def test_dcalc_row_lands_in_classes_of_its_edge(tmp_path):
    print("a dcalc row's delay is cell_EDGE and its slew EDGE_transition")
    path = dcalc_file(tmp_path, [f"{ISOLATION},A-X,rise,last,0.5,0.02,SLEEP=0,120,100,0,40,41,0",
                                 f"{INVERTER},A-Y,fall,any,0.1,0.005,,30,31,0,25,20,0"])
    entries = report.dcalc_entries(path, "tt_025C_1v80")
    assert [(entry.arc_class, entry.model_ps) for entry in entries] == [
        ("cell_rise", 120.0), ("rise_transition", 40.0), ("cell_fall", 30.0), ("fall_transition", 25.0)]
    assert entries[0].place == "last (slew 0.5 ns, load 0.02 pF), SLEEP=0"
    assert entries[2].place.startswith("any (slew ")


@pytest.mark.parametrize("model, reference, percent, ps", [
    (105.0, 100.0, 5.0, 5.0), (100.0, 105.0, -100 * 5 / 105, -5.0), (-60.0, -50.0, -20.0, -10.0)],
    ids=["model above", "model below", "negative reference"])
def test_error_is_model_less_reference(tmp_path, model, reference, percent, ps):
    print(f"a model of {model:g} ps against a reference of {reference:g} ps gives {percent:+.2f} % and {ps:+g} ps "
          "in every source")
    kit = report.kit_entries(kit_file(tmp_path, model, reference), "tt_025C_1v80", 10.0)
    direct = direct_entries(signoff_item(model, reference))
    dcalc = report.dcalc_entries(dcalc_file(tmp_path, [f"{INVERTER},A-Y,rise,last,0.5,0.02,,{model},{reference},0,"
                                                       f"{model},{reference},0"]), "tt_025C_1v80")
    for entry in kit + direct + dcalc:
        assert (entry.error_pct, entry.error_ps) == (pytest.approx(percent), pytest.approx(ps))


def test_whole_report(bench, capsys):
    print("two corners of stand-in sources give a figure per source and corner, tables and the misses")
    path = write(bench)
    assert path == bench / "timing" / "report.md"
    assert sorted(child.name for child in bench.iterdir()) == ["signoff", "timing"]
    assert sorted(child.name for child in path.parent.iterdir()) == [
        "dcalc.tt_025C_1v80.png", "dcalc.tt_n40C_1v40.png", "kit.tt_025C_1v80.png", "report.md",
        "signoff.tt_025C_1v80.png", "signoff.tt_n40C_1v40.png"]
    assert all(figure.read_bytes().startswith(b"\x89PNG") for figure in path.parent.glob("*.png"))

    # check the headings, the provenance and the constraint sentence
    text = path.read_text()
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings == ["# Timing error report", "## Errors", "## The kit's tables", "### tt_025C_1v80",
                        "## Direct runs by signoff", "### tt_025C_1v80", "### tt_n40C_1v40",
                        "## Points of the dcalc bench", "### tt_025C_1v80", "### tt_n40C_1v40", "## Misses"]
    assert f"generated by `{GENERATOR}` at commit abc1234." in text
    assert f"signoff's folder {bench / 'signoff'}, whose verdict is OPEN." in text
    assert "are never listed as misses, because the kit defines its constraints differently." in text
    assert "the written constraints lie 35 % from the kit's here." in text

    # check one row of the kit's table, its medians and coarse bins
    assert "| cell_rise | 2 | -1.00 | -1.00 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |" in text

    # check the misses, in order, as written and as returned
    rows = text.split("## Misses")[1].splitlines()
    misses = [row for row in rows if row.startswith("| ") and not row.startswith("| Source")]
    assert misses == [
        f"| kit | tt_025C_1v80 | {INVERTER} | A-Y | cell_rise | 0 1 | 88.00 | 100.00 | -12.00 | -12.00 |",
        f"| kit | tt_025C_1v80 | {ISOLATION} | A-X | cell_fall | 1 2 | 130.00 | 100.00 | +30.00 | +30.00 |",
        f"| signoff | tt_025C_1v80 | {ISOLATION} | A-X | fall_transition | between | 47.50 | 50.00 | -5.00 | -2.50 |",
        f"| dcalc | tt_025C_1v80 | {INVERTER} | A-Y | fall_transition | any (slew 0.1 ns, load 0.005 pF) | 25.00 | "
        "20.00 | +25.00 | +5.00 |",
        f"| dcalc | tt_025C_1v80 | {ISOLATION} | A-X | cell_rise | last (slew 0.5 ns, load 0.02 pF), SLEEP=0 | "
        "120.00 | 100.00 | +20.00 | +20.00 |"]
    listed = report.read_misses(bench / "signoff", CORNERS, KIT_CORNERS, limits=LIMITS)
    assert [(entry.source, entry.arc_class) for entry in listed] == [
        ("kit", "cell_rise"), ("kit", "cell_fall"), ("signoff", "fall_transition"), ("dcalc", "fall_transition"),
        ("dcalc", "cell_rise")]
    assert report.miss_text(listed[0]) == (f"kit tt_025C_1v80 {INVERTER} A-Y cell_rise at 0 1: model 88.00 ps, "
                                           "reference 100.00 ps, error -12.00 % (-12.00 ps)")
    assert "figure 5 of 5, dcalc at tt_n40C_1v40" in capsys.readouterr().out


def edit(relative, old, new):
    def apply(root):
        path = root / "signoff" / relative
        assert old in path.read_text()
        path.write_text(path.read_text().replace(old, new, 1))
    return apply


def edit_item(suffix, change):
    def apply(root):
        path = root / "signoff" / "report.json"
        content = json.loads(path.read_text())
        for item in content["checks"]["arcs"]["items"]:
            if item["name"].endswith(suffix):
                change(item)
        path.write_text(json.dumps(content))
    return apply


KIT_CSV = "models/reference.tt_025C_1v80.csv"
LATE_POINTS = "spec/dcalc/tt_n40C_1v40/dcalc_points.csv"


@pytest.mark.parametrize("spoil, error, words", [
    (lambda root: (root / "signoff" / KIT_CSV).unlink(), report.MissingSource,
     "reference.tt_025C_1v80.csv is missing, and kit corner tt_025C_1v80 needs it"),
    (edit(KIT_CSV, "own_ps,kit_ps", "ours_ps,kit_ps"), report.GarbledSource,
     "reference.tt_025C_1v80.csv line 1: the header must be"),
    (edit(KIT_CSV, ",88,", ",8B,"), report.GarbledSource, "reference.tt_025C_1v80.csv line 3: '8B' is not a number"),
    (lambda root: (root / "signoff" / LATE_POINTS).unlink(), report.MissingSource,
     "tt_n40C_1v40/dcalc_points.csv is missing, and corner tt_n40C_1v40 needs"),
    (edit(LATE_POINTS, ",50,50,0,", ",50,50,no,"), report.GarbledSource,
     "tt_n40C_1v40/dcalc_points.csv line 2: delay_miss 'no' must be 0 or 1"),
    (edit_item("delay/A-X/rise", lambda item: item.update(ngspice_ps=[100.0, 100.5])), report.UnequalRuns,
     "delay/A-X/rise ngspice_ps holds runs from 100.0 to 100.5 ps, which differ"),
    (edit_item("delay/A-X/rise", lambda item: item.update(ngspice_ps=[])), report.GarbledSource,
     "delay/A-X/rise ngspice_ps must be a list of one or more runs"),
    (edit_item("delay/A-Y/fall", lambda item: item.update(ngspice_ps=["80"])), report.GarbledSource,
     "delay/A-Y/fall ngspice_ps holds '80', which is not a finite number"),
    (edit_item("delay/A-Y/fall", lambda item: item.update(name=f"{INVERTER}/ss_n40C_1v76/delay/A-Y/fall")),
     report.UnnamedCorner, "lies at corner ss_n40C_1v76, which was not named"),
    (edit_item("tt_n40C_1v40/delay/A-Y/fall", lambda item: item.pop("table_ps")), report.GarbledSource,
     "carries only one of table_ps and ngspice_ps"),
    (edit("report.json", '"verdict": "OPEN",', ""), report.MissingVerdict, "report.json gives no verdict"),
], ids=["missing kit CSV", "kit header", "kit not a number", "missing dcalc points", "dcalc miss flag",
        "unequal runs", "no runs", "run not a number", "unnamed corner", "table value missing", "no verdict"])
def test_error_names_its_source_and_leaves_no_report(bench, spoil, error, words):
    print(f"{error.__name__}: the error names its source, and neither the earlier report nor a partial one is left")
    spoil(bench)
    with pytest.raises(error, match=words):
        write(bench)
    assert issubclass(error, report.TimingReportError)
    assert sorted(child.name for child in bench.iterdir()) == ["signoff"]


def test_named_corner_without_runs_fails(bench):
    print("a named corner at which signoff ran nothing directly fails by name")
    with pytest.raises(report.MissingCorner, match="holds no direct run at corner tt_100C_1v80"):
        report.read_misses(bench / "signoff", ("tt_025C_1v80", "tt_n40C_1v40", "tt_100C_1v80"), KIT_CORNERS,
                           limits=LIMITS)


def test_foreign_output_folder_is_left_alone(bench):
    print("an output folder holding a file that no timing report writes is neither removed nor written")
    (bench / "timing" / "notes.txt").write_text("kept\n")
    with pytest.raises(report.ForeignOutput, match="holds notes.txt"):
        write(bench)
    assert (bench / "timing" / "notes.txt").read_text() == "kept\n"
    assert (bench / "timing" / "report.md").read_text() == "an earlier report\n"
