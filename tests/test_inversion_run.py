"""Inversion sweep runs: limits, refusals and the swept set"""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from opvert import config as configuration
from opvert.inversion import model, run
from opvert.inversion.model import NONE, PEAK, TURNS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = configuration.load(ROOT / "configs" / "tt.toml")
FIRST, SECOND = "sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CELLS = (FIRST, SECOND)
ARCS = {FIRST: ("A-X", "SLEEP-X"), SECOND: ("A-Y",)}
OUTPUTS = {FIRST: "X", SECOND: "Y"}
SUPPLIES = (1.4, 1.95)
TEMPERATURES = model.SWEEP_TEMPERATURES


@pytest.mark.parametrize("supplies", [(1.20,), (1.95,), (1.2001, 1.9499), (1.4, 1.6, 1.8, 1.95)])
def test_supplies_inside_the_range_are_accepted(supplies):
    print(f"check_supplies accepts {' '.join(f'{v:g}' for v in supplies)} V")
    run.check_supplies(supplies)


@pytest.mark.parametrize("supplies, bad", [((1.1999,), "1.1999"), ((1.9501,), "1.9501"), ((1.4, 1.9501), "1.9501"),
                                           ((1.1999, 1.4), "1.1999")])
def test_supplies_past_the_range_are_refused(supplies, bad):
    print(f"check_supplies refuses {' '.join(f'{v:g}' for v in supplies)} V, naming {bad} V")
    with pytest.raises(run.SweepRunError, match=re.escape(f"supply {bad} V lies outside 1.20 V to 1.95 V")):
        run.check_supplies(supplies)


def test_no_supply_is_refused():
    print("check_supplies refuses an empty supply list")
    with pytest.raises(run.SweepRunError, match="name at least one supply"):
        run.check_supplies(())


@pytest.mark.parametrize("temperatures", [(-40.1,), (125.1,), (-55.0, 150.0), ()])
def test_temperatures_outside_the_range_are_extrapolations(temperatures):
    print(f"check_extrapolated accepts {' '.join(f'{t:g}' for t in temperatures) or 'nothing'} C")
    run.check_extrapolated(temperatures)


@pytest.mark.parametrize("temperatures, bad", [((-40.0,), "-40"), ((125.0,), "125"), ((-55.0, 25.0), "25"),
                                               ((124.9, 150.0), "124.9")])
def test_temperatures_inside_the_range_are_no_extrapolation(temperatures, bad):
    print(f"check_extrapolated refuses {' '.join(f'{t:g}' for t in temperatures)} C, naming {bad} C")
    with pytest.raises(run.SweepRunError, match=re.escape(f"{bad} C lies inside -40 C to 125 C, so it is no "
                                                          "extrapolation")):
        run.check_extrapolated(temperatures)


def test_nan_is_no_extrapolation():
    print("check_extrapolated refuses a nan temperature")
    with pytest.raises(run.SweepRunError):
        run.check_extrapolated((float("nan"),))


def refuse(*details, **keywords):
    raise AssertionError("an extraction, session or worker pool started")


@pytest.mark.parametrize("keywords, words", [
    ({"supplies": (1.8, 1.96)}, "supply 1.96 V lies outside 1.20 V to 1.95 V"),
    ({"supplies": (1.19,)}, "supply 1.19 V lies outside 1.20 V to 1.95 V"),
    ({"supplies": ()}, "name at least one supply"),
    ({"supplies": (1.8,), "extrapolated": (125.0,)}, "125 C lies inside -40 C to 125 C"),
    ({"supplies": (1.8,), "extra_temperatures": (130.0,)}, "a swept temperature lies outside -40 C to 125 C"),
    ({"supplies": (1.8,), "cells": ("nocell",)}, "nocell"),
], ids=["supply above", "supply below", "no supply", "extrapolation inside", "swept temperature outside",
        "unknown cell"])
def test_measure_is_refused_before_any_simulation(tmp_path, no_build_run, keywords, words):
    print(f"inversion measure with {keywords}: refused before any extraction or simulation")
    with pytest.raises(Exception, match=re.escape(words)) as refusal:
        run.measure(CONFIG, tmp_path, jobs=1, out=lambda text: None, **keywords)
    assert not isinstance(refusal.value, AssertionError)
    assert not any(tmp_path.iterdir())


def made_up_delay(cell, arc, edge, vdd, temperature):
    # make up a delay in ps: slower cold on rise, slower hot on fall at 1.4 V, and a peak at 60 C on fall at 1.95 V
    base = 100.0 + 10.0 * CELLS.index(cell) + len(arc) + 20.0 * (1.95 - vdd)
    if edge == "rise":
        return base - 0.02 * temperature
    if vdd == 1.95:
        return base + 50.0 - 0.001 * (temperature - 60.0) ** 2
    return base + 50.0 + 0.02 * temperature


def task(cell):
    # build a task with only what sweep_set reads
    chosen = {arc: SimpleNamespace(slew_ns=0.15, load_pf=0.01 * (k + 1)) for k, arc in enumerate(ARCS[cell])}
    return SimpleNamespace(cell=cell, netlist=f"extracted/{cell}.spice", points=chosen,
                           kit_cell=SimpleNamespace(outputs=[SimpleNamespace(name=OUTPUTS[cell])]))


def outcome(cell, supplies=SUPPLIES, extrapolated=()):
    # record one cell's process, each arc edge given fall first
    records = {}
    for vdd in supplies:
        keys = [(arc, edge) for arc in ARCS[cell] for edge in ("fall", "rise")]
        records[vdd] = {
            "delays": {key: [made_up_delay(cell, *key, vdd, t) for t in TEMPERATURES] for key in keys},
            "repeatability": {key: 0.1 * (2 if vdd == 1.95 else 1) for key in keys},
            "extrapolated": {t: {key: made_up_delay(cell, *key, vdd, t) for key in keys} for t in extrapolated},
        }
    return {"task": task(cell), "records": records, "cpu": 1.0 + CELLS.index(cell), "wall": 1.0, "error": None}


def swept(order="in order", supplies=SUPPLIES, extrapolated=()):
    outcomes = [outcome(cell, supplies, extrapolated) for cell in CELLS]
    if order == "reversed":
        outcomes.reverse()
    tasks = [item["task"] for item in outcomes]
    return run.sweep_set(CONFIG, CELLS, tasks, outcomes, supplies, TEMPERATURES, "configs/tt.toml")


@pytest.mark.parametrize("order", ["in order", "reversed"])
def test_sweep_set_keeps_the_cell_order_and_rise_before_fall(order):
    print(f"sweep_set of two cells finishing {order}: the cell list's order, arcs in point order, rise before fall")
    result = swept(order)
    assert list(result.delays) == [(cell, arc, edge) for cell in CELLS for arc in ARCS[cell]
                                   for edge in ("rise", "fall")]
    assert list(result.points) == [(cell, arc) for cell in CELLS for arc in ARCS[cell]]
    assert result.points[FIRST, "SLEEP-X"] == (0.15, 0.02)
    assert list(result.netlists) == list(CELLS) and result.outputs == OUTPUTS
    assert result.cpu == {FIRST: 1.0, SECOND: 2.0}
    assert (result.name, result.vdd, result.supplies, result.temperatures) == ("tt", 1.8, SUPPLIES, TEMPERATURES)


@pytest.mark.parametrize("order", ["in order", "reversed"])
def test_sweep_set_keeps_each_supply_its_own_values(order):
    print(f"sweep_set with supplies {order}: every arc edge's delays and repeatability under their own supply")
    supplies = SUPPLIES if order == "in order" else SUPPLIES[::-1]
    result = swept(supplies=supplies)
    for (cell, arc, edge), by_supply in result.delays.items():
        assert list(by_supply) == list(supplies)
        for vdd in supplies:
            assert by_supply[vdd] == tuple(made_up_delay(cell, arc, edge, vdd, t) for t in TEMPERATURES)
        assert result.repeatability[cell, arc, edge] == {1.4: 0.1, 1.95: 0.2}
    assert result.delays[FIRST, "A-X", "rise"][1.4] != result.delays[FIRST, "A-X", "rise"][1.95]


def test_sweep_set_keeps_extrapolated_delays_apart():
    print("sweep_set with -55 C and 150 C swept as extrapolations: kept by supply and temperature, out of the sweep")
    result = swept(extrapolated=(-55.0, 150.0))
    for (cell, arc, edge), by_supply in result.extrapolated.items():
        assert by_supply == {vdd: {t: made_up_delay(cell, arc, edge, vdd, t) for t in (-55.0, 150.0)}
                             for vdd in SUPPLIES}
    assert all(len(values) == len(TEMPERATURES) for by_supply in result.delays.values()
               for values in by_supply.values())


def test_sweep_set_without_an_arc_edge_is_refused():
    print("sweep_set whose processes measured no arc edge: SweepRunError")
    outcomes = [outcome(cell) for cell in CELLS]
    for item in outcomes:
        for record in item["records"].values():
            record["delays"], record["repeatability"] = {}, {}
    with pytest.raises(run.SweepRunError, match="the sweep of tt measured no arc edge"):
        run.sweep_set(CONFIG, CELLS, [item["task"] for item in outcomes], outcomes, SUPPLIES, TEMPERATURES, "x")


@pytest.mark.parametrize("asked", [(-40.0, 125.0), (125.0, -40.0), (60.0,)])
def test_delays_at_reads_the_asked_temperatures(asked):
    print(f"delays_at {' '.join(f'{t:g}' for t in asked)} C at 1.4 V and 1.95 V: each value from its own "
          "temperature and supply")
    result = swept()
    key = (FIRST, "A-X", "fall")
    for vdd in SUPPLIES:
        assert result.delays_at(key, vdd, asked) == tuple(made_up_delay(*key, vdd, t) for t in asked)


def test_detections_follow_each_supply():
    print("detections: fall slower hot at 1.4 V and a peak at 60 C at 1.95 V, rise slower cold at both")
    result = swept()
    found = result.detections()
    assert set(found) == {(key, vdd) for key in result.delays for vdd in SUPPLIES}
    for (cell, arc, edge), vdd in found:
        detection = found[(cell, arc, edge), vdd]
        if edge == "rise":
            assert (detection.kind, detection.slope, detection.worst_celsius) == (NONE, -1, -40.0)
        elif vdd == 1.4:
            assert (detection.kind, detection.slope, detection.worst_celsius) == (NONE, 1, 125.0)
        else:
            assert detection.kind == TURNS and [turn.kind for turn in detection.turns] == [PEAK]
            assert detection.turns[0].celsius == pytest.approx(60.0)
            assert detection.worst_celsius == pytest.approx(60.0)
        assert detection.worst_resolved
        assert detection.threshold_ps == pytest.approx(model.THRESHOLD_FACTOR * (0.2 if vdd == 1.95 else 0.1))


def test_detections_at_chosen_supplies_only():
    print("detections at 1.95 V only: no result at 1.4 V")
    found = swept().detections((1.95,))
    assert {vdd for _, vdd in found} == {1.95}
