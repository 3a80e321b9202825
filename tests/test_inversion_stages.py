"""Critical path stages from netlists and crossings"""

import re
from pathlib import Path

import pytest

from opvert.devices import geometries
from opvert.devices.sweep import Device
from opvert.inversion import stages
from opvert.inversion.stages import Crossing, Stage, StageError, Transistor

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "inversion"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LATCH_NETLIST = ROOT / "tests" / "fixtures" / "extracted" / f"{LATCH}.spice"
PS = 1e-12

NFET_042 = Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
NFET_065 = Device("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
NFET_1 = Device("sky130_fd_pr__nfet_01v8", 1.0, 0.15)
SPECIAL_036 = Device("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)
PFET_042 = Device("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15)
PFET_055 = Device("sky130_fd_pr__pfet_01v8_hvt", 0.55, 0.15)
PFET_064 = Device("sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15)
PFET_1 = Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


def crossings(*events):
    # map each net to its crossing from (net, picoseconds, edge) triples
    return {net: Crossing(ps * PS, edge) for net, ps, edge in events}


def read(case, cell):
    return stages.read_transistors(CASES / f"{case}.spice", cell)


def summary(path):
    # reduce the stages to nets, edges, triggers, drivers and delays in ps
    return [(stage.net, stage.edge, stage.previous, stage.drivers, round(stage.delay_s / PS, 6)) for stage in path]


# netlist reading

def test_chain_transistors_keep_their_terminals():
    print("each X line of the inverter chain is read as drain, gate, source and bulk, in the written order")
    transistors = read("inverter_chain", "inverter_chain")
    assert [device.name for device in transistors] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert transistors[0] == Transistor("X0", "n1", "A", "VGND", "VNB", NFET_042)
    assert transistors[1] == Transistor("X1", "VPWR", "A", "n1", "VPB", PFET_042)
    assert transistors[2] == Transistor("X2", "VGND", "n1", "n2", "VNB", NFET_065)


def test_latch_transistors_keep_their_terminals():
    print("the latch's sixteen transistors are read, with the pass-gate nfet X3 and the stack nfet X12 as written")
    transistors = stages.read_transistors(LATCH_NETLIST, LATCH)
    assert len(transistors) == 16
    by_name = {device.name: device for device in transistors}
    assert by_name["X3"] == Transistor("X3", "a_476_47", "a_193_47", "a_381_47", "VNB", SPECIAL_036)
    assert by_name["X12"] == Transistor("X12", "a_381_47", "D", "VGND", "VNB", NFET_042)
    assert by_name["X13"] == Transistor("X13", "VPWR", "SLEEP_B", "a_27_47", "VPB", PFET_055)


@pytest.mark.parametrize("case, line, count", [("three_nets", 5, 3), ("five_nets", 6, 5)])
def test_wrong_number_of_nets_is_refused(case, line, count):
    print(f"{case}: an X line naming {count} nets is refused with its file and line")
    path = CASES / f"{case}.spice"
    with pytest.raises(StageError, match=f"names {count} nets") as refusal:
        stages.read_transistors(path, "inverter_chain")
    assert f"{path}:{line}:" in str(refusal.value)


def test_netlist_cut_short_is_refused():
    print("a netlist cut short before .ends is refused by the project's netlist reader")
    with pytest.raises(geometries.UnclosedSubcircuit, match="has no .ends line"):
        read("cut_short", "inverter_chain")


def test_missing_netlist_and_wrong_cell_are_refused(tmp_path):
    print("a missing netlist and a netlist of another cell are refused by the project's netlist reader")
    with pytest.raises(geometries.MissingNetlist):
        stages.read_transistors(tmp_path / "inverter_chain.spice", "inverter_chain")
    with pytest.raises(geometries.WrongSubcircuit):
        read("inverter_chain", "nand_stack")


# inverter chain

def test_chain_rising_input():
    print("A rising: n1 falls through its nfet, n2 rises through its pfet, Y falls through its nfet")
    path = stages.critical_path(read("inverter_chain", "inverter_chain"), "A", "Y", crossings(
        ("A", 10, "rise"), ("n1", 25, "fall"), ("n2", 45, "rise"), ("Y", 60, "fall")))
    assert summary(path) == [
        ("n1", "fall", "A", (NFET_042,), 15),
        ("n2", "rise", "n1", (PFET_055,), 20),
        ("Y", "fall", "n2", (NFET_1,), 15),
    ]


def test_chain_falling_input():
    print("A falling: n1 rises through X1 written source first, n2 falls through X2 written source first")
    path = stages.critical_path(read("inverter_chain", "inverter_chain"), "A", "Y", crossings(
        ("A", 10, "fall"), ("n1", 30, "rise"), ("n2", 42, "fall"), ("Y", 70, "rise")))
    assert summary(path) == [
        ("n1", "rise", "A", (PFET_042,), 20),
        ("n2", "fall", "n1", (NFET_065,), 12),
        ("Y", "rise", "n2", (PFET_1,), 28),
    ]


def test_chain_swapped_pins_are_refused():
    print("the chain traced from Y to A is refused, because A drives no channel")
    events = crossings(("A", 10, "rise"), ("n1", 25, "fall"), ("n2", 45, "rise"), ("Y", 60, "fall"))
    with pytest.raises(StageError, match="output A drives no transistor channel"):
        stages.critical_path(read("inverter_chain", "inverter_chain"), "Y", "A", events)


def test_chain_first_stage_before_its_input():
    print("a first stage crossing 2 ps before a slow input keeps the input as trigger and gets no weight")
    path = stages.critical_path(read("inverter_chain", "inverter_chain"), "A", "Y", crossings(
        ("A", 10, "rise"), ("n1", 8, "fall"), ("n2", 30, "rise"), ("Y", 45, "fall")))
    assert summary(path) == [
        ("n1", "fall", "A", (NFET_042,), -2),
        ("n2", "rise", "n1", (PFET_055,), 22),
        ("Y", "fall", "n2", (NFET_1,), 15),
    ]
    assert stages.weights(path) == pytest.approx((0.0, 22 / 37, 15 / 37))


# series stack

@pytest.mark.parametrize("first, last, drivers", [
    ("A", "B", (PFET_064,)),
    ("B", "A", (PFET_042,)),
])
def test_stack_falling_inputs_in_both_orders(first, last, drivers):
    print(f"{first} then {last} falling: Y rises through the pfet gated by {last}, the last to arrive")
    path = stages.critical_path(read("nand_stack", "nand_stack"), last, "Y", crossings(
        (first, 10, "fall"), (last, 20, "fall"), ("Y", 35, "rise")))
    assert summary(path) == [("Y", "rise", last, drivers, 15)]


@pytest.mark.parametrize("first, last", [("A", "B"), ("B", "A")])
def test_stack_rising_inputs_in_both_orders(first, last):
    print(f"{first} then {last} rising: Y falls through both series nfets, from Y to ground, after {last}")
    transistors = read("nand_stack", "nand_stack")
    events = crossings((first, 10, "rise"), (last, 20, "rise"), ("Y", 40, "fall"))
    path = stages.critical_path(transistors, last, "Y", events)
    assert summary(path) == [("Y", "fall", last, (NFET_065, NFET_042), 20)]

    # trace from the earlier input, which did not cause the edge
    with pytest.raises(StageError, match=f"reached {last}, which drives no transistor channel"):
        stages.critical_path(transistors, first, "Y", events)


def test_stack_inputs_at_the_same_time_are_refused():
    print("A and B crossing at the same time leave the trigger of Y ambiguous, which is refused")
    with pytest.raises(StageError, match="ambiguous"):
        stages.critical_path(read("nand_stack", "nand_stack"), "A", "Y", crossings(
            ("A", 10, "rise"), ("B", 10, "rise"), ("Y", 40, "fall")))


# path choice

def test_shortest_gated_path_drives():
    print("Y falling after A takes the one-device pull-down X0, not the two-device stack X1 and X5")
    path = stages.critical_path(read("parallel_paths", "parallel_paths"), "A", "Y", crossings(
        ("A", 10, "rise"), ("Y", 30, "fall")))
    assert summary(path) == [("Y", "fall", "A", (NFET_042,), 20)]


def test_equal_paths_go_by_transistor_name():
    print("Y rising after A ties two stacks of two pfets, and X3 is taken before X10")
    path = stages.critical_path(read("parallel_paths", "parallel_paths"), "A", "Y", crossings(
        ("A", 10, "fall"), ("Y", 30, "rise")))
    assert summary(path) == [("Y", "rise", "A", (PFET_1, PFET_042), 20)]


# pass gate

@pytest.mark.parametrize("edge, x_edge, x_drivers, q_edge, q_drivers", [
    ("rise", "fall", (SPECIAL_036, NFET_042), "rise", (PFET_1,)),
    ("fall", "rise", (PFET_042, PFET_064), "fall", (NFET_065,)),
])
def test_pass_gate_data_arc(edge, x_edge, x_drivers, q_edge, q_drivers):
    print(f"D {edge}: x {x_edge}s through the pass gate and the input inverter in one stage, then Q {q_edge}s")
    path = stages.critical_path(read("pass_gate", "pass_gate"), "D", "Q", crossings(
        ("D", 0, edge), ("db", 12, x_edge), ("x", 20, x_edge), ("Q", 35, q_edge)))
    assert summary(path) == [
        ("x", x_edge, "D", x_drivers, 20),
        ("Q", q_edge, "x", q_drivers, 15),
    ]


def test_pass_gate_without_gated_path_is_refused():
    print("x rising after EN has no pfet path gated by EN, and EN_B never crossed, which is refused")
    with pytest.raises(StageError, match=re.escape("x has no trigger: no gate net of its conducting paths "
                                                   "(D, EN_B) crossed before it")):
        stages.critical_path(read("pass_gate", "pass_gate"), "EN", "Q", crossings(
            ("EN", 0, "rise"), ("x", 15, "rise"), ("Q", 30, "fall")))


# latch

SLEEP_B_RISE = (("SLEEP_B", 0, "rise"), ("a_27_47", 18, "fall"), ("a_193_47", 40, "rise"),
                ("a_476_47", 75, "fall"), ("Q", 100, "rise"), ("a_629_21", 110, "rise"))


def test_latch_sleep_b_rise_with_d_high():
    print("SLEEP_B rising with D high takes four stages, the pass gate and D's nfet driving a_476_47")
    path = stages.critical_path(stages.read_transistors(LATCH_NETLIST, LATCH), "SLEEP_B", "Q",
                                crossings(*SLEEP_B_RISE))
    assert summary(path) == [
        ("a_27_47", "fall", "SLEEP_B", (NFET_042,), 18),
        ("a_193_47", "rise", "a_27_47", (PFET_055,), 22),
        ("a_476_47", "fall", "a_193_47", (SPECIAL_036, NFET_042), 35),
        ("Q", "rise", "a_476_47", (PFET_1,), 25),
    ]


def test_latch_sleep_b_rise_with_d_low():
    print("SLEEP_B rising with D low: a_476_47 rises through X2 and X0, after a_27_47 falls")
    path = stages.critical_path(stages.read_transistors(LATCH_NETLIST, LATCH), "SLEEP_B", "Q", crossings(
        ("SLEEP_B", 0, "rise"), ("a_27_47", 18, "fall"), ("a_193_47", 40, "rise"),
        ("a_476_47", 70, "rise"), ("Q", 90, "fall"), ("a_629_21", 100, "fall")))
    assert summary(path)[1:] == [
        ("a_476_47", "rise", "a_27_47", (PFET_042, PFET_064), 52),
        ("Q", "fall", "a_476_47", (NFET_065,), 20),
    ]


@pytest.mark.parametrize("edge, inner, inner_drivers, q_edge, q_drivers", [
    ("rise", "fall", (SPECIAL_036, NFET_042), "rise", (PFET_1,)),
    ("fall", "rise", (PFET_042, PFET_064), "fall", (NFET_065,)),
])
def test_latch_d_to_q(edge, inner, inner_drivers, q_edge, q_drivers):
    print(f"D {edge} with SLEEP_B high takes two stages, a_476_47 {inner} through the pass gate and D's device")
    path = stages.critical_path(stages.read_transistors(LATCH_NETLIST, LATCH), "D", "Q", crossings(
        ("D", 0, edge), ("a_476_47", 30, inner), ("Q", 55, q_edge), ("a_629_21", 65, q_edge)))
    assert summary(path) == [
        ("a_476_47", inner, "D", inner_drivers, 30),
        ("Q", q_edge, "a_476_47", q_drivers, 25),
    ]


@pytest.mark.parametrize("net, words", [("Q", "output Q has no crossing"),
                                        ("SLEEP_B", "input SLEEP_B has no crossing")])
def test_latch_missing_crossing_is_refused(net, words):
    print(f"the SLEEP_B arc without a crossing of {net} is refused")
    events = {key: value for key, value in crossings(*SLEEP_B_RISE).items() if key != net}
    with pytest.raises(StageError, match=words):
        stages.critical_path(stages.read_transistors(LATCH_NETLIST, LATCH), "SLEEP_B", "Q", events)


def test_latch_group_without_trigger_is_refused():
    print("a_476_47 crossing before every gate of its group, none of them the input, has no trigger")
    events = crossings(("SLEEP_B", 0, "rise"), ("a_27_47", 18, "fall"), ("a_193_47", 40, "rise"),
                       ("a_476_47", 15, "fall"), ("Q", 100, "rise"))
    with pytest.raises(StageError, match="a_476_47 has no trigger"):
        stages.critical_path(stages.read_transistors(LATCH_NETLIST, LATCH), "SLEEP_B", "Q", events)


def test_revisited_net_is_refused(monkeypatch):
    print("a trigger step that leads back to a net already traced is refused")
    # Every trigger crosses before its stage, so only a broken trigger step can loop.
    loop = {"Y": "n2", "n2": "n1", "n1": "n2"}
    monkeypatch.setattr(stages, "trigger", lambda transistors, net, *rest: (loop[net], []))
    monkeypatch.setattr(stages, "drivers", lambda *rest: ())
    events = crossings(("A", 10, "rise"), ("n1", 25, "fall"), ("n2", 45, "rise"), ("Y", 60, "fall"))
    with pytest.raises(StageError, match="reaches n2 a second time"):
        stages.critical_path(read("inverter_chain", "inverter_chain"), "A", "Y", events)


def test_output_refusals():
    print("an output that is the input or a rail is refused")
    transistors = read("inverter_chain", "inverter_chain")
    events = crossings(("A", 10, "rise"), ("Y", 60, "fall"), ("VGND", 20, "fall"))
    with pytest.raises(StageError, match="is the input pin"):
        stages.critical_path(transistors, "A", "A", events)
    with pytest.raises(StageError, match="is a rail"):
        stages.critical_path(transistors, "A", "VGND", events)


@pytest.mark.parametrize("time_s, edge, words", [
    (1e-11, "up", "edge 'up'"),
    (float("nan"), "rise", "not a finite number"),
    (float("inf"), "fall", "not a finite number"),
])
def test_garbled_crossing_is_refused(time_s, edge, words):
    print(f"a crossing at {time_s} s with edge {edge} is refused")
    with pytest.raises(StageError, match=words):
        Crossing(time_s, edge)


# weights

def stage(delay_ps):
    return Stage("n", "rise", "m", (PFET_1,), delay_ps * PS)


def test_weights_share_the_delay():
    print("weights are each stage's share of the summed delay, in the stages' own order")
    assert stages.weights([stage(10), stage(30)]) == pytest.approx((0.25, 0.75))
    assert stages.weights([stage(30), stage(10)]) == pytest.approx((0.75, 0.25))


def test_weights_drop_a_negative_first_stage():
    print("a first stage crossing 5 ps before its trigger gets no share")
    assert stages.weights([stage(-5), stage(20), stage(60)]) == pytest.approx((0.0, 0.25, 0.75))


def test_weights_just_past_zero():
    print("one stage of 0.001 ps takes the whole share, and stages of 0 ps or less are refused")
    assert stages.weights([stage(0), stage(0.001)]) == pytest.approx((0.0, 1.0))
    for delays in ([0, 0], [-1, 0], []):
        with pytest.raises(StageError, match="no positive delay"):
            stages.weights([stage(delay) for delay in delays])


@pytest.mark.parametrize("polarity, gate, crossed, conducts", [
    ("n", "VPWR", None, True), ("n", "VGND", None, False), ("p", "VGND", None, True), ("p", "VPWR", None, False),
    ("n", "g", "rise", True), ("n", "g", "fall", False), ("p", "g", "fall", True), ("p", "g", "rise", False),
    ("n", "g", None, True), ("p", "g", None, True),
])
def test_device_on_at_the_end(polarity, gate, crossed, conducts):
    print(f"a {polarity} device gated by {gate}{f' that crossed {crossed}' if crossed else ''}: "
          f"{'conducts' if conducts else 'is off'} once the arc has switched")
    model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8_hvt"
    device = Transistor("X0", "d", gate, "s", "b", Device(model, 0.42, 0.15))
    events = {} if crossed is None else {gate: Crossing(1e-11, crossed)}
    assert stages.on_at_end(device, events, "VPWR", "VGND") == conducts
