"""Liberty writer and reader"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from opvert.cells import liberty
from opvert.cells.corners import CornerError, parse_corner
from opvert.cells.model import (
    CellModel, Curve, KitCell, KitConventions, KitPin, Leakage, OperatingConditions, PgPin, Table, TimingArc,
)

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = "tt_n40C_1v40"
GENERATOR = "opvert cells configs/tt.toml --corner tt_n40C_1v40"
RELATIVE = 1e-6

# A made-up cell puts isobufsrc_4's pins on clkbufkapwr_8's supplies to hold two arcs and KAPWR in one cell.
CELL = "sky130_fd_sc_hd__lpflow_isobufkapwr_1"


def conventions(**changes):
    thresholds = {}
    for edge in ("rise", "fall"):
        thresholds[f"input_threshold_pct_{edge}"] = 50.0
        thresholds[f"output_threshold_pct_{edge}"] = 50.0
        thresholds[f"slew_lower_threshold_pct_{edge}"] = 20.0
        thresholds[f"slew_upper_threshold_pct_{edge}"] = 80.0
    values = dict(
        time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
        pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"), delay_model="table_lookup",
        thresholds=thresholds, slew_derate_from_library=1.0, driver_waveform="ramp",
    )
    values.update(changes)
    return KitConventions(**values)


def kit_cell(**changes):
    pg_pins = (
        PgPin("KAPWR", "backup_power", "KAPWR"),
        PgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
        PgPin("VNB", "pwell", "VNB", physical_connection="device_layer"),
        PgPin("VPB", "nwell", "VPB", physical_connection="device_layer"),
        PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB"),
    )
    pins = (
        KitPin("A", "input", "KAPWR", "VGND", clock=False, isolation_cell_data_pin=True),
        KitPin("SLEEP", "input", "KAPWR", "VGND", clock=False, isolation_cell_enable_pin=True),
        KitPin("X", "output", "KAPWR", "VGND", function="(A) & (!SLEEP)", power_down_function="(!KAPWR+VGND)"),
    )
    values = dict(
        name=CELL, area=7.5072, cell_footprint="sky130_fd_sc_hd__isobufkapwr", pg_pins=pg_pins, pins=pins,
        always_on=True, is_isolation_cell=True, driver_waveform_rise="ramp", driver_waveform_fall="ramp",
    )
    values.update(changes)
    return KitCell(**values)


def table(base, slews=(0.0123456789, 0.31415926, 1.5), loads=(0.0005, 0.00731, 0.0427, 0.21)):
    # make every entry differ within a table and between tables
    values = [[base + 0.0731 * i + 0.4177 * j + 0.0113 * i * j + 1.234567e-7 * (4 * i + j) for j in range(len(loads))]
              for i in range(len(slews))]
    return Table(list(slews), list(loads), values)


def power(base, slews=(0.0123456789, 0.31415926, 1.5), loads=(0.0005, 0.00731, 0.0427, 0.21)):
    # energies in pJ, a thousandth of the delay pattern, with one below zero
    made = table(base, slews, loads)
    return Table(made.index_1, made.index_2, [[value / 1000 for value in row] for row in made.values])


def curve(values, slews=(0.0123456789, 0.31415926, 1.5)):
    return Curve(list(slews), list(values))


def input_power():
    return {
        "A": {"rise_power": curve([-0.000213, 0.000412, 0.00171]), "fall_power": curve([0.00131, 0.00152, 0.00233])},
        "SLEEP": {"rise_power": curve([0.00091, 0.00101, 0.00189]), "fall_power": curve([0.00073, 0.00085, 0.00172])},
    }


def model(arcs=None, **changes):
    if arcs is None:
        arcs = [
            TimingArc("A", "X", "positive_unate", "combinational", {
                "cell_rise": table(0.101), "rise_transition": table(0.0202),
                "cell_fall": table(0.0893), "fall_transition": table(0.0151),
            }, power={"rise_power": power(3.1), "fall_power": power(-0.7)}),
            TimingArc("SLEEP", "X", "negative_unate", "combinational", {
                "cell_rise": table(0.0712), "rise_transition": table(0.0233),
                "cell_fall": table(-0.0041), "fall_transition": table(0.0127),
            }, power={"rise_power": power(2.3), "fall_power": power(1.9)}),
        ]
        changes.setdefault("input_power", input_power())
    values = dict(
        kit=kit_cell(), corner=CORNER,
        capacitance={"A": (0.0016271828, 0.0015314159), "SLEEP": (0.0024142136, 0.0022360679)},
        arcs=arcs,
        leakage=[Leakage("!A&!SLEEP", 0.0061803399), Leakage("!A&SLEEP", 0.0014142136),
                 Leakage("A&!SLEEP", 0.0031415927), Leakage("A&SLEEP", 0.0027182818)],
        max_capacitance={"X": 0.21}, max_transition=1.5,
    )
    values.update(changes)
    return CellModel(**values)


def header():
    return liberty.corner_header(parse_corner(CORNER), [kit_cell()])


def write(models=None, convention=None):
    return liberty.write_library(models or [model()], convention or conventions(), header(), GENERATOR)


def close(measured, expected):
    return math.isclose(measured, expected, rel_tol=RELATIVE, abs_tol=0.0)


def test_corner_header_of_a_corner_the_kit_does_not_ship():
    print(f"header of {CORNER}, a corner the kit does not ship")
    written = header()
    assert written.name == CORNER
    assert written.voltage_map == {"KAPWR": 1.4, "VGND": 0.0, "VNB": 0.0, "VPB": 1.4, "VPWR": 1.4}
    assert (written.nom_process, written.nom_temperature, written.nom_voltage) == (1.0, -40.0, 1.4)
    assert written.operating_conditions == OperatingConditions(CORNER, 1.0, -40.0, 1.4)
    assert liberty.corner_header(CORNER, [kit_cell()]) == written


def test_corner_outside_the_trusted_range_is_refused():
    print("a header for 150 C is never written")
    with pytest.raises(CornerError, match="outside"):
        liberty.corner_header("tt_150C_1v80", [kit_cell()])


def test_unknown_pg_type_is_refused():
    print("a pg_pin of an unknown type stops the header and the writer")
    odd = kit_cell(pg_pins=kit_cell().pg_pins + (PgPin("VDDI", "internal_power", "VDDI"),))
    with pytest.raises(liberty.UnknownPgType, match="internal_power"):
        liberty.corner_header(parse_corner(CORNER), [odd])
    with pytest.raises(liberty.UnknownPgType, match="internal_power"):
        liberty.write_library([model(kit=odd)], conventions(), header(), GENERATOR)


def test_voltage_used_as_power_and_ground_is_refused():
    print("one voltage name used for power in one cell and ground in another")
    other = kit_cell(name="sky130_fd_sc_hd__other", pg_pins=(PgPin("VPWR", "primary_ground", "VPWR"),))
    with pytest.raises(liberty.ConflictingVoltage, match="both as power and as ground"):
        liberty.corner_header(parse_corner(CORNER), [kit_cell(), other])
    with pytest.raises(liberty.ConflictingVoltage, match="both as power and as ground"):
        liberty.corner_header(parse_corner(CORNER), [other, kit_cell()])


def test_header_without_a_pg_pin_is_refused():
    print("cells without a pg_pin give no voltage_map")
    with pytest.raises(liberty.LibertyError, match="no pg_pin"):
        liberty.corner_header(parse_corner(CORNER), [kit_cell(pg_pins=())])


def test_library_name_per_cell_and_corner():
    print("library names differ between cells and between corners")
    assert liberty.library_name([model()], CORNER) == "opvert_lpflow_isobufkapwr_1_tt_n40C_1v40"
    assert liberty.library_name([kit_cell()], "tt_025C_1v80") == "opvert_lpflow_isobufkapwr_1_tt_025C_1v80"
    other = kit_cell(name="sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    assert liberty.library_name([other], CORNER) == "opvert_lpflow_clkinvkapwr_2_tt_n40C_1v40"
    with pytest.raises(liberty.LibertyError, match="at least one cell"):
        liberty.library_name([], CORNER)


def test_round_trip():
    print("write one cell with two arcs of 3 by 4 tables and read it back")
    source = model()
    text = write([source])
    assert text.splitlines()[0] == f"/* Generated by {GENERATOR}. Do not edit. */"
    read = liberty.read_library(text)

    # check the header
    assert read["library"] == "opvert_lpflow_isobufkapwr_1_tt_n40C_1v40"
    assert read["generator"] == GENERATOR
    assert read["voltage_map"] == {"KAPWR": 1.4, "VGND": 0.0, "VNB": 0.0, "VPB": 1.4, "VPWR": 1.4}
    assert (read["nom_process"], read["nom_temperature"], read["nom_voltage"]) == (1.0, -40.0, 1.4)
    assert read["operating_conditions"] == OperatingConditions(CORNER, 1.0, -40.0, 1.4)

    # check every value of the cell
    cell = read["cells"][CELL]
    assert list(read["cells"]) == [CELL]
    assert close(cell["area"], 7.5072)
    for pin, (rise, fall) in source.capacitance.items():
        assert close(cell["capacitance"][pin][0], rise) and close(cell["capacitance"][pin][1], fall)
    assert close(cell["max_capacitance"]["X"], 0.21)
    assert all(close(value, 1.5) for value in cell["max_transition"].values())
    assert [state.when for state in cell["leakage"]] == [state.when for state in source.leakage]
    for state, written in zip(source.leakage, cell["leakage"]):
        assert close(written.value_nw, state.value_nw)
    mean = sum(state.value_nw for state in source.leakage) / 4
    assert close(cell["cell_leakage_power"], mean)
    assert sorted(cell["arcs"]) == [("A", "X"), ("SLEEP", "X")]
    compared = 0
    for arc in source.arcs:
        tables = cell["arcs"][(arc.related_pin, arc.pin)]
        assert sorted(tables) == sorted(arc.tables)
        for name, expected in arc.tables.items():
            got = tables[name]
            pairs = list(zip(got.index_1, expected.index_1)) + list(zip(got.index_2, expected.index_2))
            pairs += [(g, e) for rows in zip(got.values, expected.values) for g, e in zip(*rows)]
            assert len(got.values) == 3 and all(len(row) == 4 for row in got.values)
            assert all(close(g, e) for g, e in pairs)
            compared += len(pairs)
    print(f"{compared} index and table values within {RELATIVE:g} relative")


def test_power_round_trip():
    print("write the internal power of both arcs and both inputs and read it back")
    source = model()
    cell = liberty.read_library(write([source]))["cells"][CELL]
    compared = 0

    # check each arc's group against its own tables and supply
    assert sorted(cell["power"]) == [("A", "X"), ("SLEEP", "X")]
    for arc in source.arcs:
        read = cell["power"][(arc.related_pin, arc.pin)]
        assert read["related_pg_pin"] == "KAPWR"
        assert sorted(read["tables"]) == ["fall_power", "rise_power"]
        for name, expected in arc.power.items():
            got = read["tables"][name]
            pairs = list(zip(got.index_1, expected.index_1)) + list(zip(got.index_2, expected.index_2))
            pairs += [(g, e) for rows in zip(got.values, expected.values) for g, e in zip(*rows)]
            assert len(pairs) == 3 + 4 + 12
            assert all(close(g, e) for g, e in pairs)
            compared += len(pairs)

    # check each input's group
    assert sorted(cell["input_power"]) == ["A", "SLEEP"]
    for pin, curves in source.input_power.items():
        read = cell["input_power"][pin]
        assert read["related_pg_pin"] == "KAPWR"
        for name, expected in curves.items():
            got = read["tables"][name]
            pairs = list(zip(got.index_1, expected.index_1)) + list(zip(got.values, expected.values))
            assert len(pairs) == 6 and all(close(g, e) for g, e in pairs)
            compared += len(pairs)
    print(f"{compared} index and power values within {RELATIVE:g} relative, one of them below zero")


def test_power_groups_as_liberty_writes_them():
    print("power templates, groups and related supplies in the written text")
    text = write()
    for line in (
        'power_lut_template ("power_outputs_1_3_4") {', 'power_lut_template ("power_inputs_1_3") {',
        'variable_1 : "input_transition_time";', 'related_pg_pin : "KAPWR";',
        'rise_power ("power_outputs_1_3_4") {', 'fall_power ("power_inputs_1_3") {',
        'values("-0.000213, 0.000412, 0.00171");',
    ):
        assert line in text, line
    assert text.count("power_lut_template") == 2
    assert text.count("internal_power ()") == 4


def test_power_related_to_the_output_stage_supply():
    print("an output stage on VPWR and inputs on KAPWR and VPWR: each group names its own pin's supply")
    pins = (
        KitPin("A", "input", "KAPWR", "VGND"), KitPin("SLEEP", "input", "VPWR", "VGND"),
        KitPin("X", "output", "VPWR", "VGND", function="(A) & (!SLEEP)"),
    )
    cell = liberty.read_library(write([model(kit=kit_cell(pins=pins))]))["cells"][CELL]
    assert {key: read["related_pg_pin"] for key, read in cell["power"].items()} == {
        ("A", "X"): "VPWR", ("SLEEP", "X"): "VPWR"}
    assert {pin: read["related_pg_pin"] for pin, read in cell["input_power"].items()} == {
        "A": "KAPWR", "SLEEP": "VPWR"}


def test_input_power_index_follows_the_timing_sense():
    print("SLEEP is negative unate: its input rise meets cell_fall's slews and its fall meets cell_rise's")
    rise_slews, fall_slews = (0.01, 0.2, 1.5), (0.01, 0.05, 0.4, 1.5)
    sleep = TimingArc("SLEEP", "X", "negative_unate", "combinational", {
        "cell_rise": table(0.0712, slews=rise_slews), "cell_fall": table(0.05, slews=fall_slews),
    }, power={"rise_power": power(2.3, slews=rise_slews), "fall_power": power(1.9, slews=fall_slews)})
    arcs = [model().arcs[0], sleep]
    curves = input_power()
    curves["SLEEP"] = {"rise_power": curve([0.001] * 4, fall_slews), "fall_power": curve([0.002] * 3, rise_slews)}
    cell = liberty.read_library(write([model(arcs=arcs, input_power=curves)]))["cells"][CELL]
    assert cell["input_power"]["SLEEP"]["tables"]["rise_power"].index_1 == list(fall_slews)

    # the same curves the other way round are refused
    curves["SLEEP"] = {"rise_power": curve([0.001] * 3, rise_slews), "fall_power": curve([0.002] * 4, fall_slews)}
    with pytest.raises(liberty.BadTable, match="slew index"):
        write([model(arcs=arcs, input_power=curves)])


def test_input_power_index_of_an_edge_without_its_own_table():
    print("A has only a cell_rise table: its fall power takes the slews of that table, as the characteriser does")
    slews = (0.01, 0.2, 1.5)
    arcs = [TimingArc("A", "X", "positive_unate", "combinational", {"cell_rise": table(0.1, slews=slews)},
                      power={"rise_power": power(0.5, slews=slews)})]
    curves = {"A": {"rise_power": curve([0.001] * 3, slews), "fall_power": curve([0.002] * 3, slews)}}
    cell = liberty.read_library(write([model(arcs=arcs, input_power=curves)]))["cells"][CELL]
    assert cell["input_power"]["A"]["tables"]["fall_power"].index_1 == list(slews)


def test_input_power_of_a_pin_without_delay_table_is_refused():
    print("SLEEP has no arc, so its input power has no slew index to stand on")
    arcs = [TimingArc("A", "X", "positive_unate", "combinational", {"cell_rise": table(0.1)},
                      power={"rise_power": power(0.5)})]
    with pytest.raises(liberty.BadTable, match=r"slew index \[\]"):
        write([model(arcs=arcs, input_power={"SLEEP": input_power()["SLEEP"]})])


def test_model_without_power_writes_no_power_group():
    print("arcs without power and no input power write no internal_power group and no power template")
    arcs = [TimingArc("A", "X", "positive_unate", "combinational", {"cell_rise": table(0.1)})]
    text = write([model(arcs=arcs, input_power={})])
    assert "internal_power" not in text and "power_lut_template" not in text
    read = liberty.read_library(text)["cells"][CELL]
    assert read["power"] == {} and read["input_power"] == {}


def arcs_with_power(changes, related="A"):
    # the default arcs, with the power tables of one arc replaced
    arcs = model().arcs
    for arc in arcs:
        if arc.related_pin == related:
            arc.power = changes
    return arcs


def input_power_with(pin, curves):
    power_of = input_power()
    power_of[pin] = curves
    return power_of


SLEWS = (0.0123456789, 0.31415926, 1.5)
LOADS = (0.0005, 0.00731, 0.0427, 0.21)


@pytest.mark.parametrize("changes, error, words", [
    ({"arcs": arcs_with_power({"rise_power": power(3.1)})}, liberty.BadTable, "do not match"),
    ({"arcs": arcs_with_power({"rise_power": power(3.1), "fall_power": power(1.0), "rise_energy": power(1.0)})},
     liberty.BadTable, "do not match"),
    ({"arcs": arcs_with_power({"rise_power": power(3.1, slews=SLEWS[:2] + (1.4,)), "fall_power": power(1.0)})},
     liberty.BadTable, "index differs from that of cell_rise"),
    ({"arcs": arcs_with_power({"rise_power": power(3.1, loads=LOADS[:3] + (0.22,)), "fall_power": power(1.0)})},
     liberty.BadTable, "index differs"),
    ({"arcs": arcs_with_power({"rise_power": power(math.nan), "fall_power": power(1.0)})}, liberty.NotFinite, "nan"),
    ({"arcs": arcs_with_power({"rise_power": Table(list(SLEWS), list(LOADS), [[0.1] * 4] * 2),
                               "fall_power": power(1.0)})}, liberty.BadTable, "2 rows"),
    ({"input_power": input_power_with("X", input_power()["A"])}, liberty.UnknownArcPin, "X is not an input"),
    ({"input_power": input_power_with("B", input_power()["A"])}, liberty.UnknownArcPin, "B is not an input"),
    ({"input_power": input_power_with("A", {})}, liberty.BadTable, "not among"),
    ({"input_power": input_power_with("A", {"rise_energy": curve([0.1, 0.2, 0.3])})}, liberty.BadTable, "not among"),
    ({"input_power": input_power_with("A", {"rise_power": curve([0.1, 0.2])})}, liberty.BadTable, "2 values"),
    ({"input_power": input_power_with("A", {"rise_power": curve([0.1, math.inf, 0.3])})}, liberty.NotFinite, "inf"),
    ({"input_power": input_power_with("A", {"rise_power": curve([0.1, 0.2, 0.3], SLEWS[:2] + (1.4,))})},
     liberty.BadTable, "slew index"),
    ({"input_power": input_power_with("A", {"rise_power": curve([0.1, 0.2], (SLEWS[0], SLEWS[0]))})},
     liberty.UnorderedIndex, "index_1"),
    ({"input_power": input_power_with("A", {"rise_power": curve([0.1], SLEWS[:1])})}, liberty.BadTable,
     "at least two"),
    ({"input_power": input_power_with("A", {"rise_power": curve([0.1, 0.2], (-1e-9, 0.1))})}, liberty.NegativeSlew,
     "input slew"),
    ({"kit": kit_cell(pins=(KitPin("A", "input", "VGND", "VGND"),) + kit_cell().pins[1:])}, liberty.UnknownPowerPin,
     "VGND is not among the power pg_pins"),
    ({"kit": kit_cell(pins=kit_cell().pins[:2] + (KitPin("X", "output", "VNB", "VGND", function="(A)"),))},
     liberty.UnknownPowerPin, "VNB"),
])
def test_bad_power_is_refused(changes, error, words):
    print(f"refuse {error.__name__}: {words}")
    with pytest.raises(error, match=words):
        write([model(**changes)])


def test_power_just_inside_the_limits():
    print("a zero slew index and power at and below zero are written")
    slews = (0.0, 0.31415926, 1.5)
    arcs = [TimingArc("A", "X", "positive_unate", "combinational", {"cell_rise": table(0.1, slews=slews)},
                      power={"rise_power": power(-0.2, slews=slews)})]
    text = write([model(arcs=arcs, input_power={"A": {"rise_power": curve([-0.001, 0.0, 0.001], slews)}})])
    assert 'values("-0.001, 0, 0.001");' in text
    assert 'values("-0.0002, ' in text


def edited(old, new):
    # the written default model with one edit
    text = write()
    assert old in text, old
    return text.replace(old, new, 1)


def output_group(related):
    text = write()
    start = text.index(f'internal_power () {{\n                related_pin : "{related}"')
    end = text.index("\n            }\n", start) + len("\n            }\n")
    return text[start:end]


def without_table(group, name):
    start = group.index(f"{name} (")
    end = group.index("\n                }\n", start) + len("\n                }\n")
    return group[:start] + group[end:].lstrip(" ")


INPUT_TABLES = """                rise_power ("power_inputs_1_3") {
                    index_1("0.0123456789, 0.31415926, 1.5");
                    values("-0.000213, 0.000412, 0.00171");
                }
                fall_power ("power_inputs_1_3") {
                    index_1("0.0123456789, 0.31415926, 1.5");
                    values("0.00131, 0.00152, 0.00233");
                }
"""
FIRST_OUTPUT_TABLE = ('rise_power ("power_outputs_1_3_4") {\n'
                      '                    index_1("0.0123456789, 0.31415926, 1.5");')


@pytest.mark.parametrize("label, edit, words", [
    ("an output group without fall_power",
     lambda: edited(output_group("A"), without_table(output_group("A"), "fall_power")), "ask for fall_power"),
    ("an output group without any table",
     lambda: edited(output_group("A"), without_table(without_table(output_group("A"), "fall_power"), "rise_power")),
     "no power table"),
    ("an input group without any table", lambda: edited(INPUT_TABLES, ""), "no power table"),
    ("an input power one value short",
     lambda: edited('values("-0.000213, 0.000412, 0.00171");', 'values("-0.000213, 0.000412");'), "2 values"),
    ("an input power value that is not a number",
     lambda: edited('values("0.00131, 0.00152, 0.00233");', 'values("0.00131, high, 0.00233");'),
     "not a list of numbers"),
    ("an input power index that runs backwards",
     lambda: edited('index_1("0.0123456789, 0.31415926, 1.5");\n                    values("-0.000213',
                    'index_1("0.0123456789, 1.5, 0.31415926");\n                    values("-0.000213'),
     "not strictly"),
    ("an output power row one value short",
     lambda: edited('values("0.0031, 0.003517700123, ', 'values("0.003517700123, '), "row of 3 values"),
    ("an output power value that is not finite",
     lambda: edited('values("-0.0007, -0.0002822998765, ', 'values("-0.0007, nan, '), "a value is nan"),
    ("a group without related_pg_pin",
     lambda: edited('related_pg_pin : "KAPWR";\n                rise_power ("power_o', 'rise_power ("power_o'),
     "0 related_pg_pin"),
    ("a group related to ground", lambda: edited('related_pg_pin : "KAPWR";', 'related_pg_pin : "VGND";'),
     "not a power pg_pin"),
    ("a group related to a pin with no arc",
     lambda: edited('internal_power () {\n                related_pin : "A"',
                    'internal_power () {\n                related_pin : "B"'), "B has no timing arc"),
    ("an arc with two power groups", lambda: edited(output_group("SLEEP"), output_group("A") + output_group("A")),
     "appears twice"),
    ("a power group holding a timing table",
     lambda: edited('rise_power ("power_outputs_1_3_4")', 'cell_rise ("power_outputs_1_3_4")'), "unknown group"),
    ("an output power index other than the delay index",
     lambda: edited(FIRST_OUTPUT_TABLE, FIRST_OUTPUT_TABLE.replace("1.5", "1.6")),
     "index differs from that of cell_rise"),
])
def test_garbled_power_fails(label, edit, words):
    print(f"read a written library with {label}")
    with pytest.raises(liberty.UnreadLibrary, match=words):
        liberty.read_library(edit())


def test_written_attributes_follow_the_kit_conventions():
    print("units, thresholds, pg_pins and pin attributes as Liberty writes them")
    text = write()
    for line in (
        'capacitive_load_unit (1.0, "pf");', 'delay_model : "table_lookup";', 'time_unit : "1ns";',
        "slew_upper_threshold_pct_fall : 80;", "slew_derate_from_library : 1;",
        'voltage_map ("KAPWR", 1.4);', 'default_operating_conditions : "tt_n40C_1v40";',
        'pg_type : "backup_power";', 'physical_connection : "device_layer";', 'always_on : "true";',
        'is_isolation_cell : "true";', 'isolation_cell_enable_pin : "true";', 'clock : "false";',
        'power_down_function : "(!KAPWR+VGND)";', 'driver_waveform_rise : "ramp";',
        'lu_table_template ("del_1_3_4") {', 'cell_rise ("del_1_3_4") {',
    ):
        assert line in text, line
    assert text.count("lu_table_template") == 2
    assert "capacitance : 0.00157929935;" in text


def test_driver_waveform_times():
    print("a 1.5 ns input slew ramps from 0 % to 100 % in 2.5 ns")
    times = liberty.driver_waveform_times(1.5, conventions())
    assert [round(time, 12) for time in times] == [0.0, 1.25, 2.5]
    text = write()
    assert 'index_1("0.0123456789, 1.5");' in text
    assert '"0, 1.25, 2.5");' in text


@pytest.mark.parametrize("first, second", [
    ((0.01, 0.3, 0.9), (0.02, 0.4, 1.2)),
    ((0.02, 0.4, 1.2), (0.01, 0.3, 0.9)),
])
def test_driver_waveform_spans_every_table(first, second):
    print(f"driver waveform index from the least and greatest slew of arcs on {first} and {second} ns")
    arcs = [
        TimingArc("A", "X", "positive_unate", "combinational", {"cell_rise": table(0.1, slews=first)}),
        TimingArc("SLEEP", "X", "negative_unate", "combinational", {"cell_fall": table(0.1, slews=second)}),
    ]
    text = write([model(arcs=arcs)])
    assert 'index_1("0.01, 1.2");' in text


def test_slew_spans_that_differ_are_refused():
    print("rise and fall slew thresholds that differ cannot share one ramp")
    thresholds = dict(conventions().thresholds)
    thresholds.update(slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    with pytest.raises(liberty.WrongConvention, match="slew spans differ"):
        write(convention=conventions(thresholds=thresholds))


@pytest.mark.parametrize("changes, words", [
    ({"time_unit": "1ps"}, "time_unit"),
    ({"leakage_power_unit": "1pW"}, "leakage_power_unit"),
    ({"capacitive_load_unit": (1.0, "ff")}, "capacitive_load_unit"),
    ({"thresholds": {"input_threshold_pct_rise": 50.0}}, "thresholds missing"),
    ({"thresholds": dict(conventions().thresholds, input_threshold_pct=50.0)}, "unknown"),
    ({"thresholds": dict(conventions().thresholds, slew_upper_threshold_pct_rise=20.0,
                         slew_upper_threshold_pct_fall=20.0)}, "outside 0 % to 100 %"),
])
def test_foreign_conventions_are_refused(changes, words):
    print(f"conventions with {words} not as the package writes them")
    with pytest.raises(liberty.WrongConvention, match=words):
        write(convention=conventions(**changes))


def arc_with(name, table_value, related="A"):
    return [TimingArc(related, "X", "positive_unate", "combinational", {name: table_value})]


def square(values=((0.1, 0.2), (0.3, 0.4)), slews=(0.01, 0.1), loads=(0.001, 0.01)):
    return Table(list(slews), list(loads), [list(row) for row in values])


@pytest.mark.parametrize("arcs, error, words", [
    (arc_with("cell_rise", square(slews=(0.01, 0.1, 1.0))), liberty.BadTable, "2 rows"),
    (arc_with("cell_rise", square(loads=(0.001, 0.01, 0.1))), liberty.BadTable, "row of 2"),
    (arc_with("cell_rise", square(values=((0.1, 0.2),), slews=(0.01,))), liberty.BadTable, "at least two"),
    (arc_with("cell_rise", square(slews=(0.01, 0.01))), liberty.UnorderedIndex, "index_1"),
    (arc_with("cell_rise", square(loads=(0.01, 0.001))), liberty.UnorderedIndex, "index_2"),
    (arc_with("cell_rise", square(values=((0.1, math.nan), (0.3, 0.4)))), liberty.NotFinite, "nan"),
    (arc_with("cell_fall", square(values=((0.1, 0.2), (math.inf, 0.4)))), liberty.NotFinite, "inf"),
    (arc_with("cell_rise", square(slews=(0.01, math.inf))), liberty.NotFinite, "index_1"),
    (arc_with("rise_transition", square(values=((0.1, 0.2), (-1e-9, 0.4)))), liberty.NegativeSlew, "transition"),
    (arc_with("fall_transition", square(slews=(-1e-9, 0.1))), liberty.NegativeSlew, "input slew"),
    (arc_with("cell_rise", square(loads=(-1e-9, 0.01))), liberty.NegativeLoad, "load"),
    (arc_with("cell_rise", table(0.1), related="X"), liberty.UnknownArcPin, "X is not an input"),
    (arc_with("cell_rise", table(0.1), related="B"), liberty.UnknownArcPin, "B is not an input"),
    (arc_with("cell_rise", table(0.1)) * 2, liberty.UnknownArcPin, "twice"),
    (arc_with("rise_power", table(0.1)), liberty.BadTable, "not among"),
    ([TimingArc("A", "X", "positive_unate", "combinational", {})], liberty.BadTable, "not among"),
    ([TimingArc("A", "X", "unate", "combinational", {"cell_rise": table(0.1)})], liberty.LibertyError, "timing_sense"),
])
def test_bad_arcs_are_refused(arcs, error, words):
    print(f"refuse {error.__name__}: {words}")
    with pytest.raises(error, match=words):
        write([model(arcs=arcs)])


def test_least_values_just_inside_the_limits_are_written():
    print("a zero transition and a zero slew and load index are written")
    zero = square(values=((0.0, 0.2), (0.3, 0.4)), slews=(0.0, 0.1), loads=(0.0, 0.01))
    text = write([model(arcs=arc_with("rise_transition", zero))])
    assert 'values("0, 0.2", \\' in text


def test_arc_to_a_pin_that_is_not_an_output_is_refused():
    print("an arc that ends at an input pin")
    arcs = [TimingArc("A", "SLEEP", "positive_unate", "combinational", {"cell_rise": table(0.1)})]
    with pytest.raises(liberty.UnknownArcPin, match="SLEEP is not an output"):
        write([model(arcs=arcs)])


@pytest.mark.parametrize("changes, error, words", [
    ({"max_capacitance": {}}, liberty.NoMaxCapacitance, "X has no max_capacitance"),
    ({"capacitance": {"A": (0.0016, 0.0015)}}, liberty.NoCapacitance, "SLEEP has no capacitance"),
    ({"capacitance": {"A": (0.0016, -1e-9), "SLEEP": (0.0024, 0.0022)}}, liberty.NoCapacitance, "negative"),
    ({"capacitance": {"A": (math.nan, 0.0015), "SLEEP": (0.0024, 0.0022)}}, liberty.NotFinite, "capacitance"),
    ({"max_capacitance": {"X": math.inf}}, liberty.NotFinite, "inf"),
    ({"max_transition": math.nan}, liberty.NotFinite, "nan"),
    ({"leakage": []}, liberty.NoLeakage, "no leakage"),
    ({"leakage": [Leakage("A", math.nan)]}, liberty.NotFinite, "nan"),
    ({"corner": "tt_025C_1v80"}, liberty.LibertyError, "measured at tt_025C_1v80"),
    ({"kit": kit_cell(driver_waveform_fall="step")}, liberty.UnknownWaveform, "step"),
    ({"kit": kit_cell(pg_pins=(PgPin("VPWR", "primary_power", "VDDX"),))}, liberty.UnknownVoltageName, "VDDX"),
    ({"kit": kit_cell(pins=kit_cell().pins + (KitPin("Z", "inout", "VPWR", "VGND"),))}, liberty.LibertyError, "inout"),
])
def test_bad_cells_are_refused(changes, error, words):
    print(f"refuse {error.__name__}: {words}")
    with pytest.raises(error, match=words):
        write([model(**changes)])


def test_generator_that_breaks_the_comment_is_refused():
    print("a generator holding the end of a comment")
    with pytest.raises(liberty.LibertyError, match="one-line comment"):
        liberty.write_library([model()], conventions(), header(), "opvert cells */ x")


def grid():
    # give the four corners of each interval unequal values
    return Table([0.1, 0.5, 1.0], [0.01, 0.05, 0.2], [[1.0, 2.0, 4.0], [1.5, 3.0, 6.0], [2.5, 4.5, 9.0]])


@pytest.mark.parametrize("slew, load, expected, where", [
    # 0.75 0.5 1.0 + 0.25 0.5 1.5 + 0.25 0.5 3.0 + 0.75 0.5 2.0
    (0.2, 0.03, 1.6875, "off the grid in both axes"),
    # 0.4 0.8 3.0 + 0.6 0.8 4.5 + 0.6 0.2 9.0 + 0.4 0.2 6.0
    (0.8, 0.08, 4.68, "in the last interval of each axis"),
    # -0.4 -0.5 3.0 + 1.4 -0.5 4.5 + 1.4 1.5 9.0 + -0.4 1.5 6.0
    (1.2, 0.275, 12.75, "beyond both axes"),
    # 1.25 1.25 1.0 + -0.25 1.25 1.5 + -0.25 -0.25 3.0 + 1.25 -0.25 2.0
    (0.0, 0.0, 0.65625, "below both axes"),
])
def test_interpolate(slew, load, expected, where):
    print(f"interpolate {where} at {slew} ns and {load} pF")
    assert liberty.interpolate(grid(), slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load, expected", [
    (0.1, 0.01, 1.0), (0.5, 0.05, 3.0), (1.0, 0.05, 4.5), (1.0, 0.2, 9.0),
])
def test_interpolate_at_a_grid_point_is_exact(slew, load, expected):
    print(f"interpolate at the grid point {slew} ns and {load} pF")
    assert liberty.interpolate(grid(), slew, load) == expected


def test_interpolate_refuses_a_bad_table_or_point():
    print("interpolate on a one-point axis and at a point that is not finite")
    with pytest.raises(liberty.BadTable):
        liberty.interpolate(Table([0.1], [0.01, 0.02], [[1.0, 2.0]]), 0.1, 0.01)
    with pytest.raises(liberty.NotFinite):
        liberty.interpolate(grid(), math.nan, 0.01)


@pytest.mark.parametrize("name, words", [
    ("empty.lib", "first line"),
    ("not_generated.lib", "first line"),
    ("unbalanced.lib", "liberty-parser refused"),
    ("no_voltage_map.lib", "no voltage_map"),
    ("no_operating_conditions.lib", "0 operating_conditions"),
    ("short_row.lib", "row of 1 values"),
    ("not_number.lib", "not a list of numbers"),
    ("no_fall_capacitance.lib", "0 fall_capacitance"),
    ("text_area.lib", "not a number"),
    ("no_cell.lib", "no cell"),
])
def test_garbled_library_fails(name, words):
    print(f"read the garbled library {name}")
    with pytest.raises(liberty.UnreadLibrary, match=words):
        liberty.read_library(CASES / name)


def test_small_case_reads():
    print("read the small hand-kept library the garbled cases come from")
    read = liberty.read_library(CASES / "small.lib")
    cell = read["cells"]["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]
    assert cell["arcs"][("A", "Y")]["cell_fall"].values == [[0.05, 0.2], [0.08, 0.25]]


@pytest.mark.parametrize("names, words", [
    ('"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__nokit_cell"',
     r"cell group \(sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__nokit_cell\) has 2 names"),
    ("", r"cell group \(\) has 0 names"),
], ids=["two names", "no name"])
def test_cell_group_without_one_name_fails(tmp_path, names, words):
    print(f"read the small library with its cell group named ({names})")
    text = (CASES / "small.lib").read_text()
    line = 'cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {'
    assert text.count(line) == 1
    assert list(liberty.read_library(text)["cells"]) == ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]

    # rename the one cell group
    path = tmp_path / "small.lib"
    path.write_text(text.replace(line, f"cell ({names}) {{"))
    with pytest.raises(liberty.UnreadLibrary, match=words):
        liberty.read_library(path)


def test_missing_library_fails(tmp_path):
    print("read a library that does not exist")
    with pytest.raises(liberty.UnreadLibrary, match="does not exist"):
        liberty.read_library(tmp_path / "absent.lib")


def written_file(tmp_path):
    path = tmp_path / f"{CELL}.lib"
    path.write_text(write())
    return path


def run_sta(script, library):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, LIBERTY=str(library)))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def test_opensta_reads_the_library_cleanly(tmp_path):
    print("OpenSTA reads the written library without a warning")
    output = run_sta(CASES / "read.tcl", written_file(tmp_path))
    print(output.strip())
    assert f"cell opvert_lpflow_isobufkapwr_1_{CORNER}/{CELL}" in output


def test_interpolate_agrees_with_opensta(tmp_path):
    print("report_dcalc on the A to X arc inside the tables and beyond both axes")
    output = run_sta(CASES / "dcalc.tcl", written_file(tmp_path))
    reported = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("Table value =")]
    tables = model().arcs[0].tables
    expected = [
        liberty.interpolate(tables[name], slew, load)
        for slew, load in ((0.8, 0.08), (2.0, 0.3))
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    ]
    print(f"OpenSTA {reported}")
    print(f"opvert  {[round(value, 8) for value in expected]}")
    assert len(reported) == len(expected)

    # compare to 1e-6 relative, because OpenSTA keeps its tables in single precision
    assert all(math.isclose(got, want, rel_tol=RELATIVE) for got, want in zip(reported, expected))


def test_yosys_reads_the_library(tmp_path):
    print("Yosys reads the written library")
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    path = written_file(tmp_path)
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print("\n".join(line for line in output.splitlines() if "liberty" in line.lower()))
    assert result.returncode == 0
    assert "Imported 1 cell types from liberty file." in output


def test_committed_sample_names_its_generator():
    sample = sorted((Path(__file__).resolve().parent.parent / "liberty" / "tt_025C_1v80").glob("*.lib"))
    print(f"checking the first line of the {len(sample)} committed Liberty samples")
    assert len(sample) == 6
    for path in sample:
        first = path.read_text().splitlines()[0]
        assert first == "/* Generated by opvert cells configs/tt.toml --corner tt_025C_1v80. Do not edit. */", path.name


def test_input_power_when_round_trip():
    print("an input group's when is written and read back, and a group without one has none")
    text = write([model(input_power_when={"A": "SLEEP", "SLEEP": "(!A)|(A)"})])
    assert 'when : "SLEEP";' in text
    cell = liberty.read_library(text)["cells"][CELL]
    assert cell["input_power"]["A"]["when"] == "SLEEP"
    assert cell["input_power"]["SLEEP"]["when"] == "(!A)|(A)"
    assert "when" not in liberty.read_library(write())["cells"][CELL]["input_power"]["A"]


@pytest.mark.parametrize("whens, words", [
    ({"A": "SLEEP &"}, "cannot be read"),
    ({"A": "B"}, "cannot be read"),
    ({"X": "A"}, "without input power"),
], ids=["garbled", "unknown pin", "pin without input power"])
def test_bad_input_power_when_is_refused(whens, words):
    print(f"an input group's when is refused: {words}")
    with pytest.raises(liberty.BadTable, match=words):
        write([model(input_power_when=whens)])


def test_reader_refuses_two_whens():
    print("the reader refuses an input group with two when attributes")
    text = write([model(input_power_when={"A": "SLEEP"})])
    with pytest.raises(liberty.UnreadLibrary, match="2 when attributes"):
        liberty.read_library(text.replace('when : "SLEEP";', 'when : "SLEEP";\n                when : "A";', 1))
