"""Largest load of each cell"""

import numpy as np

from opvert.cells import characterize, latch
from opvert.cells.session import NgspiceSession

TRANSITION_LIMIT_NS = 1.5
SWEEP_LOADS_PF = np.geomspace(0.02, 3.0, 30)


class RangeSearchError(characterize.CharacterisationError):
    """No load of the sweep brings the output transition to the limit."""


def transition_load(loads, transitions, limit=TRANSITION_LIMIT_NS):
    loads = np.asarray(loads, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if loads.ndim != 1 or loads.shape != transitions.shape or len(loads) < 2:
        raise RangeSearchError("the load sweep and its transitions must be equal lists of two or more values")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(transitions))):
        raise RangeSearchError("the load sweep holds a value that is not finite")
    above = np.nonzero(transitions >= limit)[0]
    if len(above) == 0 or above[0] == 0:
        raise RangeSearchError(f"the output transition does not cross {limit} ns inside the sweep "
                               f"({transitions[0]:.3g} ns to {transitions[-1]:.3g} ns)")

    # interpolate on a logarithmic load axis
    k = above[0]
    share = (limit - transitions[k - 1]) / (transitions[k] - transitions[k - 1])
    return float(np.exp(np.log(loads[k - 1]) + share * (np.log(loads[k]) - np.log(loads[k - 1]))))


def largest_load(config, corner, kit_cell, cell_range, conventions, run_dir):
    options = characterize.cell_options(config.options, corner.vdd)
    deck = characterize.cell_deck(kit_cell, f"build/extracted/{kit_cell.name}.spice", config.models_line(), options,
                                  corner.vdd)

    # sweep the load at the sharpest input edge for every arc edge
    with NgspiceSession(deck, run_dir, "range") as session:
        runner = latch.characteriser_for(kit_cell)(session, kit_cell, corner.vdd, conventions, cell_range, options)
        runner.set_temperature(corner.temperature)
        curves = []
        for edge in runner.edges:
            side = tuple(sorted(edge.side_state.items()))
            jobs = [characterize.Transient(edge.related_pin, edge.input_edge, edge.output_edge, side,
                                           cell_range.min_slew, load) for load in SWEEP_LOADS_PF]
            curves.append([slew for _, slew in runner.measure(jobs)])
    return transition_load(SWEEP_LOADS_PF, slowest_transitions(curves))


def slowest_transitions(curves):
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 2 or curves.shape[0] == 0:
        raise RangeSearchError("no output transition curve was measured")
    return curves.max(axis=0)
