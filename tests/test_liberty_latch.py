"""Liberty of the isolation latch: its latch group, arcs and constraints"""

import pytest

from opvert.cells import liberty
from opvert.cells.corners import parse_corner
from opvert.cells.model import CellModel, Constraint, Curve, KitCell, KitPin, LatchGroup, Leakage, PgPin, TimingArc

from test_liberty import CASES, GENERATOR, close, conventions, power, run_sta, table

CORNER = "tt_n40C_1v40"
CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SLEWS = [0.01, 0.1224744871, 1.5]


def kit_cell(**changes):
    pg_pins = (
        PgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
        PgPin("VNB", "pwell", "VNB", physical_connection="device_layer"),
        PgPin("VPB", "nwell", "VPB", physical_connection="device_layer"),
        PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB"),
    )
    pins = (
        KitPin("D", "input", "VPWR", "VGND", clock=False, isolation_cell_data_pin=True),
        KitPin("Q", "output", "VPWR", "VGND", function="IQ", power_down_function="(!VPWR+VGND)"),
        KitPin("SLEEP_B", "input", "VPWR", "VGND", clock=True, isolation_cell_enable_pin=True),
    )
    values = dict(
        name=CELL, area=13.7632, cell_footprint="sky130_fd_sc_hd__inputisolatch", pg_pins=pg_pins, pins=pins,
        is_isolation_cell=True, driver_waveform_rise="ramp", driver_waveform_fall="ramp",
        latch=LatchGroup(("IQ", "IQ_N"), "D", "SLEEP_B"), violation_delay_degrade_pct=10.0,
    )
    values.update(changes)
    return KitCell(**values)


def constraint_table(base):
    # setup and hold cross zero, and every entry differs
    values = [[base + 0.211 * i - 0.137 * j + 0.0173 * i * j for j in range(3)] for i in range(3)]
    return liberty.Table(list(SLEWS), list(SLEWS), values)


def constraints(**changes):
    made = [
        Constraint("D", "SLEEP_B", "setup_falling",
                   {"rise_constraint": constraint_table(-0.023), "fall_constraint": constraint_table(0.221)}),
        Constraint("D", "SLEEP_B", "hold_falling",
                   {"rise_constraint": constraint_table(0.039), "fall_constraint": constraint_table(-0.162)}),
        Constraint("SLEEP_B", "SLEEP_B", "min_pulse_width", {"rise_constraint": Curve(list(SLEWS), [0.224, 0.221, 2.5])}),
    ]
    for index, replacement in changes.items():
        made[int(index)] = replacement
    return made


def model(**changes):
    arcs = [
        TimingArc("D", "Q", "positive_unate", "combinational", {
            "cell_rise": table(0.12), "rise_transition": table(0.033),
            "cell_fall": table(0.276), "fall_transition": table(0.052),
        }, power={"rise_power": power(17.3), "fall_power": power(22.8)}),
        TimingArc("SLEEP_B", "Q", "non_unate", "rising_edge", {
            "cell_rise": table(0.231), "rise_transition": table(0.0328),
            "cell_fall": table(0.274), "fall_transition": table(0.0519),
        }, power={"rise_power": power(29.4), "fall_power": power(28.4)}),
    ]
    values = dict(
        kit=kit_cell(), corner=CORNER,
        capacitance={"D": (0.00164, 0.00163), "SLEEP_B": (0.0019, 0.00189)},
        arcs=arcs,
        leakage=[Leakage("D&SLEEP_B&Q", 0.0072), Leakage("!D&!SLEEP_B&Q", 0.0227)],
        max_capacitance={"Q": 0.141}, max_transition=1.5, constraints=constraints(),
    )
    values.update(changes)
    return CellModel(**values)


def write(cell_model=None):
    header = liberty.corner_header(parse_corner(CORNER), [kit_cell()])
    return liberty.write_library([cell_model or model()], conventions(), header, GENERATOR)


def test_latch_round_trip():
    print("the latch's group, arcs, setup, hold and pulse width are written and read back")
    read = liberty.read_library(write())["cells"][CELL]
    assert read["latch"] == {"names": ("IQ", "IQ_N"), "data_in": "D", "enable": "SLEEP_B"}
    assert read["timing_types"] == {("D", "Q"): "combinational", ("SLEEP_B", "Q"): "rising_edge"}
    assert sorted(read["constraints"]) == [("D", "SLEEP_B", "hold_falling"), ("D", "SLEEP_B", "setup_falling"),
                                           ("SLEEP_B", "SLEEP_B", "min_pulse_width")]

    # compare each constraint value, in both axes and at the last point
    for constraint in constraints():
        tables = read["constraints"][(constraint.pin, constraint.related_pin, constraint.timing_type)]
        assert sorted(tables) == sorted(constraint.tables)
        for name, written in constraint.tables.items():
            if isinstance(written, Curve):
                assert all(close(a, b) for a, b in zip(tables[name].values, written.values))
                continue
            for row_read, row_written in zip(tables[name].values, written.values):
                assert all(close(a, b) for a, b in zip(row_read, row_written))
            assert tables[name].values[2][1] != tables[name].values[1][2]


def test_latch_groups_as_liberty_writes_them():
    print("the latch group and the constraint templates use Liberty's own names")
    text = write()
    assert 'latch ("IQ", "IQ_N") {' in text
    assert 'data_in : "D";' in text and 'enable : "SLEEP_B";' in text
    assert 'variable_1 : "constrained_pin_transition";' in text
    assert 'variable_2 : "related_pin_transition";' in text
    assert 'timing_type : "setup_falling";' in text and 'timing_type : "hold_falling";' in text
    assert 'rise_constraint ("pulse_1_3") {' in text
    assert 'timing_type : "rising_edge";' in text
    assert 'function : "IQ";' in text


@pytest.mark.parametrize("changes, error, words", [
    ({"0": Constraint("Q", "SLEEP_B", "setup_falling", {"rise_constraint": constraint_table(0.1)})},
     liberty.BadConstraint, "both pins must be inputs"),
    ({"0": Constraint("D", "SLEEP_B", "setup_sideways", {"rise_constraint": constraint_table(0.1)})},
     liberty.BadConstraint, "not a constraint's timing type"),
    ({"1": Constraint("D", "SLEEP_B", "setup_falling", {"rise_constraint": constraint_table(0.1)})},
     liberty.BadConstraint, "holds this constraint twice"),
    ({"0": Constraint("D", "SLEEP_B", "setup_falling", {"cell_rise": constraint_table(0.1)})},
     liberty.BadConstraint, "are not among"),
    ({"0": Constraint("D", "SLEEP_B", "setup_falling", {})}, liberty.BadConstraint, "are not among"),
    ({"0": Constraint("D", "SLEEP_B", "setup_falling", {"rise_constraint": Curve(SLEWS, [0.1, 0.2, 0.3])})},
     liberty.BadConstraint, "needs two indexes"),
    ({"2": Constraint("SLEEP_B", "SLEEP_B", "min_pulse_width", {"rise_constraint": constraint_table(0.1)})},
     liberty.BadConstraint, "needs one index"),
    ({"2": Constraint("SLEEP_B", "SLEEP_B", "min_pulse_width", {"rise_constraint": Curve(SLEWS, [0.2, 0.0, 2.5])})},
     liberty.BadConstraint, "must be positive"),
    ({"2": Constraint("SLEEP_B", "SLEEP_B", "min_pulse_width", {"rise_constraint": Curve(SLEWS, [0.2, 0.3])})},
     liberty.BadTable, "2 values for 3 points"),
    ({"0": Constraint("D", "SLEEP_B", "setup_falling", {"rise_constraint": liberty.Table(
        SLEWS, SLEWS, [[0.1, float("nan"), 0.2], [0.1, 0.2, 0.3], [0.1, 0.2, 0.3]])})},
     liberty.NotFinite, "a value is nan"),
], ids=["constraint on the output", "unknown timing type", "constraint twice", "delay table name",
        "no table", "setup with one index", "pulse with two indexes", "pulse width of zero", "short pulse curve",
        "setup not finite"])
def test_bad_constraint_is_refused(changes, error, words):
    print(f"a constraint is refused: {words}")
    with pytest.raises(error, match=words):
        write(model(constraints=constraints(**changes)))


def test_pulse_width_just_above_zero_is_written():
    print("a pulse width of 1 fs is written, one of 0 is refused above")
    tiny = Constraint("SLEEP_B", "SLEEP_B", "min_pulse_width", {"rise_constraint": Curve(SLEWS, [1e-6, 0.2, 2.5])})
    write(model(constraints=constraints(**{"2": tiny})))


@pytest.mark.parametrize("latch, words", [
    (LatchGroup(("IQ", "IQ_N"), "A", "SLEEP_B"), "not both among the inputs"),
    (LatchGroup(("IQ", "IQ_N"), "D", "Q"), "not both among the inputs"),
    (LatchGroup(("IQX", "IQX_N"), "D", "SLEEP_B"), "is not a state of latch"),
], ids=["unknown data pin", "output as enable", "function not a latch state"])
def test_bad_latch_group_is_refused(latch, words):
    print(f"a latch group is refused: {words}")
    with pytest.raises(liberty.BadLatch, match=words):
        write(model(kit=kit_cell(latch=latch)))


def test_delay_arc_with_a_constraint_type_is_refused():
    print("a delay arc typed setup_falling is refused")
    arcs = model().arcs
    arcs[1].timing_type = "setup_falling"
    with pytest.raises(liberty.LibertyError, match="not a delay arc's timing type"):
        write(model(arcs=arcs))


@pytest.mark.parametrize("old, new, words", [
    ('timing_type : "hold_falling";', 'timing_type : "combinational";', "must be a constraint"),
    ('rise_constraint ("pulse_1_3") {', 'cell_rise ("pulse_1_3") {', "unknown group cell_rise"),
    ('latch ("IQ", "IQ_N") {', 'latch ("IQ") {', "names 1 states"),
], ids=["input timing not a constraint", "pulse holding a delay table", "latch of one state"])
def test_reader_refuses_garbled_latch_text(old, new, words):
    print(f"the reader refuses a garbled latch library: {words}")
    text = write()
    assert old in text
    with pytest.raises(liberty.UnreadLibrary, match=words):
        liberty.read_library(text.replace(old, new, 1))


def test_opensta_reads_the_latch_without_warning(tmp_path):
    print("OpenSTA reads the written latch library with no warning")
    path = tmp_path / f"{CELL}.lib"
    path.write_text(write())
    output = run_sta(CASES / "read.tcl", path)
    assert f"cell opvert_lpflow_inputisolatch_1_{CORNER}/{CELL}" in output
