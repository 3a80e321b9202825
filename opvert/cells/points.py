"""Measurement points"""

import math
from dataclasses import dataclass
from pathlib import Path

from opvert.config import ConfigError, read_toml
from opvert.cells import arcs
from opvert.devices import geometries

PACKAGE = Path(__file__).resolve().parent.parent
POINTS_FILE = PACKAGE / "measurement_points.toml"
KEYS = {"cell", "arc", "slew_ns", "load_pf", "reason"}


class PointError(ConfigError):
    """The measurement points file is missing, garbled or does not match the cells."""


@dataclass(frozen=True)
class MeasurementPoint:
    cell: str
    arc: str
    slew_ns: float
    load_pf: float
    reason: str

    @property
    def related_pin(self):
        return self.arc.split("-")[0]


def arc_names(kit_cell):
    output = kit_cell.outputs[0].name
    if kit_cell.latch is not None:
        related = [kit_cell.latch.data_in, kit_cell.latch.enable]
    else:
        inputs = [pin.name for pin in kit_cell.inputs]
        edges = arcs.arc_edges(kit_cell.outputs[0].function, inputs, output)
        related = list(dict.fromkeys(edge.related_pin for edge in edges))
    return [f"{pin}-{output}" for pin in related]


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PointError(f"{where} must be a positive number")
    return float(value)


def read_points(path=POINTS_FILE, watched=None):
    path = Path(path)
    watched = watched or geometries.read_cells()
    entries = read_toml(path, PointError).get("point")
    if not isinstance(entries, list) or not entries:
        raise PointError(f"{path} holds no [[point]] table")

    # read each point with its reason
    points = {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise PointError(f"{path}: point {number} is not a table")
        where = f"{path}: point {number} ({entry.get('cell', 'no cell')} {entry.get('arc', 'no arc')})"
        if set(entry) != KEYS:
            raise PointError(f"{where} must hold exactly {', '.join(sorted(KEYS))}")
        if not all(isinstance(entry[key], str) and entry[key].strip() for key in ("cell", "arc", "reason")):
            raise PointError(f"{where}: cell, arc and reason must be text")
        if entry["cell"] not in watched:
            raise PointError(f"{where} names a cell that is not watched")
        key = (entry["cell"], entry["arc"])
        if key in points:
            raise PointError(f"{where} gives {entry['cell']} {entry['arc']} a second point")
        points[key] = MeasurementPoint(entry["cell"], entry["arc"], positive(entry["slew_ns"], f"{where} slew_ns"),
                                       positive(entry["load_pf"], f"{where} load_pf"), entry["reason"].strip())
    return points


def cell_points(points, kit_cells, ranges, path=POINTS_FILE):
    # every arc of every cell has one point inside the cell's range, and no point names anything else
    chosen = {}
    for cell, kit_cell in kit_cells.items():
        cell_range = ranges[cell]
        chosen[cell] = {}
        for arc in arc_names(kit_cell):
            point = points.get((cell, arc))
            if point is None:
                raise PointError(f"{path} gives no measurement point for {cell} {arc}")
            if not cell_range.min_slew <= point.slew_ns <= cell_range.max_slew:
                raise PointError(f"{path}: {cell} {arc} slew {point.slew_ns:g} ns lies outside the cell's "
                                 f"{cell_range.min_slew:g} ns to {cell_range.max_slew:g} ns")
            if not cell_range.min_load <= point.load_pf <= cell_range.max_load:
                raise PointError(f"{path}: {cell} {arc} load {point.load_pf:g} pF lies outside the cell's "
                                 f"{cell_range.min_load:g} pF to {cell_range.max_load:g} pF")
            chosen[cell][arc] = point
    unknown = sorted(f"{cell} {arc}" for cell, arc in points if cell in chosen and arc not in chosen[cell])
    if unknown:
        raise PointError(f"{path} gives a point for {unknown[0]}, which is not an arc of the cell")
    return chosen
