"""Liberty writer and reader"""

import math
from bisect import bisect_right
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from opvert.cells import arcs
from opvert.cells.corners import Corner, parse_corner
from opvert.cells.model import Constraint, Curve, KitCornerHeader, Leakage, OperatingConditions, Table

KIT_PREFIX = "sky130_fd_sc_hd__"
POWER_TYPES = ("primary_power", "backup_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
DELAY_OF_POWER = {"rise_power": "cell_rise", "fall_power": "cell_fall"}
OPPOSITE_POWER = {"rise_power": "fall_power", "fall_power": "rise_power"}
THRESHOLDS = tuple(
    f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
)
PACKAGE_UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1v",
    "leakage_power_unit": "1nw",
}
WAVEFORM_TEMPLATE = "driver_waveform_template"
WAVEFORM_VOLTAGES = (0.0, 0.5, 1.0)
INDENT = "    "


class LibertyError(ValueError):
    """A cell model cannot be written as Liberty, or a written file cannot be read back."""


class BadTable(LibertyError):
    """A table's values do not match its index, or an index is too short."""


class UnorderedIndex(LibertyError):
    """A table index is not strictly increasing."""


class NotFinite(LibertyError):
    """A value to be written is NaN or infinite."""


class NegativeSlew(LibertyError):
    """A transition value or an input slew index is below zero."""


class NegativeLoad(LibertyError):
    """An output load index is below zero."""


class UnknownArcPin(LibertyError):
    """An arc starts at a pin that is not an input, or ends at one that is not an output."""


class NoMaxCapacitance(LibertyError):
    """An output pin has no max_capacitance."""


class NoCapacitance(LibertyError):
    """An input pin has no measured capacitance, or a negative one."""


class NoLeakage(LibertyError):
    """A cell has no measured leakage state."""


class UnknownPgType(LibertyError):
    """A pg_pin type is neither a power nor a ground type."""


class UnknownVoltageName(LibertyError):
    """A pg_pin names a voltage that the library's voltage_map does not hold."""


class ConflictingVoltage(LibertyError):
    """One voltage name stands for a supply in one pg_pin and for ground in another."""


class WrongConvention(LibertyError):
    """The conventions use units or thresholds that the package does not write."""


class UnknownWaveform(LibertyError):
    """A cell names a driver waveform that the library does not define."""


class UnknownPowerPin(LibertyError):
    """An internal power group is related to a pin that is not a power pg_pin of the cell."""


class BadConstraint(LibertyError):
    """A setup, hold or pulse-width group names an unknown pin, type or table, or holds an impossible value."""


class BadLatch(LibertyError):
    """A latch group names pins that are not the cell's inputs, or its output function is not the latch state."""


class UnreadLibrary(LibertyError):
    """A Liberty file is missing, garbled or lacks a group or attribute the reader needs."""


def corner_header(corner, kit_cell_list):
    if not isinstance(corner, Corner):
        corner = parse_corner(corner)

    # map each voltage name to the supply or ground
    voltage_map = {}
    for cell in kit_cell_list:
        for pg_pin in cell.pg_pins:
            if pg_pin.pg_type in POWER_TYPES:
                voltage = corner.vdd
            elif pg_pin.pg_type in GROUND_TYPES:
                voltage = 0.0
            else:
                raise UnknownPgType(f"{cell.name} pg_pin {pg_pin.name} has pg_type {pg_pin.pg_type!r}")
            if voltage_map.setdefault(pg_pin.voltage_name, voltage) != voltage:
                raise ConflictingVoltage(f"{cell.name} uses voltage {pg_pin.voltage_name} both as power and as ground")
    if not voltage_map:
        raise LibertyError(f"no pg_pin gives {corner.name} a voltage_map")

    conditions = OperatingConditions(corner.name, 1.0, corner.temperature, corner.vdd)
    return KitCornerHeader(corner.name, 1.0, corner.temperature, corner.vdd, voltage_map, conditions)


def library_name(cells, corner_name):
    names = []
    for cell in cells:
        name = cell if isinstance(cell, str) else getattr(cell, "kit", cell).name
        names.append(name.removeprefix(KIT_PREFIX))
    if not names:
        raise LibertyError("a library needs at least one cell")
    return "opvert_" + "_".join(names) + "_" + corner_name


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise NotFinite(f"{value} cannot be written")
    return f"{value:.10g}"


def quoted(text):
    return f'"{text}"'


def boolean(value):
    return quoted("true" if value else "false")


def number_list(values):
    return quoted(", ".join(number(value) for value in values))


def template_name(table):
    return f"del_1_{len(table.index_1)}_{len(table.index_2)}"


def check_index(index, axis, where):
    if len(index) < 2:
        raise BadTable(f"{where}: {axis} holds {len(index)} points, a table needs at least two")
    for value in index:
        if not math.isfinite(float(value)):
            raise NotFinite(f"{where}: {axis} holds {value}")
    for lower, upper in zip(index, index[1:]):
        if not float(upper) > float(lower):
            raise UnorderedIndex(f"{where}: {axis} is not strictly increasing at {lower}, {upper}")


def check_table(table, name, where):
    where = f"{where} {name}"

    # check both axes and the shape of the values
    check_index(table.index_1, "index_1", where)
    check_index(table.index_2, "index_2", where)
    if len(table.values) != len(table.index_1):
        raise BadTable(f"{where}: {len(table.values)} rows of values for {len(table.index_1)} points of index_1")
    for row in table.values:
        if len(row) != len(table.index_2):
            raise BadTable(f"{where}: a row of {len(row)} values for {len(table.index_2)} points of index_2")

    # refuse values that no measurement gives
    for row in table.values:
        for value in row:
            if not math.isfinite(float(value)):
                raise NotFinite(f"{where}: a value is {value}")
            if name in TRANSITION_TABLES and float(value) < 0:
                raise NegativeSlew(f"{where}: transition {value} ns is negative")
    if float(table.index_1[0]) < 0:
        raise NegativeSlew(f"{where}: input slew {table.index_1[0]} ns is negative")
    if float(table.index_2[0]) < 0:
        raise NegativeLoad(f"{where}: load {table.index_2[0]} pF is negative")


def check_conventions(conventions):
    for attribute, unit in PACKAGE_UNITS.items():
        if getattr(conventions, attribute).lower() != unit:
            raise WrongConvention(f"{attribute} {getattr(conventions, attribute)} differs from the package's {unit}")
    scale, unit = conventions.capacitive_load_unit
    if float(scale) != 1.0 or unit.lower() != "pf":
        raise WrongConvention(f"capacitive_load_unit ({scale}, {unit}) differs from the package's (1.0, pf)")

    missing = [name for name in THRESHOLDS if name not in conventions.thresholds]
    unknown = [name for name in conventions.thresholds if name not in THRESHOLDS]
    if missing or unknown:
        raise WrongConvention(f"thresholds missing {missing}, unknown {unknown}")


def ramp_fraction(conventions):
    # Refuse rise and fall slew spans that differ, because one normalized waveform serves both edges.
    spans = {}
    for edge in ("rise", "fall"):
        upper = float(conventions.thresholds[f"slew_upper_threshold_pct_{edge}"])
        spans[edge] = upper - float(conventions.thresholds[f"slew_lower_threshold_pct_{edge}"])
    if spans["rise"] != spans["fall"]:
        raise WrongConvention(f"slew spans differ between rise ({spans['rise']} %) and fall ({spans['fall']} %)")
    if not 0 < spans["rise"] <= 100:
        raise WrongConvention(f"slew span {spans['rise']} % lies outside 0 % to 100 %")
    return spans["rise"] / 100


def driver_waveform_times(slew, conventions):
    full_ramp = float(slew) * float(conventions.slew_derate_from_library) / ramp_fraction(conventions)
    return [voltage * full_ramp for voltage in WAVEFORM_VOLTAGES]


def table_lines(name, table, depth, template=None):
    pad = INDENT * depth
    lines = [f"{pad}{name} ({quoted(template or template_name(table))}) {{"]
    lines.append(f"{pad}{INDENT}index_1({number_list(table.index_1)});")
    lines.append(f"{pad}{INDENT}index_2({number_list(table.index_2)});")
    rows = [number_list(row) for row in table.values]
    continued = f", \\\n{pad}{INDENT * 2}"
    lines.append(f"{pad}{INDENT}values({continued.join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def lut_template_lines(group, name, variables, size):
    lines = [f"{INDENT}{group} ({quoted(name)}) {{"]
    lines += [f"{INDENT * 2}variable_{k} : {quoted(variable)};" for k, variable in enumerate(variables, 1)]
    lines += [f"{INDENT * 2}index_{k}({number_list(range(1, points + 1))});" for k, points in enumerate(size, 1)]
    return lines + [f"{INDENT}}}"]


def template_lines(size):
    return lut_template_lines("lu_table_template", f"del_1_{size[0]}_{size[1]}",
                              ("input_net_transition", "total_output_net_capacitance"), size)


def waveform_lines(slews, conventions):
    lines = [
        f"{INDENT}lu_table_template ({quoted(WAVEFORM_TEMPLATE)}) {{",
        f'{INDENT * 2}variable_1 : "input_net_transition";',
        f'{INDENT * 2}variable_2 : "normalized_voltage";',
        f"{INDENT * 2}index_1({number_list(range(1, len(slews) + 1))});",
        f"{INDENT * 2}index_2({number_list(range(1, len(WAVEFORM_VOLTAGES) + 1))});",
        f"{INDENT}}}",
        f"{INDENT}normalized_driver_waveform ({quoted(WAVEFORM_TEMPLATE)}) {{",
        f"{INDENT * 2}driver_waveform_name : {quoted(conventions.driver_waveform)};",
        f"{INDENT * 2}index_1({number_list(slews)});",
        f"{INDENT * 2}index_2({number_list(WAVEFORM_VOLTAGES)});",
    ]
    rows = [number_list(driver_waveform_times(slew, conventions)) for slew in slews]
    continued = f", \\\n{INDENT * 3}"
    lines.append(f"{INDENT * 2}values({continued.join(rows)});")
    lines.append(f"{INDENT}}}")
    return lines


def pin_lines(model, pin, depth):
    pad = INDENT * depth
    inner = pad + INDENT
    cell = model.kit.name
    lines = [f"{pad}pin ({quoted(pin.name)}) {{", f"{inner}direction : {quoted(pin.direction)};"]

    # write the input's capacitance and limits
    if pin.direction == "input":
        if pin.name not in model.capacitance:
            raise NoCapacitance(f"{cell} input {pin.name} has no capacitance")
        rise, fall = (float(value) for value in model.capacitance[pin.name])
        for value in (rise, fall):
            if not math.isfinite(value):
                raise NotFinite(f"{cell} input {pin.name} capacitance is {value}")
            if value < 0:
                raise NoCapacitance(f"{cell} input {pin.name} capacitance {value} pF is negative")
        lines.append(f"{inner}capacitance : {number((rise + fall) / 2)};")
        lines.append(f"{inner}rise_capacitance : {number(rise)};")
        lines.append(f"{inner}fall_capacitance : {number(fall)};")
        for attribute in ("clock", "isolation_cell_data_pin", "isolation_cell_enable_pin"):
            if getattr(pin, attribute) is not None:
                lines.append(f"{inner}{attribute} : {boolean(getattr(pin, attribute))};")
        lines.append(f"{inner}max_transition : {number(model.max_transition)};")
        lines.append(f"{inner}related_power_pin : {quoted(pin.related_power_pin)};")
        lines.append(f"{inner}related_ground_pin : {quoted(pin.related_ground_pin)};")
        lines += constraint_lines(model, pin, depth + 1)
        lines += power_lines(model, pin, depth + 1)
        lines.append(f"{pad}}}")
        return lines

    # write the output's function, limits and arcs
    if pin.direction != "output":
        raise LibertyError(f"{cell} pin {pin.name} has direction {pin.direction!r}, not input or output")
    for attribute in ("function", "power_down_function"):
        if getattr(pin, attribute) is not None:
            lines.append(f"{inner}{attribute} : {quoted(getattr(pin, attribute))};")
    if pin.name not in model.max_capacitance:
        raise NoMaxCapacitance(f"{cell} output {pin.name} has no max_capacitance")
    lines.append(f"{inner}max_capacitance : {number(model.max_capacitance[pin.name])};")
    lines.append(f"{inner}related_power_pin : {quoted(pin.related_power_pin)};")
    lines.append(f"{inner}related_ground_pin : {quoted(pin.related_ground_pin)};")
    for arc in model.arcs:
        if arc.pin != pin.name:
            continue
        lines.append(f"{inner}timing () {{")
        lines.append(f"{inner}{INDENT}related_pin : {quoted(arc.related_pin)};")
        lines.append(f"{inner}{INDENT}timing_sense : {quoted(arc.timing_sense)};")
        lines.append(f"{inner}{INDENT}timing_type : {quoted(arc.timing_type)};")
        for name in TABLE_NAMES:
            if name in arc.tables:
                lines += table_lines(name, arc.tables[name], depth + 2)
        lines.append(f"{inner}}}")
    lines += power_lines(model, pin, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def check_arcs(model):
    cell = model.kit.name
    inputs = {pin.name for pin in model.kit.inputs}
    outputs = {pin.name for pin in model.kit.outputs}
    pairs = set()
    for arc in model.arcs:
        where = f"{cell} arc {arc.related_pin} to {arc.pin}"
        if arc.related_pin not in inputs:
            raise UnknownArcPin(f"{where}: {arc.related_pin} is not an input of the cell")
        if arc.pin not in outputs:
            raise UnknownArcPin(f"{where}: {arc.pin} is not an output of the cell")
        if (arc.related_pin, arc.pin) in pairs:
            raise UnknownArcPin(f"{where}: the cell holds this arc twice")
        pairs.add((arc.related_pin, arc.pin))
        if arc.timing_sense not in TIMING_SENSES:
            raise LibertyError(f"{where}: timing_sense {arc.timing_sense!r} is not a Liberty timing sense")
        if arc.timing_type not in TIMING_TYPES:
            raise LibertyError(f"{where}: timing_type {arc.timing_type!r} is not a delay arc's timing type")
        unknown = [name for name in arc.tables if name not in TABLE_NAMES]
        if unknown or not arc.tables:
            raise BadTable(f"{where}: tables {sorted(arc.tables)} are not among {', '.join(TABLE_NAMES)}")
        for name, table in arc.tables.items():
            check_table(table, name, where)


def sized_name(table, one_index, two_indexes):
    if isinstance(table, Curve):
        return f"{one_index}_{len(table.index_1)}"
    return f"{two_indexes}_{len(table.index_1)}_{len(table.index_2)}"


def power_template_name(table):
    return sized_name(table, "power_inputs_1", "power_outputs_1")


def power_template_lines(models):
    # gather the sizes of the output and input power tables
    outputs, inputs = set(), set()
    for model in models:
        for arc in model.arcs:
            outputs.update((len(table.index_1), len(table.index_2)) for table in arc.power.values())
        for curves in model.input_power.values():
            inputs.update(len(curve.index_1) for curve in curves.values())

    lines = []
    for size in sorted(outputs):
        lines += lut_template_lines("power_lut_template", f"power_outputs_1_{size[0]}_{size[1]}",
                                    ("input_transition_time", "total_output_net_capacitance"), size)
    for size in sorted(inputs):
        lines += lut_template_lines("power_lut_template", f"power_inputs_1_{size}", ("input_transition_time",),
                                    (size,))
    return lines


def check_curve(curve, name, where):
    where = f"{where} {name}"
    check_index(curve.index_1, "index_1", where)
    if len(curve.values) != len(curve.index_1):
        raise BadTable(f"{where}: {len(curve.values)} values for {len(curve.index_1)} points of index_1")
    for value in curve.values:
        if not math.isfinite(float(value)):
            raise NotFinite(f"{where}: a value is {value}")
    if float(curve.index_1[0]) < 0:
        raise NegativeSlew(f"{where}: input slew {curve.index_1[0]} ns is negative")


def same_index(first, second):
    return [float(value) for value in first] == [float(value) for value in second]


def power_pin(model, name, where):
    power_pins = {pg_pin.name for pg_pin in model.kit.pg_pins if pg_pin.pg_type in POWER_TYPES}
    if name not in power_pins:
        raise UnknownPowerPin(f"{where}: related power pin {name} is not among the power pg_pins "
                              f"{', '.join(sorted(power_pins))}")
    return name


def input_slews(model, pin_name, power_name):
    # an input edge meets the delay tables of the output edges that the timing sense gives it
    index, every = set(), set()
    same, opposite = DELAY_OF_POWER[power_name], DELAY_OF_POWER[OPPOSITE_POWER[power_name]]
    for arc in model.arcs:
        if arc.related_pin != pin_name:
            continue
        names = {"positive_unate": [same], "negative_unate": [opposite]}.get(arc.timing_sense, [same, opposite])
        for name in (same, opposite):
            if name in arc.tables:
                slews = {float(value) for value in arc.tables[name].index_1}
                every |= slews
                if name in names:
                    index |= slews

    # take every delay table of the pin where none starts with this input edge
    return sorted(index or every)


def check_power(model):
    cell = model.kit.name

    # output power on exactly the index of each delay table
    for arc in model.arcs:
        if not arc.power:
            continue
        where = f"{cell} arc {arc.related_pin} to {arc.pin} internal_power"
        expected = sorted(name for name, delay in DELAY_OF_POWER.items() if delay in arc.tables)
        if sorted(arc.power) != expected:
            raise BadTable(f"{where}: tables {sorted(arc.power)} do not match the delay tables, which ask for "
                           f"{', '.join(expected) or 'none'}")
        for name, table in arc.power.items():
            check_table(table, name, where)
            delay = arc.tables[DELAY_OF_POWER[name]]
            if not (same_index(table.index_1, delay.index_1) and same_index(table.index_2, delay.index_2)):
                raise BadTable(f"{where} {name}: the index differs from that of {DELAY_OF_POWER[name]}")

    # input power on the slew index of the pin's delay tables
    inputs = {pin.name for pin in model.kit.inputs}
    for pin_name, curves in model.input_power.items():
        where = f"{cell} input {pin_name} internal_power"
        if pin_name not in inputs:
            raise UnknownArcPin(f"{where}: {pin_name} is not an input of the cell")
        unknown = [name for name in curves if name not in POWER_TABLES]
        if unknown or not curves:
            raise BadTable(f"{where}: tables {sorted(curves)} are not among {', '.join(POWER_TABLES)}")
        for name, curve in curves.items():
            check_curve(curve, name, where)
            index = input_slews(model, pin_name, name)
            if not same_index(curve.index_1, index):
                raise BadTable(f"{where} {name}: the index is not the slew index {index} of the pin's delay tables")

    # check each condition against the cell's pins
    names = [pin.name for pin in model.kit.pins]
    for pin_name, when in model.input_power_when.items():
        where = f"{cell} input {pin_name} internal_power"
        if pin_name not in model.input_power:
            raise BadTable(f"{where}: a when is given for a pin without input power")
        if when is None:
            continue
        try:
            arcs.parse_function(when, names)
        except arcs.FunctionError as error:
            raise BadTable(f"{where}: when {when!r} cannot be read ({error})") from None


def curve_lines(name, curve, depth, template=None):
    pad = INDENT * depth
    return [
        f"{pad}{name} ({quoted(template or power_template_name(curve))}) {{",
        f"{pad}{INDENT}index_1({number_list(curve.index_1)});",
        f"{pad}{INDENT}values({number_list(curve.values)});",
        f"{pad}}}",
    ]


def power_lines(model, pin, depth):
    pad = INDENT * depth
    inner = pad + INDENT
    lines = []

    # one group for each arc to an output, related to the supply of the output stage
    if pin.direction == "output":
        for arc in model.arcs:
            if arc.pin != pin.name or not arc.power:
                continue
            where = f"{model.kit.name} arc {arc.related_pin} to {arc.pin} internal_power"
            lines.append(f"{pad}internal_power () {{")
            lines.append(f"{inner}related_pin : {quoted(arc.related_pin)};")
            lines.append(f"{inner}related_pg_pin : {quoted(power_pin(model, pin.related_power_pin, where))};")
            for name in POWER_TABLES:
                if name in arc.power:
                    table = table_lines(name, arc.power[name], depth + 1)
                    table[0] = f"{inner}{name} ({quoted(power_template_name(arc.power[name]))}) {{"
                    lines += table
            lines.append(f"{pad}}}")
        return lines

    # one group for the toggles of an input that leave the output alone
    curves = model.input_power.get(pin.name)
    if curves:
        where = f"{model.kit.name} input {pin.name} internal_power"
        lines.append(f"{pad}internal_power () {{")
        lines.append(f"{inner}related_pg_pin : {quoted(power_pin(model, pin.related_power_pin, where))};")
        when = model.input_power_when.get(pin.name)
        if when is not None:
            lines.append(f"{inner}when : {quoted(when)};")
        for name in POWER_TABLES:
            if name in curves:
                lines += curve_lines(name, curves[name], depth + 1)
        lines.append(f"{pad}}}")
    return lines


def constraint_template_name(table):
    return sized_name(table, "pulse_1", "constraint_1")


def constraint_template_lines(models):
    # gather the sizes of the setup, hold and pulse-width tables
    tables, curves = set(), set()
    for model in models:
        for constraint in model.constraints:
            for table in constraint.tables.values():
                if isinstance(table, Curve):
                    curves.add(len(table.index_1))
                else:
                    tables.add((len(table.index_1), len(table.index_2)))

    lines = []
    for size in sorted(tables):
        lines += lut_template_lines("lu_table_template", f"constraint_1_{size[0]}_{size[1]}",
                                    ("constrained_pin_transition", "related_pin_transition"), size)
    for size in sorted(curves):
        lines += lut_template_lines("lu_table_template", f"pulse_1_{size}", ("related_pin_transition",), (size,))
    return lines


def check_constraints(model):
    cell = model.kit.name
    inputs = {pin.name for pin in model.kit.inputs}
    seen = set()
    for constraint in model.constraints:
        where = f"{cell} {constraint.timing_type} of {constraint.pin} against {constraint.related_pin}"
        if not isinstance(constraint, Constraint):
            raise BadConstraint(f"{cell}: {constraint!r} is not a constraint")
        if constraint.pin not in inputs or constraint.related_pin not in inputs:
            raise BadConstraint(f"{where}: both pins must be inputs of the cell")
        if constraint.timing_type not in CONSTRAINT_TYPES:
            raise BadConstraint(f"{where}: {constraint.timing_type!r} is not a constraint's timing type")
        key = (constraint.pin, constraint.related_pin, constraint.timing_type)
        if key in seen:
            raise BadConstraint(f"{where}: the cell holds this constraint twice")
        seen.add(key)
        unknown = [name for name in constraint.tables if name not in CONSTRAINT_TABLES]
        if unknown or not constraint.tables:
            raise BadConstraint(f"{where}: tables {sorted(constraint.tables)} are not among "
                                f"{', '.join(CONSTRAINT_TABLES)}")

        # a pulse width has one index and a positive width, setup and hold two indexes and any sign
        pulse = constraint.timing_type == "min_pulse_width"
        for name, table in constraint.tables.items():
            if pulse != isinstance(table, Curve):
                raise BadConstraint(f"{where} {name}: a {'pulse width' if pulse else 'setup or hold'} table "
                                    f"needs {'one index' if pulse else 'two indexes'}")
            if pulse:
                check_curve(table, name, where)
                if min(float(value) for value in table.values) <= 0:
                    raise BadConstraint(f"{where} {name}: a pulse width must be positive")
            else:
                check_table(table, name, where)


def constraint_lines(model, pin, depth):
    pad = INDENT * depth
    inner = pad + INDENT
    lines = []
    for constraint in model.constraints:
        if constraint.pin != pin.name:
            continue
        lines.append(f"{pad}timing () {{")
        lines.append(f"{inner}related_pin : {quoted(constraint.related_pin)};")
        lines.append(f"{inner}timing_type : {quoted(constraint.timing_type)};")
        for name in CONSTRAINT_TABLES:
            table = constraint.tables.get(name)
            if isinstance(table, Curve):
                lines += curve_lines(name, table, depth + 1, constraint_template_name(table))
            elif table is not None:
                lines += table_lines(name, table, depth + 1, constraint_template_name(table))
        lines.append(f"{pad}}}")
    return lines


def latch_lines(model, depth):
    latch = model.kit.latch
    if latch is None:
        return []

    # check the latch against the cell's pins and the output function
    cell = model.kit.name
    inputs = {pin.name for pin in model.kit.inputs}
    if latch.data_in not in inputs or latch.enable not in inputs:
        raise BadLatch(f"{cell} latch names data_in {latch.data_in} and enable {latch.enable}, "
                       f"not both among the inputs {', '.join(sorted(inputs))}")
    functions = {pin.function for pin in model.kit.outputs}
    if not functions <= set(latch.names):
        raise BadLatch(f"{cell} output function {', '.join(sorted(map(str, functions)))} is not a state of "
                       f"latch ({', '.join(latch.names)})")

    pad = INDENT * depth
    return [
        f"{pad}latch ({', '.join(quoted(name) for name in latch.names)}) {{",
        f"{pad}{INDENT}data_in : {quoted(latch.data_in)};",
        f"{pad}{INDENT}enable : {quoted(latch.enable)};",
        f"{pad}}}",
    ]


def cell_lines(model, header, conventions):
    kit = model.kit
    pad = INDENT * 2
    lines = [f"{INDENT}cell ({quoted(kit.name)}) {{"]

    # write the cell attributes
    lines.append(f"{pad}area : {number(kit.area)};")
    lines.append(f"{pad}cell_footprint : {quoted(kit.cell_footprint)};")
    for attribute in ("always_on", "is_isolation_cell"):
        if getattr(kit, attribute) is not None:
            lines.append(f"{pad}{attribute} : {boolean(getattr(kit, attribute))};")
    for attribute in ("driver_waveform_rise", "driver_waveform_fall"):
        waveform = getattr(kit, attribute)
        if waveform is None:
            continue
        if waveform != conventions.driver_waveform:
            raise UnknownWaveform(f"{kit.name} {attribute} {waveform!r} is not {conventions.driver_waveform!r}")
        lines.append(f"{pad}{attribute} : {quoted(waveform)};")

    lines += latch_lines(model, 2)

    # write the leakage states and their mean
    if not model.leakage:
        raise NoLeakage(f"{kit.name} has no leakage state")
    for leakage in model.leakage:
        lines.append(f"{pad}leakage_power () {{")
        lines.append(f"{pad}{INDENT}value : {number(leakage.value_nw)};")
        lines.append(f"{pad}{INDENT}when : {quoted(leakage.when)};")
        lines.append(f"{pad}}}")
    mean = sum(float(leakage.value_nw) for leakage in model.leakage) / len(model.leakage)
    lines.append(f"{pad}cell_leakage_power : {number(mean)};")

    # write the supply pins
    for pg_pin in kit.pg_pins:
        if pg_pin.pg_type not in POWER_TYPES + GROUND_TYPES:
            raise UnknownPgType(f"{kit.name} pg_pin {pg_pin.name} has pg_type {pg_pin.pg_type!r}")
        if pg_pin.voltage_name not in header.voltage_map:
            raise UnknownVoltageName(f"{kit.name} pg_pin {pg_pin.name} names {pg_pin.voltage_name}, not in voltage_map")
        lines.append(f"{pad}pg_pin ({quoted(pg_pin.name)}) {{")
        lines.append(f"{pad}{INDENT}pg_type : {quoted(pg_pin.pg_type)};")
        lines.append(f"{pad}{INDENT}voltage_name : {quoted(pg_pin.voltage_name)};")
        if pg_pin.related_bias_pin is not None:
            lines.append(f"{pad}{INDENT}related_bias_pin : {quoted(pg_pin.related_bias_pin)};")
        if pg_pin.physical_connection is not None:
            lines.append(f"{pad}{INDENT}physical_connection : {quoted(pg_pin.physical_connection)};")
        lines.append(f"{pad}}}")

    # write the signal pins
    for pin in kit.pins:
        lines += pin_lines(model, pin, 2)
    lines.append(f"{INDENT}}}")
    return lines


def write_library(models, conventions, header, generator):
    if "*/" in generator or "\n" in generator:
        raise LibertyError(f"generator {generator!r} cannot stand in a one-line comment")
    if not models:
        raise LibertyError("a library needs at least one cell")
    check_conventions(conventions)
    for model in models:
        if model.corner != header.name:
            raise LibertyError(f"{model.kit.name} was measured at {model.corner}, the library is for {header.name}")
        check_arcs(model)
        check_power(model)
        check_constraints(model)

    # gather the table sizes and the range of input slews
    tables = [table for model in models for arc in model.arcs for table in arc.tables.values()]
    if not tables:
        raise BadTable("the library holds no table")
    sizes = sorted({(len(table.index_1), len(table.index_2)) for table in tables})
    slews = [min(float(table.index_1[0]) for table in tables), max(float(table.index_1[-1]) for table in tables)]

    # write the header
    conditions = header.operating_conditions
    lines = [
        f"/* Generated by {generator}. Do not edit. */",
        f"library ({quoted(library_name(models, header.name))}) {{",
        f'{INDENT}technology ("cmos");',
        f"{INDENT}delay_model : {quoted(conventions.delay_model)};",
        f"{INDENT}time_unit : {quoted(conventions.time_unit)};",
        f"{INDENT}voltage_unit : {quoted(conventions.voltage_unit)};",
        f"{INDENT}current_unit : {quoted(conventions.current_unit)};",
        f"{INDENT}leakage_power_unit : {quoted(conventions.leakage_power_unit)};",
        f"{INDENT}pulling_resistance_unit : {quoted(conventions.pulling_resistance_unit)};",
        f"{INDENT}capacitive_load_unit (1.0, {quoted(conventions.capacitive_load_unit[1])});",
    ]
    lines += [f"{INDENT}{name} : {number(conventions.thresholds[name])};" for name in THRESHOLDS]
    lines += [
        f"{INDENT}slew_derate_from_library : {number(conventions.slew_derate_from_library)};",
        f"{INDENT}nom_process : {number(header.nom_process)};",
        f"{INDENT}nom_temperature : {number(header.nom_temperature)};",
        f"{INDENT}nom_voltage : {number(header.nom_voltage)};",
    ]
    lines += [f"{INDENT}voltage_map ({quoted(name)}, {number(value)});" for name, value in header.voltage_map.items()]
    lines += [
        f"{INDENT}operating_conditions ({quoted(conditions.name)}) {{",
        f"{INDENT * 2}process : {number(conditions.process)};",
        f"{INDENT * 2}temperature : {number(conditions.temperature)};",
        f"{INDENT * 2}voltage : {number(conditions.voltage)};",
        f"{INDENT}}}",
        f"{INDENT}default_operating_conditions : {quoted(conditions.name)};",
    ]

    # write the templates, the driver waveform and the cells
    for size in sizes:
        lines += template_lines(size)
    lines += power_template_lines(models)
    lines += constraint_template_lines(models)
    lines += waveform_lines(slews, conventions)
    for model in models:
        lines += cell_lines(model, header, conventions)
    lines.append("}")
    return "\n".join(lines) + "\n"


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def attribute(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise UnreadLibrary(f"{where} holds {len(values)} {name} attributes, expected one")
    return values[0]


def float_attribute(group, name, where):
    value = attribute(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise UnreadLibrary(f"{where} {name} is {value}, not a number")
    return float(value)


def one_group(group, kind, where, argument=None):
    groups = group.get_groups(kind, argument)
    if len(groups) != 1:
        raise UnreadLibrary(f"{where} holds {len(groups)} {kind} groups, expected one")
    return groups[0]


def number_rows(group, name, where):
    rows = []
    for text in attribute_list(group, name, where):
        try:
            rows.append([float(field) for field in plain(text).split(",")])
        except ValueError:
            raise UnreadLibrary(f"{where} {name} holds {plain(text)!r}, not a list of numbers") from None
    return rows


def attribute_list(group, name, where):
    values = attribute(group, name, where)
    if not isinstance(values, list) or not values:
        raise UnreadLibrary(f"{where} {name} is not a list of quoted rows")
    return values


def read_table(group, where):
    index_1 = number_rows(group, "index_1", where)
    index_2 = number_rows(group, "index_2", where)
    values = number_rows(group, "values", where)
    if len(index_1) != 1 or len(index_2) != 1:
        raise UnreadLibrary(f"{where} index_1 or index_2 spans more than one quoted row")
    table = Table(index_1[0], index_2[0], values)
    try:
        check_table(table, group.group_name, where)
    except LibertyError as error:
        raise UnreadLibrary(str(error)) from None
    return table


def read_curve(group, where):
    index_1 = number_rows(group, "index_1", where)
    values = number_rows(group, "values", where)
    if len(index_1) != 1 or len(values) != 1:
        raise UnreadLibrary(f"{where} index_1 or values spans more than one quoted row")
    curve = Curve(index_1[0], values[0])
    try:
        check_curve(curve, group.group_name, where)
    except LibertyError as error:
        raise UnreadLibrary(str(error)) from None
    return curve


def power_pg_pins(cell_group, where):
    names = set()
    for pg_pin in cell_group.get_groups("pg_pin"):
        if plain(attribute(pg_pin, "pg_type", f"{where} pg_pin")) in POWER_TYPES:
            names.add(plain(pg_pin.args[0]))
    return names


def read_power(pin, name, direction, place, cell, cell_group):
    for group in pin.get_groups("internal_power"):
        where = f"{place} internal_power"
        related_pg_pin = plain(attribute(group, "related_pg_pin", where))
        if related_pg_pin not in power_pg_pins(cell_group, place):
            raise UnreadLibrary(f"{where} is related to {related_pg_pin}, which is not a power pg_pin of the cell")

        # an output's group belongs to one arc, an input's stands alone
        if direction == "input":
            key, found, reader = name, cell["input_power"], read_curve
        else:
            related = plain(attribute(group, "related_pin", where))
            where = f"{where} of {related}"
            if (related, name) not in cell["arcs"]:
                raise UnreadLibrary(f"{where} has no timing arc")
            key, found, reader = (related, name), cell["power"], read_table
        if key in found:
            raise UnreadLibrary(f"{where} appears twice")

        # read the power tables
        tables = {}
        for table in group.groups:
            if table.group_name not in POWER_TABLES:
                raise UnreadLibrary(f"{where} holds an unknown group {table.group_name}")
            if table.group_name in tables:
                raise UnreadLibrary(f"{where} holds {table.group_name} twice")
            tables[table.group_name] = reader(table, f"{where} {table.group_name}")
        if not tables:
            raise UnreadLibrary(f"{where} holds no power table")

        # check an output's tables against the arc's delay tables
        if direction == "output":
            delays = cell["arcs"][key]
            expected = sorted(power for power, delay in DELAY_OF_POWER.items() if delay in delays)
            if sorted(tables) != expected:
                raise UnreadLibrary(f"{where} holds {', '.join(sorted(tables))}, where the delay tables ask for "
                                    f"{', '.join(expected) or 'none'}")
            for power, table in tables.items():
                delay = delays[DELAY_OF_POWER[power]]
                if not (same_index(table.index_1, delay.index_1) and same_index(table.index_2, delay.index_2)):
                    raise UnreadLibrary(f"{where} {power}: the index differs from that of {DELAY_OF_POWER[power]}")
        found[key] = {"related_pg_pin": related_pg_pin, "tables": tables}
        whens = group.get_attributes("when")
        if len(whens) > 1:
            raise UnreadLibrary(f"{where} holds {len(whens)} when attributes")
        if whens:
            found[key]["when"] = plain(whens[0])


def read_latch(group, where):
    groups = group.get_groups("latch")
    if not groups:
        return None
    if len(groups) > 1:
        raise UnreadLibrary(f"{where} holds {len(groups)} latch groups")
    latch = groups[0]
    place = f"{where} latch"
    if len(latch.args) != 2:
        raise UnreadLibrary(f"{place} names {len(latch.args)} states, not two")
    return {"names": tuple(plain(name) for name in latch.args),
            "data_in": plain(attribute(latch, "data_in", place)), "enable": plain(attribute(latch, "enable", place))}


def read_constraints(pin, name, place, cell):
    for timing in pin.get_groups("timing"):
        related = plain(attribute(timing, "related_pin", f"{place} timing"))
        kind = plain(attribute(timing, "timing_type", f"{place} timing"))
        where = f"{place} {kind} against {related}"
        if kind not in CONSTRAINT_TYPES:
            raise UnreadLibrary(f"{where}: an input's timing group must be a constraint")
        if (name, related, kind) in cell["constraints"]:
            raise UnreadLibrary(f"{where} appears twice")

        # read one-index pulse widths and two-index setup and hold tables
        tables = {}
        for table in timing.groups:
            if table.group_name not in CONSTRAINT_TABLES:
                raise UnreadLibrary(f"{where} holds an unknown group {table.group_name}")
            reader = read_curve if kind == "min_pulse_width" else read_table
            tables[table.group_name] = reader(table, f"{where} {table.group_name}")
        if not tables:
            raise UnreadLibrary(f"{where} holds no table")
        cell["constraints"][(name, related, kind)] = tables


def read_cell(group, where):
    cell = {
        "area": float_attribute(group, "area", where),
        "cell_leakage_power": float_attribute(group, "cell_leakage_power", where),
        "capacitance": {},
        "max_capacitance": {},
        "max_transition": {},
        "arcs": {},
        "leakage": [],
        "power": {},
        "input_power": {},
        "constraints": {},
        "timing_types": {},
        "latch": read_latch(group, where),
    }

    # read the leakage states
    for state in group.get_groups("leakage_power"):
        value = float_attribute(state, "value", f"{where} leakage_power")
        cell["leakage"].append(Leakage(plain(attribute(state, "when", f"{where} leakage_power")), value))
    if not cell["leakage"]:
        raise UnreadLibrary(f"{where} holds no leakage_power group")

    # read the pins and their arcs
    for pin in group.get_groups("pin"):
        name = plain(pin.args[0])
        place = f"{where} pin {name}"
        direction = plain(attribute(pin, "direction", place))
        if direction == "input":
            rise = float_attribute(pin, "rise_capacitance", place)
            cell["capacitance"][name] = (rise, float_attribute(pin, "fall_capacitance", place))
            cell["max_transition"][name] = float_attribute(pin, "max_transition", place)
            read_constraints(pin, name, place, cell)
            read_power(pin, name, direction, place, cell, group)
            continue
        if direction != "output":
            raise UnreadLibrary(f"{place} has direction {direction}")
        cell["max_capacitance"][name] = float_attribute(pin, "max_capacitance", place)
        for timing in pin.get_groups("timing"):
            related = plain(attribute(timing, "related_pin", f"{place} timing"))
            arc = f"{where} arc {related} to {name}"
            if (related, name) in cell["arcs"]:
                raise UnreadLibrary(f"{arc} appears twice")
            cell["timing_types"][(related, name)] = plain(attribute(timing, "timing_type", arc))
            tables = {}
            for table in timing.groups:
                if table.group_name not in TABLE_NAMES:
                    raise UnreadLibrary(f"{arc} holds an unknown group {table.group_name}")
                tables[table.group_name] = read_table(table, f"{arc} {table.group_name}")
            if not tables:
                raise UnreadLibrary(f"{arc} holds no table")
            cell["arcs"][(related, name)] = tables
        read_power(pin, name, direction, place, cell, group)
    if not cell["capacitance"] or not cell["arcs"]:
        raise UnreadLibrary(f"{where} holds no input pin or no arc")
    return cell


def read_library(text_or_path):
    # read a path, or take text that spans several lines as the library itself
    if isinstance(text_or_path, Path) or "\n" not in text_or_path:
        path = Path(text_or_path)
        if not path.is_file():
            raise UnreadLibrary(f"{path} does not exist")
        text = path.read_text()
    else:
        text = text_or_path

    # take the generator from the first line
    first = text.split("\n", 1)[0].strip()
    opening, closing = "/* Generated by ", ". Do not edit. */"
    if not (first.startswith(opening) and first.endswith(closing)):
        raise UnreadLibrary("the first line does not name the command that generated the library")
    generator = first[len(opening):-len(closing)]

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise UnreadLibrary(f"liberty-parser refused the library: {error}") from None
    if library.group_name != "library" or not library.args:
        raise UnreadLibrary("the file does not hold a library group")

    # read the header
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2 or not isinstance(entry[1], (int, float)):
            raise UnreadLibrary(f"voltage_map entry {entry} is not a name and a voltage")
        voltage_map[plain(entry[0])] = float(entry[1])
    if not voltage_map:
        raise UnreadLibrary("the library holds no voltage_map")
    default = plain(attribute(library, "default_operating_conditions", "the library"))
    conditions = one_group(library, "operating_conditions", "the library", default)
    where = f"operating_conditions {default}"
    result = {
        "library": plain(library.args[0]),
        "generator": generator,
        "voltage_map": voltage_map,
        "nom_process": float_attribute(library, "nom_process", "the library"),
        "nom_voltage": float_attribute(library, "nom_voltage", "the library"),
        "nom_temperature": float_attribute(library, "nom_temperature", "the library"),
        "operating_conditions": OperatingConditions(
            default,
            float_attribute(conditions, "process", where),
            float_attribute(conditions, "temperature", where),
            float_attribute(conditions, "voltage", where),
        ),
        "cells": {},
    }

    # read the cells
    for group in library.get_groups("cell"):
        if len(group.args) != 1:
            names = ", ".join(plain(argument) for argument in group.args)
            raise UnreadLibrary(f"cell group ({names}) has {len(group.args)} names, expected one")
        name = plain(group.args[0])
        result["cells"][name] = read_cell(group, f"cell {name}")
    if not result["cells"]:
        raise UnreadLibrary("the library holds no cell")
    return result


def interval(index, value):
    # Clamp to the first or last interval to extrapolate linearly outside the table, as OpenSTA does.
    return min(max(bisect_right(index, value) - 1, 0), len(index) - 2)


def interpolate(table, slew, load):
    check_table(table, "table", "interpolation")
    for value in (slew, load):
        if not math.isfinite(float(value)):
            raise NotFinite(f"interpolation point ({slew}, {load}) is not finite")
    index_1 = [float(value) for value in table.index_1]
    index_2 = [float(value) for value in table.index_2]

    # find the enclosing cell of the grid and the fractions along each axis
    i = interval(index_1, float(slew))
    j = interval(index_2, float(load))
    x = (float(slew) - index_1[i]) / (index_1[i + 1] - index_1[i])
    y = (float(load) - index_2[j]) / (index_2[j + 1] - index_2[j])

    # weight the four corners as OpenSTA does
    values = table.values
    return float(
        (1 - x) * (1 - y) * values[i][j]
        + x * (1 - y) * values[i + 1][j]
        + x * y * values[i + 1][j + 1]
        + (1 - x) * y * values[i][j + 1]
    )
