"""Characteriser inputs, deck and readers"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from opvert import config as configuration
from opvert import spice
from opvert.cells import build, characterize, kit, ranges
from opvert.cells.corners import parse_corner

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterize"
EXTRACTED = Path(__file__).resolve().parent / "fixtures" / "extracted"
PREFIX = "sky130_fd_sc_hd__"
CLKBUFKAPWR = PREFIX + "lpflow_clkbufkapwr_8"
INPUTISO1P = PREFIX + "lpflow_inputiso1p_1"
CURRENTS = ["i(vsup_vpb)", "i(vsup_vpwr)"]
WAVE_COLUMNS = ["time", "input", "output"]


def edited_ranges(tmp_path, old, new):
    # write a copy of the committed range file with one edit
    text = characterize.RANGES_FILE.read_text()
    assert old in text
    path = tmp_path / "cell_ranges.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def netlist(cell):
    return EXTRACTED / f"{cell}.spice"


def deck_lines(cell, vdd):
    # build the deck of one cell from the kit and its extracted netlist
    kit_cell = kit.read_cell(cell)
    ports = characterize.netlist_ports(netlist(cell), cell)
    config = configuration.load(ROOT / "configs" / "tt.toml")
    options = characterize.cell_options(config.options, vdd)
    deck = characterize.build_deck(kit_cell, netlist(cell), ports, config.models_line(), options, vdd)
    return deck, [line.strip() for line in deck.splitlines()]


def test_read_committed_ranges():
    print("read_ranges: the committed file holds the six Liberty cells, each with increasing positive pairs")
    found = characterize.read_ranges()
    assert set(found) == set(build.liberty_cells())
    assert len(found) == 6
    for cell, limits in found.items():
        print(f"  {cell}: slew {limits.min_slew} ns to {limits.max_slew} ns, "
              f"load {limits.min_load} pF to {limits.max_load} pF")
        assert 0 < limits.min_slew < limits.max_slew
        assert 0 < limits.min_load < limits.max_load
        assert (limits.min_slew, limits.max_slew) == (0.01, 1.5)


def test_read_missing_ranges(tmp_path):
    print("read_ranges: a missing range file is refused")
    with pytest.raises(characterize.RangeError, match="does not exist"):
        characterize.read_ranges(tmp_path / "cell_ranges.toml")


@pytest.mark.parametrize("label, old, new", [
    ("bad TOML", "slew_ns = [0.01, 1.5]", "slew_ns = [0.01, 1.5"),
    ("a cell with no reason", 'reason = "output transition reaches 1.5 ns at 0.280 pF"', ""),
    ("a cell with an empty reason", 'reason = "output transition reaches 1.5 ns at 0.280 pF"', 'reason = ""'),
    ("a load range that decreases", "load_pf = [0.0005, 1.13]", "load_pf = [1.13, 0.0005]"),
    ("a load range of two equal values", "load_pf = [0.0005, 0.423]", "load_pf = [0.423, 0.423]"),
    ("a load range from zero", "load_pf = [0.0005, 0.423]", "load_pf = [0, 0.423]"),
    ("a load range with one value", "load_pf = [0.0005, 0.423]", "load_pf = [0.423]"),
    ("a load range of text", "load_pf = [0.0005, 0.423]", 'load_pf = ["small", 0.423]'),
    ("a cell with no load range", "load_pf = [0.0005, 0.423]", ""),
    ("a slew range with one value", "slew_ns = [0.01, 1.5]", "slew_ns = [0.01]"),
    ("a slew range that decreases", "slew_ns = [0.01, 1.5]", "slew_ns = [1.5, 0.01]"),
    ("no slew range", "slew_ns = [0.01, 1.5]", ""),
])
def test_read_garbled_ranges(tmp_path, label, old, new):
    print(f"read_ranges: {label} is refused")
    with pytest.raises(characterize.RangeError):
        characterize.read_ranges(edited_ranges(tmp_path, old, new))


def test_read_ranges_names_cell_without_reason(tmp_path):
    print("read_ranges: the refusal of a cell with no reason names the cell")
    path = edited_ranges(tmp_path, 'reason = "output transition reaches 1.5 ns at 0.280 pF"', "")
    with pytest.raises(characterize.RangeError, match="lpflow_isobufsrc_4"):
        characterize.read_ranges(path)


def test_read_ranges_slew_three_values(tmp_path):
    print("read_ranges: a slew range with three values is refused")
    with pytest.raises(characterize.RangeError):
        characterize.read_ranges(edited_ranges(tmp_path, "slew_ns = [0.01, 1.5]", "slew_ns = [0.01, 0.5, 1.5]"))


def test_read_ranges_infinite_load(tmp_path):
    print("read_ranges: an infinite largest load is refused")
    with pytest.raises(characterize.RangeError):
        characterize.read_ranges(edited_ranges(tmp_path, "load_pf = [0.0005, 0.423]", "load_pf = [0.0005, inf]"))


def test_netlist_ports_of_extracted_cell():
    print(f"netlist_ports: {CLKBUFKAPWR} in its extracted netlist, in the netlist's order")
    ports = characterize.netlist_ports(netlist(CLKBUFKAPWR), CLKBUFKAPWR)
    assert ports == ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]


@pytest.mark.parametrize("cell", [PREFIX + "lpflow_clkinvkapwr_2", PREFIX + "lpflow_clkbufkapwr", "nokit_buf_1"])
def test_netlist_ports_of_undefined_cell(cell):
    print(f"netlist_ports: {cell} is not defined in the netlist of {CLKBUFKAPWR}")
    with pytest.raises(characterize.NetlistPortError, match="does not define"):
        characterize.netlist_ports(netlist(CLKBUFKAPWR), cell)


def test_netlist_ports_of_missing_netlist(tmp_path):
    print("netlist_ports: a missing netlist is refused with NetlistPortError")
    with pytest.raises(characterize.NetlistPortError):
        characterize.netlist_ports(tmp_path / f"{CLKBUFKAPWR}.spice", CLKBUFKAPWR)


@pytest.mark.parametrize("vdd, abstol", [(1.8, "1.8e-09"), (1.4, "1.4e-09")])
def test_cell_options(vdd, abstol):
    print(f"cell_options at {vdd} V: the configuration's options, chgtol=1e-16, trtol=0.15 and abstol={abstol}")
    options = characterize.cell_options("klu method=gear reltol=1e-3", vdd)
    tokens = options.split()
    assert tokens[:3] == ["klu", "method=gear", "reltol=1e-3"]
    values = dict(token.split("=") for token in tokens if "=" in token)
    assert values == {"method": "gear", "reltol": "1e-3", "chgtol": "1e-16", "trtol": "0.15", "abstol": abstol}


@pytest.mark.parametrize("vdd", [1.8, 1.4])
def test_build_deck_clkbufkapwr(vdd):
    print(f"build_deck: {CLKBUFKAPWR} at {vdd} V has its supplies, one ramp source, the load and no placeholder")
    deck, lines = deck_lines(CLKBUFKAPWR, vdd)
    assert lines[0].startswith("*") and CLKBUFKAPWR in lines[0]
    assert not spice.PLACEHOLDER_PATTERN.search(deck)

    # check supplies and wells
    supplies = {line for line in lines if line.startswith("vsup_")}
    assert supplies == {
        f"vsup_kapwr kapwr 0 {vdd:g}", f"vsup_vpwr vpwr 0 {vdd:g}", f"vsup_vpb vpb 0 {vdd:g}",
        "vsup_vgnd vgnd 0 0", "vsup_vnb vnb 0 0",
    }

    # check inputs, instance and load
    assert [line for line in lines if line.startswith("vin_")] == ["vin_a a 0 pwl(0 0 1 0)"]
    assert f"xdut a kapwr vgnd vnb vpb vpwr x {CLKBUFKAPWR}" in lines
    assert "cload x 0 1f" in lines
    assert f".include {netlist(CLKBUFKAPWR).resolve()}" in lines
    assert f"abstol={vdd * 1e-9:.4g}" in deck


def test_build_deck_two_inputs():
    print(f"build_deck: {INPUTISO1P} has one ramp source for each of A and SLEEP and no KAPWR")
    deck, lines = deck_lines(INPUTISO1P, 1.8)
    assert not spice.PLACEHOLDER_PATTERN.search(deck)
    assert sorted(line for line in lines if line.startswith("vin_")) == [
        "vin_a a 0 pwl(0 0 1 0)", "vin_sleep sleep 0 pwl(0 0 1 0)"]
    assert {line for line in lines if line.startswith("vsup_")} == {
        "vsup_vpwr vpwr 0 1.8", "vsup_vpb vpb 0 1.8", "vsup_vgnd vgnd 0 0", "vsup_vnb vnb 0 0"}
    assert "cload x 0 1f" in lines


def mismatched_cell(kind):
    # change the kit cell or the port list so that they no longer agree
    kit_cell = kit.read_cell(CLKBUFKAPWR)
    ports = characterize.netlist_ports(netlist(CLKBUFKAPWR), CLKBUFKAPWR)
    if kind == "input renamed":
        pins = tuple(replace(pin, name="B") if pin.name == "A" else pin for pin in kit_cell.pins)
        kit_cell = replace(kit_cell, pins=pins)
    elif kind == "kit lacks KAPWR":
        kit_cell = replace(kit_cell, pg_pins=tuple(pin for pin in kit_cell.pg_pins if pin.name != "KAPWR"))
    elif kind == "netlist lacks X":
        ports = [port for port in ports if port != "X"]
    return kit_cell, ports


@pytest.mark.parametrize("kind", ["input renamed", "kit lacks KAPWR", "netlist lacks X"])
def test_build_deck_port_mismatch(kind):
    print(f"build_deck: {CLKBUFKAPWR} with {kind} is refused")
    kit_cell, ports = mismatched_cell(kind)
    with pytest.raises(characterize.NetlistPortError, match="are not the kit's pins"):
        characterize.build_deck(kit_cell, netlist(CLKBUFKAPWR), ports, ".lib models.lib tt", "klu", 1.8)


def test_build_deck_unknown_pg_type():
    print(f"build_deck: {CLKBUFKAPWR} with a pg_pin of type internal_power is refused")
    kit_cell = kit.read_cell(CLKBUFKAPWR)
    pg_pins = tuple(replace(pin, pg_type="internal_power") if pin.name == "KAPWR" else pin
                    for pin in kit_cell.pg_pins)
    ports = characterize.netlist_ports(netlist(CLKBUFKAPWR), CLKBUFKAPWR)
    with pytest.raises(characterize.NetlistPortError, match="internal_power"):
        characterize.build_deck(replace(kit_cell, pg_pins=pg_pins), netlist(CLKBUFKAPWR), ports,
                                ".lib models.lib tt", "klu", 1.8)


def test_build_deck_without_output():
    print(f"build_deck: {CLKBUFKAPWR} with its output pin removed is refused")
    kit_cell = kit.read_cell(CLKBUFKAPWR)
    kit_cell = replace(kit_cell, pins=tuple(pin for pin in kit_cell.pins if pin.direction != "output"))
    ports = characterize.netlist_ports(netlist(CLKBUFKAPWR), CLKBUFKAPWR)
    with pytest.raises(characterize.NetlistPortError, match="0 outputs"):
        characterize.build_deck(kit_cell, netlist(CLKBUFKAPWR), ports, ".lib models.lib tt", "klu", 1.8)


def printed_lines(old=None, new=None):
    # read the printed block, with one edit
    text = (CASES / "print_two_currents.txt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return text.splitlines()


def test_read_two_currents():
    print("read_currents: a printed block with i(vsup_vpb) and i(vsup_vpwr) parses")
    found = characterize.read_currents(printed_lines(), CURRENTS, "!A&!SLEEP")
    assert found == {"i(vsup_vpb)": pytest.approx(-4.25e-14), "i(vsup_vpwr)": pytest.approx(-1.375e-15)}


def test_read_missing_current():
    print("read_currents: a current that was not printed is refused by name")
    with pytest.raises(characterize.LeakageReadError, match=r"i\(vsup_kapwr\)"):
        characterize.read_currents(printed_lines(), CURRENTS + ["i(vsup_kapwr)"], "!A&!SLEEP")


def test_read_current_dropped_line():
    print("read_currents: a block that lost its i(vsup_vpwr) line is refused by name")
    lines = printed_lines("i(vsup_vpwr) = -1.375000000e-15\n", "")
    with pytest.raises(characterize.LeakageReadError, match=r"i\(vsup_vpwr\)"):
        characterize.read_currents(lines, CURRENTS, "!A&!SLEEP")


def test_read_garbled_current():
    print("read_currents: a garbled number is refused")
    lines = printed_lines("-1.375000000e-15", "-1.37500x000e-15")
    with pytest.raises(characterize.LeakageReadError, match="holds no number"):
        characterize.read_currents(lines, CURRENTS, "!A&!SLEEP")


def test_read_current_not_finite():
    print("read_currents: a printed nan is refused")
    lines = printed_lines("-1.375000000e-15", "nan")
    with pytest.raises(characterize.LeakageReadError):
        characterize.read_currents(lines, CURRENTS, "!A&!SLEEP")


WAVE_HEADER = " time            v(a)            v(x)            "
WAVE_ROWS = [
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00 ",
    " 1.00000000e-10  0.00000000e+00  1.80000000e+00 ",
    " 2.50000000e-10  9.00000000e-01  1.79000000e+00 ",
    " 4.00000000e-10  1.80000000e+00  9.00000000e-01 ",
    " 1.20000000e-09  1.80000000e+00  0.00000000e+00 ",
]


def write_wave(tmp_path, lines):
    path = tmp_path / "wave0.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_wave(tmp_path):
    print("read_wave: a wrdata file with a header line and five rows parses, with time in ns")
    wave = characterize.read_wave(write_wave(tmp_path, [WAVE_HEADER] + WAVE_ROWS), WAVE_COLUMNS)
    assert list(wave) == WAVE_COLUMNS
    assert np.allclose(wave["time"], [0.0, 0.1, 0.25, 0.4, 1.2], rtol=0, atol=1e-12)
    assert np.allclose(wave["input"], [0.0, 0.0, 0.9, 1.8, 1.8])
    assert np.allclose(wave["output"], [1.8, 1.8, 1.79, 0.9, 0.0])


def test_read_wave_two_rows(tmp_path):
    print("read_wave: a wrdata file with a header line and exactly two rows parses")
    wave = characterize.read_wave(write_wave(tmp_path, [WAVE_HEADER] + WAVE_ROWS[2:4]), WAVE_COLUMNS)
    assert list(wave) == WAVE_COLUMNS
    assert np.allclose(wave["time"], [0.25, 0.4], rtol=0, atol=1e-12)
    assert np.allclose(wave["input"], [0.9, 1.8])
    assert np.allclose(wave["output"], [1.79, 0.9])


@pytest.mark.parametrize("label, lines", [
    ("a short row", [WAVE_HEADER] + WAVE_ROWS[:2] + [" 2.50000000e-10  9.00000000e-01 "] + WAVE_ROWS[3:]),
    ("a text field", [WAVE_HEADER] + WAVE_ROWS[:2] + [" 2.50000000e-10  9.00000000e-01  high "] + WAVE_ROWS[3:]),
    ("a column more than asked", [WAVE_HEADER + " v(b)"] + [row + " 0.0" for row in WAVE_ROWS]),
    ("a header and no rows", [WAVE_HEADER]),
    ("a header and one row", [WAVE_HEADER, WAVE_ROWS[0]]),
    ("nothing", [""]),
])
def test_read_garbled_wave(tmp_path, label, lines):
    print(f"read_wave: {label} is refused")
    with pytest.raises(spice.UnparsedLine):
        characterize.read_wave(write_wave(tmp_path, lines), WAVE_COLUMNS)


def test_read_missing_wave(tmp_path):
    print("read_wave: a wave file that ngspice did not write is refused")
    with pytest.raises(spice.MissingOutput):
        characterize.read_wave(tmp_path / "wave0.txt", WAVE_COLUMNS)


def test_read_wave_without_header(tmp_path):
    print("read_wave: a wave file whose first line is a row, not a header, is refused")
    with pytest.raises(spice.UnparsedLine):
        characterize.read_wave(write_wave(tmp_path, WAVE_ROWS), WAVE_COLUMNS)


# made-up load sweep in pF
SWEEP_LOADS = [0.1, 0.2, 0.4, 0.8]


def test_transition_load_between_points():
    print("transition_load: 1.5 ns lies a quarter of the way from 1.2 ns at 0.2 pF to 2.4 ns at 0.4 pF")
    load = ranges.transition_load(SWEEP_LOADS, [0.5, 1.2, 2.4, 3.0])

    # interpolate on log(load): 0.2 pF * 2 ** 0.25
    assert load == pytest.approx(0.2 * 2 ** 0.25, rel=1e-12)


def test_transition_load_first_crossing():
    print("transition_load: of two crossings of 1.5 ns, the one at the smaller load is taken")
    load = ranges.transition_load(SWEEP_LOADS, [0.5, 1.6, 1.2, 2.4])

    # a share of 1.0 / 1.1 of the way from 0.1 pF to 0.2 pF
    assert load == pytest.approx(0.1 * 2 ** (1.0 / 1.1), rel=1e-12)


def test_transition_load_in_last_interval():
    print("transition_load: 1.5 ns lies three quarters of the way from 1.2 ns at 0.4 pF to 1.6 ns at 0.8 pF")
    load = ranges.transition_load(SWEEP_LOADS, [0.5, 0.8, 1.2, 1.6])
    assert load == pytest.approx(0.4 * 2 ** 0.75, rel=1e-12)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_slowest_transitions_in_both_orders(order):
    print(f"slowest_transitions: two edges whose slowest point swaps, taken in {order} order")
    curves = [[0.5, 1.4, 2.0], [0.6, 1.1, 2.2]]
    if order == "reversed":
        curves.reverse()
    assert list(ranges.slowest_transitions(curves)) == [0.6, 1.4, 2.2]


def test_slowest_transitions_of_nothing():
    print("slowest_transitions: no curve at all is refused")
    with pytest.raises(ranges.RangeSearchError):
        ranges.slowest_transitions([])


def test_transition_load_at_last_point():
    print("transition_load: a sweep that reaches exactly 1.5 ns at its last load gives that load")
    assert ranges.transition_load(SWEEP_LOADS, [0.5, 0.8, 1.1, 1.5]) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("label, transitions", [
    ("never reaches 1.5 ns", [0.5, 0.8, 1.1, 1.4]),
    ("stops just short of 1.5 ns", [0.5, 0.8, 1.1, 1.4999]),
    ("starts above 1.5 ns", [1.6, 2.0, 2.5, 3.0]),
    ("starts exactly at 1.5 ns", [1.5, 2.0, 2.5, 3.0]),
])
def test_transition_load_out_of_sweep(label, transitions):
    print(f"transition_load: a sweep that {label} is refused")
    with pytest.raises(ranges.RangeSearchError):
        ranges.transition_load(SWEEP_LOADS, transitions)


@pytest.mark.parametrize("label, loads, transitions", [
    ("a NaN transition", SWEEP_LOADS, [0.5, np.nan, 2.4, 3.0]),
    ("fewer loads than transitions", SWEEP_LOADS[:3], [0.5, 1.2, 2.4, 3.0]),
    ("fewer transitions than loads", SWEEP_LOADS, [0.5, 1.2, 2.4]),
    ("an empty sweep", [], []),
])
def test_transition_load_garbled_sweep(label, loads, transitions):
    print(f"transition_load: {label} is refused")
    with pytest.raises(characterize.CharacterisationError):
        ranges.transition_load(loads, transitions)


def test_corner_groups_by_supply():
    print("corner_groups: tt_025C_1v80 and tt_100C_1v80 under 1.8 V, tt_n40C_1v40 under 1.4 V, in either order")
    for names in (["tt_025C_1v80", "tt_100C_1v80", "tt_n40C_1v40"], ["tt_n40C_1v40", "tt_025C_1v80", "tt_100C_1v80"],
                  ["tt_025C_1v80", "tt_n40C_1v40", "tt_100C_1v80"]):
        groups = build.corner_groups([parse_corner(name) for name in names])
        assert groups == {1.8: ["tt_025C_1v80", "tt_100C_1v80"], 1.4: ["tt_n40C_1v40"]}


@pytest.mark.parametrize("config_name, corners", [
    ("ss.toml", ["tt_025C_1v80"]),
    ("ss.toml", ["ss_n40C_1v76", "tt_025C_1v80"]),
    ("tt.toml", ["ss_n40C_1v76"]),
])
def test_build_corner_process_mismatch(tmp_path, no_build_run, config_name, corners):
    print(f"build: configs/{config_name} with {', '.join(corners)} is refused before any extraction or simulation")
    printed = []
    with pytest.raises(build.CornerProcessMismatch):
        build.build(ROOT / "configs" / config_name, corners, jobs=1, root=tmp_path, out=printed.append)
    assert printed == []
    assert list(tmp_path.iterdir()) == []


def test_build_matching_corner_reaches_extraction(tmp_path, no_build_run):
    print("build: configs/ss.toml with ss_n40C_1v76 passes the process check and reaches extraction")
    printed = []
    with pytest.raises(RuntimeError, match="an extraction or simulation started"):
        build.build(ROOT / "configs" / "ss.toml", ["ss_n40C_1v76"], jobs=1, root=tmp_path, out=printed.append)
    assert printed and printed[0].startswith("extracting")
