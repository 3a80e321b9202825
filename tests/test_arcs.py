"""Arcs from the cell function"""

import itertools

import numpy as np
import pytest

from opvert.cells import arcs

# function, inputs and output of each cell as the kit's Liberty writes them
CELLS = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": ("(A) | (SLEEP)", ["A", "SLEEP"], "X"),
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": ("(A&!SLEEP)", ["A", "SLEEP"], "X"),
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": ("(A)", ["A"], "X"),
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": ("(!A)", ["A"], "Y"),
    "sky130_fd_sc_hd__lpflow_inputiso0n_1": ("(SLEEP_B&A)", ["A", "SLEEP_B"], "X"),
}

# related pin, input edge, output edge and side state of every arc edge
EXPECTED_EDGES = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": [
        ("A", "rise", "rise", {"SLEEP": 0}),
        ("A", "fall", "fall", {"SLEEP": 0}),
        ("SLEEP", "rise", "rise", {"A": 0}),
        ("SLEEP", "fall", "fall", {"A": 0}),
    ],
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": [
        ("A", "rise", "rise", {"SLEEP": 0}),
        ("A", "fall", "fall", {"SLEEP": 0}),
        ("SLEEP", "rise", "fall", {"A": 1}),
        ("SLEEP", "fall", "rise", {"A": 1}),
    ],
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": [
        ("A", "rise", "rise", {}),
        ("A", "fall", "fall", {}),
    ],
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": [
        ("A", "rise", "fall", {}),
        ("A", "fall", "rise", {}),
    ],
    "sky130_fd_sc_hd__lpflow_inputiso0n_1": [
        ("A", "rise", "rise", {"SLEEP_B": 1}),
        ("A", "fall", "fall", {"SLEEP_B": 1}),
        ("SLEEP_B", "rise", "rise", {"A": 1}),
        ("SLEEP_B", "fall", "fall", {"A": 1}),
    ],
}

EXPECTED_SENSES = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": {"A": "positive_unate", "SLEEP": "positive_unate"},
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": {"A": "positive_unate", "SLEEP": "negative_unate"},
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": {"A": "positive_unate"},
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": {"A": "negative_unate"},
    "sky130_fd_sc_hd__lpflow_inputiso0n_1": {"A": "positive_unate", "SLEEP_B": "positive_unate"},
}


def summary(edges):
    return [(edge.related_pin, edge.input_edge, edge.output_edge, edge.side_state) for edge in edges]


def table(value, rows=2, columns=3):
    return np.full((rows, columns), value)


@pytest.mark.parametrize("cell", CELLS)
def test_arcs_of_kit_cell(cell):
    function, inputs, output = CELLS[cell]
    print(f"{cell}: arc edges of {output} = {function}")
    edges = arcs.arc_edges(function, inputs, output)
    for edge in edges:
        print(f"  {edge.related_pin} {edge.input_edge} -> {edge.pin} {edge.output_edge} when {edge.when or '(none)'}")
    assert summary(edges) == EXPECTED_EDGES[cell]
    assert {edge.pin for edge in edges} == {output}


@pytest.mark.parametrize("cell", CELLS)
def test_sense_of_kit_cell(cell):
    function, inputs, output = CELLS[cell]
    print(f"{cell}: timing sense of each input to {output} = {function}")
    senses = {pin: arcs.timing_sense(function, inputs, pin) for pin in inputs}
    print(f"  {senses}")
    assert senses == EXPECTED_SENSES[cell]


def test_start_and_end_states():
    print("inputiso1p_1 A rise: every input's level before and after the edge")
    edge = arcs.arc_edges("(A) | (SLEEP)", ["A", "SLEEP"], "X")[0]
    assert edge.start_state == {"A": 0, "SLEEP": 0}
    assert edge.end_state == {"A": 1, "SLEEP": 0}
    assert list(edge.start_state) == ["A", "SLEEP"]


def test_function_written_either_way_round():
    print("inputiso0n_1 as (SLEEP_B&A) and as (A&SLEEP_B) gives the same arc edges")
    inputs = ["A", "SLEEP_B"]
    assert summary(arcs.arc_edges("(A&SLEEP_B)", inputs, "X")) == \
        summary(arcs.arc_edges("(SLEEP_B&A)", inputs, "X"))


def test_arc_with_three_side_states():
    print("(A&B) | (A&C): A switches X under three side states, B and C under one each")
    edges = arcs.arc_edges("(A&B) | (A&C)", ["A", "B", "C"], "X")
    for edge in edges:
        print(f"  {edge.related_pin} {edge.input_edge} -> X {edge.output_edge} when {edge.when}")
    side_states = [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    assert summary(edges) == (
        [("A", "rise", "rise", side) for side in side_states]
        + [("A", "fall", "fall", side) for side in side_states]
        + [("B", "rise", "rise", {"A": 1, "C": 0}), ("B", "fall", "fall", {"A": 1, "C": 0})]
        + [("C", "rise", "rise", {"A": 1, "B": 0}), ("C", "fall", "fall", {"A": 1, "B": 0})]
    )
    assert [edge.when for edge in edges[:3]] == ["!B&C", "B&!C", "B&C"]
    assert arcs.timing_sense("(A&B) | (A&C)", ["A", "B", "C"], "A") == "positive_unate"


def test_xor_is_non_unate():
    print("A^B: each input gives X both edges, so its sense is non_unate")
    edges = arcs.arc_edges("A^B", ["A", "B"], "X")
    assert summary(edges)[:4] == [
        ("A", "rise", "rise", {"B": 0}),
        ("A", "rise", "fall", {"B": 1}),
        ("A", "fall", "fall", {"B": 0}),
        ("A", "fall", "rise", {"B": 1}),
    ]
    assert arcs.timing_sense("A^B", ["A", "B"], "A") == "non_unate"
    assert arcs.timing_sense("A^B", ["A", "B"], "B") == "non_unate"


@pytest.mark.parametrize("text, truth", [
    ("A&B", lambda a, b, c: a & b),
    ("A*B", lambda a, b, c: a & b),
    ("A|B", lambda a, b, c: a | b),
    ("A+B", lambda a, b, c: a | b),
    ("A^B", lambda a, b, c: a ^ b),
    ("!A", lambda a, b, c: 1 - a),
    ("A'", lambda a, b, c: 1 - a),
    ("(A&B)'", lambda a, b, c: 1 - (a & b)),
    ("!A'", lambda a, b, c: a),
    ("A+B*C", lambda a, b, c: a | (b & c)),
    ("A^B&C", lambda a, b, c: (a ^ b) & c),
    ("A|B^C", lambda a, b, c: a | (b ^ c)),
    ("!A&B", lambda a, b, c: (1 - a) & b),
    ("A&(B|C)", lambda a, b, c: a & (b | c)),
    ("A&1", lambda a, b, c: a),
    ("A|0", lambda a, b, c: a),
    ("1", lambda a, b, c: 1),
])
def test_evaluate_over_truth_table(text, truth):
    print(f"{text} over all eight states of A, B and C (inversion, then xor, then and, then or)")
    expression = arcs.parse_function(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert arcs.evaluate(expression, {"A": a, "B": b, "C": c}) == truth(a, b, c)


@pytest.mark.parametrize("text, error", [
    ("(A", arcs.UnbalancedParenthesis),
    ("A)", arcs.UnbalancedParenthesis),
    ("((A&B)", arcs.UnbalancedParenthesis),
    ("A $ B", arcs.StrayCharacter),
    ("A & 2", arcs.StrayCharacter),
    ("A B", arcs.MisplacedToken),
    ("A&", arcs.MisplacedToken),
    ("", arcs.MisplacedToken),
    ("()", arcs.MisplacedToken),
    ("A&|B", arcs.MisplacedToken),
])
def test_garbled_function(text, error):
    print(f"function {text!r} is refused with {error.__name__}")
    with pytest.raises(error):
        arcs.parse_function(text)
    assert issubclass(error, arcs.FunctionError)


def test_unknown_name():
    print("a function that names a pin which is not an input")
    with pytest.raises(arcs.UnknownName, match="SLEEP"):
        arcs.parse_function("A&!SLEEP", ["A"])
    with pytest.raises(arcs.UnknownName, match="SLEEP"):
        arcs.arc_edges("A&!SLEEP", ["A"], "X")
    with pytest.raises(arcs.UnknownName, match="SLEEP"):
        arcs.evaluate(arcs.parse_function("A&!SLEEP"), {"A": 1})
    with pytest.raises(arcs.UnknownName, match="B"):
        arcs.timing_sense("(A)", ["A"], "B")


@pytest.mark.parametrize("level", [2, -1, 0.5, "1", None])
def test_evaluate_refuses_a_level_that_is_not_a_bit(level):
    print(f"A = {level!r} is not a logic level")
    with pytest.raises(arcs.BadState):
        arcs.evaluate(arcs.parse_function("A"), {"A": level})


@pytest.mark.parametrize("inputs, output", [
    ([], "X"),
    (["A", "A"], "X"),
    (["A", "X"], "X"),
])
def test_bad_input_list(inputs, output):
    print(f"inputs {inputs} with output {output} are refused")
    with pytest.raises(arcs.BadInputs):
        arcs.arc_edges("A", inputs, output)


def test_sense_of_pin_the_output_ignores():
    print("X = A does not depend on B, so A switches X under both levels of B and B has neither arc nor sense")
    assert summary(arcs.arc_edges("A", ["A", "B"], "X")) == [
        ("A", "rise", "rise", {"B": 0}),
        ("A", "rise", "rise", {"B": 1}),
        ("A", "fall", "fall", {"B": 0}),
        ("A", "fall", "fall", {"B": 1}),
    ]
    with pytest.raises(arcs.NoArc):
        arcs.timing_sense("A", ["A", "B"], "B")


def test_slowest_of_two_in_either_order():
    print("side states with delays of 0.100 ns and 0.120 ns, given in both orders")
    fast = ({"B": 1, "C": 0}, table(0.100), table(0.050))
    slow = ({"B": 0, "C": 1}, table(0.120), table(0.060))
    for candidates in ([fast, slow], [slow, fast]):
        chosen = arcs.choose_slowest(candidates)
        assert chosen.side_state == {"B": 0, "C": 1}
        assert chosen.delay == table(0.120).tolist()
        assert chosen.slew == table(0.060).tolist()


def test_slowest_just_past_a_tie():
    print("a delay larger by 1 fs at one point wins that point")
    first = ({"B": 1}, table(0.100), table(0.050))
    delay = table(0.100)
    delay[1, 2] += 1e-6
    second = ({"B": 0}, delay, table(0.070))
    chosen = arcs.choose_slowest([first, second])
    assert chosen.points_won == (5, 1)
    assert chosen.side_state == {"B": 1}
    assert chosen.delay[1][2] == pytest.approx(0.100001, abs=1e-12)
    assert chosen.slew[1][2] == 0.070
    assert chosen.slew[0][0] == 0.050


def test_slowest_point_by_point():
    print("each side state is slowest at some points, and the slew follows the delay")
    first = ({"B": 1, "C": 0}, [[0.30, 0.10], [0.50, 0.70]], [[0.03, 0.01], [0.05, 0.07]])
    second = ({"B": 0, "C": 1}, [[0.20, 0.40], [0.60, 0.65]], [[0.02, 0.04], [0.06, 0.065]])
    for candidates, won in (([first, second], (2, 2)), ([second, first], (2, 2))):
        chosen = arcs.choose_slowest(candidates)
        print(f"  points won {chosen.points_won}, slowest most often {chosen.side_state}")
        assert chosen.delay == [[0.30, 0.40], [0.60, 0.70]]
        assert chosen.slew == [[0.03, 0.04], [0.06, 0.07]]
        assert chosen.points_won == won
        assert chosen.side_state == candidates[0][0]

    third = ({"B": 1, "C": 1}, [[0.35, 0.05], [0.55, 0.60]], [[0.035, 0.005], [0.055, 0.06]])
    for candidates in ([first, second, third], [third, second, first]):
        chosen = arcs.choose_slowest(candidates)
        assert chosen.delay == [[0.35, 0.40], [0.60, 0.70]]
        assert chosen.side_state == {"B": 0, "C": 1}


def test_slowest_of_delays_below_zero():
    print("near a zero crossing the largest delay is the one closest to zero")
    early = ({"A": 1}, [[-0.004]], [[0.02]])
    late = ({"A": 0}, [[-0.001]], [[0.03]])
    for candidates in ([early, late], [late, early]):
        chosen = arcs.choose_slowest(candidates)
        assert chosen.delay == [[-0.001]]
        assert chosen.side_state == {"A": 0}


def test_slowest_tie_goes_to_earlier():
    print("equal delays everywhere: the earlier side state and its slews are written")
    first = ({"B": 1}, table(0.100), table(0.050))
    second = ({"B": 0}, table(0.100), table(0.080))
    chosen = arcs.choose_slowest([first, second])
    assert chosen.side_state == {"B": 1}
    assert chosen.slew == table(0.050).tolist()
    assert chosen.points_won == (6, 0)
    chosen = arcs.choose_slowest([second, first])
    assert chosen.side_state == {"B": 0}
    assert chosen.slew == table(0.080).tolist()


def test_slowest_of_nothing():
    print("an arc edge with no measured side state")
    with pytest.raises(arcs.NoCandidates):
        arcs.choose_slowest([])


@pytest.mark.parametrize("name, candidates", [
    ("delay tables of two side states",
     [({"B": 1}, table(0.1), table(0.1)), ({"B": 0}, table(0.1, 3, 3), table(0.1, 3, 3))]),
    ("delay and slew of one side state", [({"B": 1}, table(0.1), table(0.1, 2, 2))]),
    ("a one-dimensional table", [({"B": 1}, [0.1, 0.2], [0.1, 0.2])]),
    ("a ragged table", [({"B": 1}, [[0.1, 0.2], [0.3]], [[0.1, 0.2], [0.3]])]),
    ("an empty table", [({"B": 1}, [[]], [[]])]),
    ("a table of words", [({"B": 1}, [["fast", "slow"]], [[0.1, 0.2]])]),
])
def test_slowest_of_unequal_shapes(name, candidates):
    print(f"choose_slowest refuses {name}")
    with pytest.raises(arcs.UnequalShapes):
        arcs.choose_slowest(candidates)


def test_slowest_refuses_missing_measurement():
    print("a delay that was not measured (NaN) is refused, never passed over")
    delay = table(0.1)
    delay[0, 1] = np.nan
    with pytest.raises(arcs.NotFinite):
        arcs.choose_slowest([({"B": 1}, table(0.2), table(0.1)), ({"B": 0}, delay, table(0.1))])


def test_slowest_carries_the_energy_of_the_winner():
    print("energy follows the slower side state, with the slower one carrying the smaller energy and the larger")
    for slow_energy, fast_energy in ((0.004, 0.009), (0.009, 0.004)):
        fast = ({"B": 1}, table(0.100), table(0.050), table(fast_energy))
        slow = ({"B": 0}, table(0.120), table(0.060), table(slow_energy))
        for candidates in ([fast, slow], [slow, fast]):
            chosen = arcs.choose_slowest(candidates)
            print(f"  energies {slow_energy} pJ slow, {fast_energy} pJ fast: written {chosen.energy[0][0]} pJ")
            assert chosen.side_state == {"B": 0}
            assert chosen.energy == table(slow_energy).tolist()


def test_slowest_energy_point_by_point():
    print("each side state is slowest at some points, and the energy follows the delay")
    first = ({"B": 1}, [[0.30, 0.10], [0.50, 0.70]], [[0.03, 0.01], [0.05, 0.07]], [[3.0, 1.0], [5.0, 7.0]])
    second = ({"B": 0}, [[0.20, 0.40], [0.60, 0.65]], [[0.02, 0.04], [0.06, 0.065]], [[2.0, 4.0], [6.0, 6.5]])
    for candidates in ([first, second], [second, first]):
        chosen = arcs.choose_slowest(candidates)
        assert chosen.energy == [[3.0, 4.0], [6.0, 7.0]]


def test_slowest_without_energy():
    print("side states measured without energy give no energy table")
    chosen = arcs.choose_slowest([({"B": 1}, table(0.1), table(0.05)), ({"B": 0}, table(0.2), table(0.06))])
    assert chosen.energy is None


@pytest.mark.parametrize("name, candidates", [
    ("an energy table of another shape",
     [({"B": 1}, table(0.1), table(0.1), table(0.01, 3, 3)), ({"B": 0}, table(0.2), table(0.1), table(0.01))]),
    ("an energy table for one side state of two",
     [({"B": 1}, table(0.1), table(0.1), table(0.01)), ({"B": 0}, table(0.2), table(0.1))]),
    ("two energy tables for one side state", [({"B": 1}, table(0.1), table(0.1), table(0.01), table(0.01))]),
    ("an energy table of words", [({"B": 1}, table(0.1), table(0.1), [["low", "high", "high"]] * 2)]),
])
def test_slowest_refuses_garbled_energy(name, candidates):
    print(f"choose_slowest refuses {name}")
    with pytest.raises(arcs.UnequalShapes):
        arcs.choose_slowest(candidates)


def test_slowest_refuses_missing_energy():
    print("an energy that was not measured (NaN) is refused, even where its side state loses")
    energy = table(0.01)
    energy[1, 0] = np.nan
    with pytest.raises(arcs.NotFinite):
        arcs.choose_slowest([({"B": 1}, table(0.2), table(0.1), table(0.01)),
                             ({"B": 0}, table(0.1), table(0.1), energy)])


# side states under which each input toggles and the output stays
EXPECTED_QUIET = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": {"A": [{"SLEEP": 1}], "SLEEP": [{"A": 1}]},
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": {"A": [{"SLEEP": 1}], "SLEEP": [{"A": 0}]},
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": {"A": []},
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": {"A": []},
    "sky130_fd_sc_hd__lpflow_inputiso0n_1": {"A": [{"SLEEP_B": 0}], "SLEEP_B": [{"A": 0}]},
}


@pytest.mark.parametrize("cell", CELLS)
def test_quiet_toggles_of_kit_cell(cell):
    function, inputs, output = CELLS[cell]
    edges = arcs.arc_edges(function, inputs, output)
    for pin, states in EXPECTED_QUIET[cell].items():
        quiet = arcs.quiet_toggles(edges, inputs, pin)
        print(f"{cell} {pin}: output stays under {quiet}")
        assert quiet == {"rise": states, "fall": states}


def test_quiet_toggles_of_three_inputs():
    print("A toggles without moving A&B|C under three of the four states of B and C")
    edges = arcs.arc_edges("A&B|C", ["A", "B", "C"], "X")
    quiet = arcs.quiet_toggles(edges, ["A", "B", "C"], "A")
    assert quiet["rise"] == [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 1}]
    assert quiet["fall"] == quiet["rise"]


def test_quiet_toggles_follow_the_edges_given():
    print("with one edge of A left out of the list, that toggle counts as one that leaves the output alone")
    edges = [edge for edge in arcs.arc_edges("(!A)", ["A"], "Y") if edge.input_edge == "rise"]
    assert arcs.quiet_toggles(edges, ["A"], "A") == {"rise": [], "fall": [{}]}


def test_quiet_toggles_of_unknown_pin():
    print("a related pin that is not an input is refused")
    edges = arcs.arc_edges("(!A)", ["A"], "Y")
    with pytest.raises(arcs.UnknownName):
        arcs.quiet_toggles(edges, ["A"], "Y")


def test_leakage_states_of_two_inputs():
    print("inputiso1p_1: four input states and the kit's when strings")
    states = arcs.leakage_states(["A", "SLEEP"])
    for state, when in states:
        print(f"  {state} when {when}")
    assert [state for state, _ in states] == [
        {"A": 0, "SLEEP": 0}, {"A": 0, "SLEEP": 1}, {"A": 1, "SLEEP": 0}, {"A": 1, "SLEEP": 1},
    ]
    assert [when for _, when in states] == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]


@pytest.mark.parametrize("inputs, kit_when", [
    (["A", "SLEEP"], {"!A&SLEEP", "!A&!SLEEP", "A&SLEEP", "A&!SLEEP"}),
    (["SLEEP_B", "A"], {"!SLEEP_B&A", "!SLEEP_B&!A", "SLEEP_B&A", "SLEEP_B&!A"}),
    (["A"], {"A", "!A"}),
])
def test_leakage_when_strings_as_the_kit_writes_them(inputs, kit_when):
    print(f"when strings of inputs {inputs} against the kit's tt_025C_1v80 Liberty, each true in its own state only")
    states = arcs.leakage_states(inputs)
    assert {when for _, when in states} == kit_when
    for state, when in states:
        condition = arcs.parse_function(when, inputs)
        for other, _ in states:
            assert arcs.evaluate(condition, other) == (other == state)


def test_leakage_states_of_no_input():
    print("a cell without inputs has no leakage states to list")
    with pytest.raises(arcs.BadInputs):
        arcs.leakage_states([])
