"""Delays at the measurement points: the slowest side state"""

import pytest

from opvert.cells import characterize, kit, points
from opvert.cells.arcs import ArcEdge

CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


class QuietSession:
    def run(self, commands):
        return []


class TwoStates(characterize.CellCharacteriser):
    """A characteriser whose A to X rise has two side states with given delays."""

    def __init__(self, delays):
        self.delays = delays
        self.asked = []
        super().__init__(QuietSession(), kit.read_cell(CELL), 1.8, kit.read_conventions(),
                         characterize.read_ranges()[CELL], "klu")

    def arc_groups(self):
        edges = [ArcEdge("A", "X", "rise", "rise", {"SLEEP": level}, {}, {}) for level in (0, 1)]
        return {("A", "rise"): edges}

    def measure(self, transients):
        self.asked += transients
        return [(self.delays[dict(t.side_state)["SLEEP"]], 0.05) for t in transients]


@pytest.mark.parametrize("delays", [(0.120, 0.135), (0.135, 0.120)])
def test_slowest_side_state_is_kept(delays):
    print(f"side-state delays {delays} ns: the larger is the arc edge's delay, in either order")
    runner = TwoStates(delays)
    chosen = points.read_points()
    result = runner.point_delays({"A-X": chosen[CELL, "A-X"]})
    assert result == {"A-X": {"rise": 0.135}}
    assert {(t.slew, t.load) for t in runner.asked} == {(chosen[CELL, "A-X"].slew_ns, chosen[CELL, "A-X"].load_pf)}


def test_arc_without_a_point_fails():
    print("an arc with no measurement point given stops the measurement by name")
    with pytest.raises(characterize.MeasurementFailed, match=f"{CELL} A-X has no measurement point"):
        TwoStates((0.1, 0.1)).point_delays({})
