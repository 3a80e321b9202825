"""Comparison of two result sets"""

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from opvert.devices import fit
from opvert.inversion import compare as inversion

PARAMETERS = ("vth", "ss", "slope_factor", "mu0", "theta")
TERMS = ("p300", "a1", "a2")
CURVE_CELSIUS = (-40.0, 27.0, 125.0)
BOUNDS_FILE = Path(__file__).parent / "bounds.toml"
BOUND_KINDS = ("p300", "curve", "terms")
CELL_BOUNDS = ("arc_delay", "turn_temperature")


class CompareError(ValueError):
    """A result set or bound that cannot be compared."""


class MeasurementPointsDiffer(CompareError):
    """Two result sets were measured at different points, supplies or temperatures."""


@dataclass(frozen=True)
class ResultSet:
    name: str
    source: str
    devices: dict
    vdd: float
    fit_temperatures: tuple
    unseen_temperatures: tuple

    def quantities(self):
        return {(label, parameter) for label, fits in self.devices.items() for parameter in fits}


@dataclass(frozen=True)
class CellResultSet:
    name: str
    source: str
    vdd: float
    temperatures: tuple
    points: dict
    delays: dict
    supplies: tuple = ()
    turns: dict = dataclasses.field(default_factory=dict)


@dataclass(frozen=True)
class CellBound:
    relative_pct: float
    floor_ps: float
    unit: str
    reason: str

    def limit(self, a, b):
        return max(self.relative_pct / 100 * (abs(a) + abs(b)) / 2, self.floor_ps)


@dataclass(frozen=True)
class TurnBound:
    kelvin: float
    reason: str


@dataclass(frozen=True)
class Move:
    device: str
    parameter: str
    quantity: str
    value_a: float | None
    value_b: float | None
    bound: float | None
    unit: str
    why: str

    def excess(self):
        if self.bound is None or self.value_a is None or self.value_b is None:
            return math.inf
        return abs(self.value_b - self.value_a) / self.bound if self.bound > 0 else math.inf


@dataclass(frozen=True)
class Bound:
    parameter: str
    kind: str
    absolute: float | None
    relative: float | None
    standard_errors: float | None
    floor: float | None
    unit: str
    reason: str


def positive_number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise CompareError(f"{where} must be a positive number")
    return float(value)


def read_bound(parameter, kind, entry, where):
    if not isinstance(entry, dict):
        raise CompareError(f"{where} is not a table")
    allowed = {"absolute", "relative", "standard_errors", "floor", "unit", "reason"}
    unknown = sorted(set(entry) - allowed)
    if unknown:
        raise CompareError(f"{where}: unknown key {', '.join(unknown)}")
    reason = entry.get("reason")
    if not isinstance(reason, str) or len(reason.split()) < 5:
        raise CompareError(f"{where} has no written reason")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise CompareError(f"{where}: unit must be text")

    # fixed bounds for P300 and the curve, standard errors with a floor for a1 and a2
    if kind == "terms":
        if "absolute" in entry or "relative" in entry:
            raise CompareError(f"{where}: a1 and a2 take standard_errors and floor, not a fixed bound")
        return Bound(parameter, kind, None, None,
                     positive_number(entry.get("standard_errors"), f"{where} standard_errors"),
                     positive_number(entry.get("floor"), f"{where} floor"), unit, reason)
    if "standard_errors" in entry or "floor" in entry:
        raise CompareError(f"{where}: {kind} takes a fixed bound, not standard errors")
    if ("absolute" in entry) == ("relative" in entry):
        raise CompareError(f"{where} needs exactly one of absolute and relative")
    if "absolute" in entry:
        return Bound(parameter, kind, positive_number(entry["absolute"], f"{where} absolute"), None,
                     None, None, unit, reason)
    return Bound(parameter, kind, None, positive_number(entry["relative"], f"{where} relative"),
                 None, None, unit, reason)


def read_bounds_file(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"bounds file {path} does not exist")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: not valid TOML ({error})") from None


def load_bounds(path=BOUNDS_FILE):
    path, data = read_bounds_file(path)

    # one entry for every parameter and kind, and nothing else
    unknown = sorted(set(data) - set(PARAMETERS) - set(CELL_BOUNDS))
    if unknown:
        raise CompareError(f"{path}: unknown parameter {', '.join(unknown)}")
    bounds = {}
    for parameter in PARAMETERS:
        kinds = data.get(parameter)
        if not isinstance(kinds, dict):
            raise CompareError(f"{path}: no bounds for {parameter}")
        extra = sorted(set(kinds) - set(BOUND_KINDS))
        if extra:
            raise CompareError(f"{path}: unknown kind {parameter}.{', '.join(extra)}")
        for kind in BOUND_KINDS:
            if kind not in kinds:
                raise CompareError(f"{path}: no bound for {parameter}.{kind}")
            bounds[parameter, kind] = read_bound(parameter, kind, kinds[kind], f"{path} {parameter}.{kind}")
    return bounds


def cell_entry(path, name, keys, unit):
    path, data = read_bounds_file(path)
    entry = data.get(name)

    # the entry's own keys, its unit and a written reason
    where = f"{path} {name}"
    if not isinstance(entry, dict):
        raise CompareError(f"{path}: no bound for {name}")
    unknown = sorted(set(entry) - {*keys, "unit", "reason"})
    if unknown:
        raise CompareError(f"{where}: unknown key {', '.join(unknown)}")
    reason = entry.get("reason")
    if not isinstance(reason, str) or len(reason.split()) < 5:
        raise CompareError(f"{where} has no written reason")
    if entry.get("unit") != unit:
        raise CompareError(f"{where}: unit must be {unit}")
    return entry, where, reason


def load_cell_bounds(path=BOUNDS_FILE):
    # a percentage with a floor in ps
    entry, where, reason = cell_entry(path, "arc_delay", ("relative_pct", "floor_ps"), "ps")
    return CellBound(positive_number(entry.get("relative_pct"), f"{where} relative_pct"),
                     positive_number(entry.get("floor_ps"), f"{where} floor_ps"), "ps", reason)


def load_turn_bound(path=BOUNDS_FILE):
    # a temperature difference in K
    entry, where, reason = cell_entry(path, "turn_temperature", ("kelvin",), "K")
    return TurnBound(positive_number(entry.get("kelvin"), f"{where} kelvin"), reason)


def fixed_limit(bound, a, b):
    if bound.absolute is not None:
        return bound.absolute
    return bound.relative * (abs(a) + abs(b)) / 2


def curve_values(result):
    return {celsius: float(fit.evaluate(result, celsius)) for celsius in CURVE_CELSIUS}


def compare_fits(label, parameter, a, b, bounds):
    moves = []

    # a fit present on one side only changes kind
    if a is None or b is None:
        if a is None and b is None:
            return moves
        side = "A" if a is None else "B"
        return [Move(label, parameter, "fit", a.p300 if a else None, b.p300 if b else None, None,
                     bounds[parameter, "p300"].unit, f"no fit in {side}")]

    # P300 and the curve against fixed bounds
    checks = [("p300", a.p300, b.p300, bounds[parameter, "p300"])]
    curve_a, curve_b = curve_values(a), curve_values(b)
    for celsius in CURVE_CELSIUS:
        checks.append((f"curve at {celsius:g} C", curve_a[celsius], curve_b[celsius], bounds[parameter, "curve"]))
    for quantity, value_a, value_b, bound in checks:
        limit = fixed_limit(bound, value_a, value_b)
        if abs(value_b - value_a) > limit:
            moves.append(Move(label, parameter, quantity, value_a, value_b, limit, bound.unit, "beyond its bound"))

    # a1 and a2 against combined standard errors with a floor
    terms = bounds[parameter, "terms"]
    for quantity in ("a1", "a2"):
        value_a, value_b = getattr(a, quantity), getattr(b, quantity)
        combined = math.hypot(getattr(a, f"{quantity}_se"), getattr(b, f"{quantity}_se"))
        limit = max(terms.standard_errors * combined, terms.floor)
        if abs(value_b - value_a) > limit:
            moves.append(Move(label, parameter, quantity, value_a, value_b, limit, terms.unit, "beyond its bound"))
    return moves


def temperatures_text(temperatures):
    return " ".join(f"{t:g}" for t in temperatures)


def same_temperatures(a, b):
    # the order of fit or unseen temperatures does not change the fit or the replay
    a, b = sorted(a), sorted(b)
    return len(a) == len(b) and same_point(a, b)


def check_conditions(a, b):
    # refuse two device sets measured at different supplies, fit or unseen temperatures
    where = f"{a.source} and {b.source}"
    if not math.isclose(a.vdd, b.vdd, rel_tol=1e-6):
        raise MeasurementPointsDiffer(f"{where} were measured at {a.vdd:g} V and {b.vdd:g} V")
    for kind in ("fit", "unseen"):
        first, second = getattr(a, f"{kind}_temperatures"), getattr(b, f"{kind}_temperatures")
        if not same_temperatures(first, second):
            raise MeasurementPointsDiffer(f"{where} were measured at {kind} temperatures "
                                          f"{temperatures_text(first)} C and {temperatures_text(second)} C")


def compare(a, b, bounds):
    check_conditions(a, b)
    moves = []
    for label in sorted(set(a.devices) | set(b.devices)):
        # a device on one side only moves every parameter
        if label not in a.devices or label not in b.devices:
            side = "A" if label not in a.devices else "B"
            for parameter in PARAMETERS:
                moves.append(Move(label, parameter, "device", None, None, None,
                                  bounds[parameter, "p300"].unit, f"device missing in {side}"))
            continue
        fits_a, fits_b = a.devices[label], b.devices[label]
        for parameter in PARAMETERS:
            if parameter not in fits_a or parameter not in fits_b:
                side = "A" if parameter not in fits_a else "B"
                moves.append(Move(label, parameter, "fit", None, None, None,
                                  bounds[parameter, "p300"].unit, f"parameter missing in {side}"))
                continue
            moves += compare_fits(label, parameter, fits_a[parameter], fits_b[parameter], bounds)

    # worst first, then by name
    return sorted(moves, key=lambda move: (-move.excess(), move.device, move.parameter, move.quantity))


def same_point(a, b):
    return all(math.isclose(x, y, rel_tol=1e-6) for x, y in zip(a, b))


def check_points(a, b):
    # refuse two sets measured at different supplies, temperatures or points
    where = f"{a.source} and {b.source}"
    if not math.isclose(a.vdd, b.vdd, rel_tol=1e-6):
        raise MeasurementPointsDiffer(f"{where} were measured at {a.vdd:g} V and {b.vdd:g} V")
    if len(a.temperatures) != len(b.temperatures) or not same_point(a.temperatures, b.temperatures):
        raise MeasurementPointsDiffer(f"{where} were measured at temperatures "
                                      f"{temperatures_text(a.temperatures)} C and "
                                      f"{temperatures_text(b.temperatures)} C")
    for key in sorted(set(a.points) & set(b.points)):
        if not same_point(a.points[key], b.points[key]):
            (slew_a, load_a), (slew_b, load_b) = a.points[key], b.points[key]
            raise MeasurementPointsDiffer(
                f"{where} measured {key[0]} {key[1]} at different points ({slew_a:g} ns, {load_a:g} pF "
                f"and {slew_b:g} ns, {load_b:g} pF)")


def check_supplies(stored, supplies):
    # refuse inversion results stored at other supplies than those a run will sweep
    if len(stored.supplies) != len(supplies) or not same_point(stored.supplies, supplies):
        raise MeasurementPointsDiffer(f"{stored.source} holds inversion results at "
                                      f"{' '.join(f'{v:g}' for v in stored.supplies) or 'no supply'} V, "
                                      f"not at the {' '.join(f'{v:g}' for v in supplies)} V that the run sweeps")


def compare_cells(a, b, bound, turn_bound=None):
    check_points(a, b)
    moves = turn_moves(a, b, turn_bound) if a.turns or b.turns else []
    for key in sorted(set(a.delays) | set(b.delays)):
        cell, arc, edge = key

        # an arc edge on one side only moves
        if key not in a.delays or key not in b.delays:
            side = "A" if key not in a.delays else "B"
            moves.append(Move(cell, f"{arc} {edge}", "arc edge", None, None, None, bound.unit,
                              f"arc edge missing in {side}"))
            continue

        # each delay against a percentage with a floor
        for celsius, value_a, value_b in zip(a.temperatures, a.delays[key], b.delays[key]):
            limit = bound.limit(value_a, value_b)
            if abs(value_b - value_a) > limit:
                moves.append(Move(cell, f"{arc} {edge}", f"delay at {celsius:g} C", value_a, value_b, limit,
                                  bound.unit, "beyond its bound"))
    return sorted(moves, key=lambda move: (-move.excess(), move.device, move.parameter, move.quantity))


def turn_moves(a, b, bound):
    # refuse inversion results at other supplies, then count every move of kind or temperature
    if bound is None:
        raise CompareError("no bound for turn temperatures was given")
    if len(a.supplies) != len(b.supplies) or not same_point(a.supplies, b.supplies):
        raise MeasurementPointsDiffer(f"{a.source} and {b.source} hold inversion results at supplies "
                                      f"{' '.join(f'{v:g}' for v in a.supplies) or 'none'} V and "
                                      f"{' '.join(f'{v:g}' for v in b.supplies) or 'none'} V")
    moves = []
    for key in sorted(set(a.turns) | set(b.turns)):
        cell, arc, edge = key
        if key not in a.turns or key not in b.turns:
            side = "A" if key not in a.turns else "B"
            moves.append(Move(cell, f"{arc} {edge}", "inversion", None, None, None, "K",
                              f"inversion results missing in {side}"))
            continue
        for vdd, summary_a, summary_b in zip(a.supplies, a.turns[key], b.turns[key]):
            for reason in inversion.summary_moves(summary_a, summary_b, bound.kelvin):
                moves.append(Move(cell, f"{arc} {edge}", f"inversion at {vdd:g} V", None, None, None, "K", reason))
    return moves


def from_watch(result, source):
    devices = {item.device.label: {p: item.fits[p] for p in PARAMETERS} for item in result.devices}
    return dataclasses.replace(planned(result.config, source), devices=devices)


def planned(config, source, cell_temperatures=None):
    # the conditions a configuration will be measured at, known before any run, with no result yet
    if cell_temperatures is not None:
        return CellResultSet(config.name, source, config.vdd, tuple(float(t) for t in cell_temperatures), {}, {})
    return ResultSet(config.name, source, {}, config.vdd, tuple(float(t) for t in config.fit_temperatures),
                     tuple(float(t) for t in config.unseen_temperatures))


def format_value(value):
    return "none" if value is None else f"{value:.6g}"


def format_move(move):
    if move.bound is None:
        return f"{move.device} {move.parameter} {move.quantity}: {move.why}"
    unit = f" {move.unit}" if move.unit else ""
    return (f"{move.device} {move.parameter} {move.quantity}: A {format_value(move.value_a)}, "
            f"B {format_value(move.value_b)}, moved {abs(move.value_b - move.value_a):.4g}{unit}, "
            f"bound {move.bound:.4g}{unit}")

