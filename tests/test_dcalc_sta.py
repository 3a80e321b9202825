"""OpenSTA dcalc runner and report parser"""

from pathlib import Path

import pytest

from opvert.cells import liberty
from opvert.timing import sta
from opvert.timing.sta import Request

ROOT = Path(__file__).resolve().parent.parent
REPORT = Path(__file__).parent / "cases" / "dcalc" / "isobufsrc_4_report.txt"
SAMPLE = ROOT / "liberty" / "tt_025C_1v80"
BUFFER = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LIBRARY = "opvert_lpflow_isobufsrc_4_tt_025C_1v80"
TOLERANCE_NS = 1e-6
CAPTURED = {
    "a_grid": {
        ("A", "rise", "X", "rise"): (0.219474, 0.145805),
        ("A", "fall", "X", "fall"): (0.214942, 0.049530),
    },
    "a_off": {
        ("A", "rise", "X", "rise"): (0.471520, 0.402889),
        ("A", "fall", "X", "fall"): (0.414880, 0.102875),
    },
    "sleep_off": {
        ("SLEEP", "rise", "X", "fall"): (0.101598, 0.079866),
        ("SLEEP", "fall", "X", "rise"): (0.245684, 0.153773),
    },
}


def arc_tables(cell, related_pin, pin):
    library = liberty.read_library(SAMPLE / f"{cell}.lib")
    return library["cells"][cell]["arcs"][(related_pin, pin)]


def test_parse_captured_report():
    print(f"read every edge of {REPORT.name}")
    points = sta.parse_report(REPORT.read_text())
    assert list(points) == list(CAPTURED)
    for key, edges in CAPTURED.items():
        assert list(points[key]) == list(edges)
        for edge, (delay, slew) in edges.items():
            found = points[key][edge]
            print(f"{key} {edge}: delay {found.delay_ns} ns, slew {found.slew_ns} ns")
            assert (found.delay_ns, found.slew_ns) == (delay, slew)
            assert (found.process, found.voltage, found.temperature) == (1.0, 1.8, 25.0)
            assert (found.library, found.cell) == (LIBRARY, BUFFER)


def changed(old, new, count=1):
    text = REPORT.read_text()
    assert text.count(old) >= count
    return text.replace(old, new, count)


@pytest.mark.parametrize("text, error, words", [
    (changed("PVT scale factor = 1.000000\n", "Warning: unknown\n"), sta.UnparsedLine, "line 15"),
    (changed("Delay = 0.219474\n", "Check = 0.219474\n"), sta.UnparsedLine, "line 16"),
    (changed("Delay = 0.219474\n", ""), sta.MissingDelay, "A rise -> X rise has no delay"),
    (changed("\nSlew = 0.049530\n", "\n"), sta.MissingSlew, "A fall -> X fall has no slew"),
    (changed("P = 1.000000 V = 1.800000 T = 25.000000\n", ""), sta.MissingConditions, "no conditions"),
    (changed("opvert done\n", "opvert point empty\nopvert done\n"), sta.NoEdge, "point empty"),
    (changed("Delay = 0.471520\n", "Delay = nan\n"), sta.NotFinite, "line 71"),
    (changed("0.365024 | ", "inf | "), sta.NotFinite, "line 13"),
    (changed("A v -> X v\n", "A ^ -> X ^\n"), sta.RepeatedEdge, "A rise -> X rise twice"),
    (changed("opvert point a_off\n", "opvert point a_grid\n"), sta.RepeatedPoint, "a_grid"),
    (changed("opvert done\n", ""), sta.Unfinished, "opvert done"),
    (changed("opvert done\n", "opvert done\nLibrary: other\n"), sta.UnparsedLine, "follows opvert done"),
], ids=["warning", "check", "no delay", "no slew", "no conditions", "no edge", "nan", "inf", "repeated edge",
        "repeated point", "no done", "after done"])
def test_refuse_report(text, error, words):
    print(f"refuse {error.__name__}: {words}")
    with pytest.raises(error, match=words):
        sta.parse_report(text)


def test_refuse_request(tmp_path):
    print("a point whose pins are not an input and the output of the cell is never run")
    with pytest.raises(sta.BadRequest, match="not an input"):
        sta.run_dcalc([SAMPLE / f"{BUFFER}.lib"], BUFFER, ["A", "SLEEP"], "X",
                      [Request("p", "X", "A", 0.1, 0.01)], tmp_path)
    assert not (tmp_path / sta.LOG).exists()


def test_sta_missing(tmp_path, monkeypatch):
    print("sta missing from PATH is an error")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaRunError, match="not on PATH"):
        sta.run_dcalc([SAMPLE / f"{BUFFER}.lib"], BUFFER, ["A", "SLEEP"], "X",
                      [Request("p", "A", "X", 0.1, 0.01)], tmp_path)


def test_sta_fails_on_garbled_library(tmp_path):
    print("sta exits non-zero on a garbled Liberty file and the error names the log")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) {\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    with pytest.raises(sta.StaRunError, match="dcalc.log"):
        sta.run_dcalc([garbled], BUFFER, ["A", "SLEEP"], "X", [Request("p", "A", "X", 0.1, 0.01)], run_dir)
    print((run_dir / sta.LOG).read_text().strip())


def test_buffer_against_liberty(tmp_path):
    tables = arc_tables(BUFFER, "A", "X")
    sleep_tables = arc_tables(BUFFER, "SLEEP", "X")
    rise, fall = tables["cell_rise"], tables["cell_fall"]
    requests = {request.key: request for request in (
        Request("rise_grid", "A", "X", rise.index_1[2], rise.index_2[1]),
        Request("fall_grid", "A", "X", fall.index_1[3], fall.index_2[2]),
        Request("off_grid", "A", "X", 0.5, 0.07),
        Request("sleep_off_grid", "SLEEP", "X", 0.3, 0.02),
    )}
    print(f"report_dcalc on {BUFFER} at {len(requests)} points")
    points = sta.run_dcalc([SAMPLE / f"{BUFFER}.lib"], BUFFER, ["A", "SLEEP"], "X", list(requests.values()), tmp_path)

    # read the grid points as the table entries themselves
    checks = [
        ("A rise at a cell_rise grid point", points["rise_grid"][("A", "rise", "X", "rise")],
         rise.values[2][1], tables["rise_transition"].values[2][1]),
        ("A fall at a cell_fall grid point", points["fall_grid"][("A", "fall", "X", "fall")],
         fall.values[3][2], tables["fall_transition"].values[3][2]),
    ]

    # interpolate off the grid, where SLEEP rising drives X falling
    for key, arc, from_edge, to_edge in (("off_grid", tables, "rise", "rise"), ("off_grid", tables, "fall", "fall"),
                                         ("sleep_off_grid", sleep_tables, "rise", "fall"),
                                         ("sleep_off_grid", sleep_tables, "fall", "rise")):
        request = requests[key]
        delay = liberty.interpolate(arc[f"cell_{to_edge}"], request.slew_ns, request.load_pf)
        slew = liberty.interpolate(arc[f"{to_edge}_transition"], request.slew_ns, request.load_pf)
        checks.append((f"{request.related_pin} {from_edge} to X {to_edge} off the grid",
                       points[key][(request.related_pin, from_edge, "X", to_edge)], delay, slew))

    # compare every delay and transition
    for label, found, delay, slew in checks:
        print(f"{label}: OpenSTA {found.delay_ns:.6f} / {found.slew_ns:.6f} ns, "
              f"Liberty {delay:.6f} / {slew:.6f} ns")
        assert abs(found.delay_ns - delay) <= TOLERANCE_NS
        assert abs(found.slew_ns - slew) <= TOLERANCE_NS


def test_latch_arcs(tmp_path):
    requests = [Request("d", "D", "Q", 0.3, 0.02), Request("sleep_b", "SLEEP_B", "Q", 0.3, 0.02)]
    print(f"report_dcalc on {LATCH} from D and from rising SLEEP_B")
    points = sta.run_dcalc([SAMPLE / f"{LATCH}.lib"], LATCH, ["D", "SLEEP_B"], "Q", requests, tmp_path)
    assert set(points["d"]) == {("D", "rise", "Q", "rise"), ("D", "fall", "Q", "fall")}
    assert set(points["sleep_b"]) == {("SLEEP_B", "rise", "Q", "rise"), ("SLEEP_B", "rise", "Q", "fall")}

    # compare the delays and the conditions
    for request in requests:
        tables = arc_tables(LATCH, request.related_pin, "Q")
        for edge, found in points[request.key].items():
            delay = liberty.interpolate(tables[f"cell_{edge[3]}"], request.slew_ns, request.load_pf)
            print(f"{' '.join(edge)}: OpenSTA {found.delay_ns:.6f} ns, Liberty {delay:.6f} ns, "
                  f"{found.voltage} V, {found.temperature} C")
            assert abs(found.delay_ns - delay) <= TOLERANCE_NS
            assert (found.voltage, found.temperature) == (1.8, 25.0)
