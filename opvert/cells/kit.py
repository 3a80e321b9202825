"""Kit conventions reader"""

import math
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString

from opvert.cells.corners import KIT_CORNERS
from opvert.cells.model import (
    KitCell, KitConventions, KitCornerHeader, KitPin, LatchGroup, OperatingConditions, PgPin,
)

CONVENTIONS_CORNER = "tt_025C_1v80"
KIT_LIBRARY = "sky130_fd_sc_hd"
LIBERTY_FOLDER = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
LEF_FILE = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(
    f"{kind}_{edge}"
    for kind in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")
)
FLOAT_TOLERANCE = 1e-9
AREA_DECIMALS = 6

CELL_LINE = re.compile(r"^[ \t]*cell\s*\(")
BRACE_TOKEN = re.compile(r'"(?:[^"\\\n]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
SIZE_LINE = re.compile(r"^\s*SIZE\b(.*)$")
SIZE_VALUES = re.compile(r"^\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


class KitError(RuntimeError):
    """The kit's Liberty or LEF cannot give what was asked of it."""


class MissingKitFile(KitError):
    """A kit file is absent, or PDK_ROOT is not set."""


class UnshippedKitCorner(KitError):
    """The kit ships no Liberty for this corner."""


class MissingKitCell(KitError):
    """The kit has no cell group or LEF macro of this name."""


class MissingKitAttribute(KitError):
    """A required attribute or group is absent from the header, a cell or a pin."""

    def __init__(self, attribute, place):
        super().__init__(f"{attribute} is missing from {place}")
        self.attribute = attribute
        self.place = place


class RepeatedKitAttribute(KitError):
    """An attribute, group or cell that the kit gives once is given more than once."""


class GarbledKitText(KitError):
    """Kit text has unbalanced braces, cannot be parsed, or holds a value of the wrong kind."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MissingKitFile("PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found")
    return Path(root)


def kit_liberty_path(corner_name):
    if corner_name not in KIT_CORNERS:
        raise UnshippedKitCorner(f"the kit ships no Liberty for corner {corner_name}")
    path = pdk_root() / LIBERTY_FOLDER / f"{KIT_LIBRARY}__{corner_name}.lib"
    if not path.is_file():
        raise MissingKitFile(f"the kit's Liberty for {corner_name} is missing: {path}")
    return path


def kit_lef_path():
    path = pdk_root() / LEF_FILE
    if not path.is_file():
        raise MissingKitFile(f"the kit's LEF is missing: {path}")
    return path


def read_conventions(path=None):
    path = Path(path) if path else kit_liberty_path(CONVENTIONS_CORNER)
    place = f"the header of {path}"
    library = _parse(_header_text(path), place)

    # read units and thresholds
    units = {name: _string(library, name, place) for name in UNITS}
    thresholds = {name: _number(library, name, place) for name in THRESHOLDS}

    # read driver waveform name
    waveforms = library.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise MissingKitAttribute("normalized_driver_waveform", place)
    if len(waveforms) > 1:
        raise RepeatedKitAttribute(f"{place} holds {len(waveforms)} normalized_driver_waveform groups")
    driver_waveform = _string(waveforms[0], "driver_waveform_name", f"normalized_driver_waveform in {place}")

    return KitConventions(
        time_unit=units["time_unit"],
        voltage_unit=units["voltage_unit"],
        current_unit=units["current_unit"],
        leakage_power_unit=units["leakage_power_unit"],
        pulling_resistance_unit=units["pulling_resistance_unit"],
        capacitive_load_unit=_capacitive_load_unit(library, place),
        delay_model=_string(library, "delay_model", place),
        thresholds=thresholds,
        slew_derate_from_library=_number(library, "slew_derate_from_library", place),
        driver_waveform=driver_waveform,
    )


def read_corner_header(corner_name, path=None):
    path = Path(path) if path else kit_liberty_path(corner_name)
    place = f"the header of {path}"
    library = _parse(_header_text(path), place)

    # read every voltage_map line
    voltage_map = {}
    for attribute in library.attributes:
        if attribute.name != "voltage_map":
            continue
        value = attribute.value
        if not isinstance(value, list) or len(value) != 2:
            raise GarbledKitText(f"voltage_map in {place} is not a name and a voltage: {value}")
        name = _text(value[0], "voltage_map name", place)
        if name in voltage_map:
            raise RepeatedKitAttribute(f"voltage_map {name} is given twice in {place}")
        voltage_map[name] = _float(value[1], f"voltage_map {name}", place)
    if not voltage_map:
        raise MissingKitAttribute("voltage_map", place)

    # read default operating conditions
    conditions_name = _string(library, "default_operating_conditions", place)
    groups = library.get_groups("operating_conditions", conditions_name)
    if not groups:
        raise MissingKitAttribute(f"operating_conditions ({conditions_name})", place)
    if len(groups) > 1:
        raise RepeatedKitAttribute(f"operating_conditions {conditions_name} is given twice in {place}")
    conditions_place = f"operating_conditions {conditions_name} in {place}"
    conditions = OperatingConditions(
        name=conditions_name,
        process=_number(groups[0], "process", conditions_place),
        temperature=_number(groups[0], "temperature", conditions_place),
        voltage=_number(groups[0], "voltage", conditions_place),
    )

    return KitCornerHeader(
        name=corner_name,
        nom_process=_number(library, "nom_process", place),
        nom_temperature=_number(library, "nom_temperature", place),
        nom_voltage=_number(library, "nom_voltage", place),
        voltage_map=voltage_map,
        operating_conditions=conditions,
    )


def read_cell(cell_name, path=None, lef=None):
    path = Path(path) if path else kit_liberty_path(CONVENTIONS_CORNER)
    lef = Path(lef) if lef else kit_lef_path()
    place = f"cell {cell_name} in {path}"
    cell = _parse(_cell_text(path, cell_name), place)

    # read power and ground pins
    pg_pins = []
    for group in cell.get_groups("pg_pin"):
        name = _group_name(group, place)
        pin_place = f"pg_pin {name} of {place}"
        pg_pins.append(PgPin(
            name=name,
            pg_type=_string(group, "pg_type", pin_place),
            voltage_name=_string(group, "voltage_name", pin_place),
            related_bias_pin=_string(group, "related_bias_pin", pin_place, required=False),
            physical_connection=_string(group, "physical_connection", pin_place, required=False),
        ))

    # read signal pins
    pins = []
    for group in cell.get_groups("pin"):
        name = _group_name(group, place)
        pin_place = f"pin {name} of {place}"
        pins.append(KitPin(
            name=name,
            direction=_string(group, "direction", pin_place),
            related_power_pin=_string(group, "related_power_pin", pin_place),
            related_ground_pin=_string(group, "related_ground_pin", pin_place),
            function=_string(group, "function", pin_place, required=False),
            power_down_function=_string(group, "power_down_function", pin_place, required=False),
            clock=_flag(group, "clock", pin_place),
            isolation_cell_data_pin=_flag(group, "isolation_cell_data_pin", pin_place),
            isolation_cell_enable_pin=_flag(group, "isolation_cell_enable_pin", pin_place),
        ))

    return KitCell(
        name=cell_name,
        area=read_area(cell_name, lef),
        cell_footprint=_string(cell, "cell_footprint", place),
        pg_pins=tuple(pg_pins),
        pins=tuple(pins),
        always_on=_flag(cell, "always_on", place),
        is_isolation_cell=_flag(cell, "is_isolation_cell", place),
        driver_waveform_rise=_string(cell, "driver_waveform_rise", place, required=False),
        driver_waveform_fall=_string(cell, "driver_waveform_fall", place, required=False),
        latch=_latch(cell, place),
        violation_delay_degrade_pct=_degrade_pct(cell, place),
    )


def _latch(cell, place):
    groups = cell.get_groups("latch")
    if not groups:
        return None
    if len(groups) > 1:
        raise RepeatedKitAttribute(f"{place} holds {len(groups)} latch groups")
    group = groups[0]
    if len(group.args) != 2:
        raise GarbledKitText(f"the latch group of {place} names {len(group.args)} states, not two")
    names = tuple(_text(name, "latch state", place) for name in group.args)
    latch_place = f"the latch group of {place}"
    return LatchGroup(names, _string(group, "data_in", latch_place), _string(group, "enable", latch_place))


def _degrade_pct(cell, place):
    # gather the criterion from every constraint group, which must agree
    values = set()
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            value = _attribute(timing, "violation_delay_degrade_pct", f"a timing group of {place}", False)
            if value is not None:
                values.add(_float(value, "violation_delay_degrade_pct", place))
    if len(values) > 1:
        raise GarbledKitText(f"{place} gives violation_delay_degrade_pct as {sorted(values)}")
    return values.pop() if values else None


def read_area(cell_name, lef=None):
    lef = Path(lef) if lef else kit_lef_path()
    place = f"LEF macro {cell_name} in {lef}"

    # find the macro
    lines = _read(lef).splitlines()
    starts = [i for i, line in enumerate(lines) if line.split() == ["MACRO", cell_name]]
    if not starts:
        raise MissingKitCell(f"{lef} has no macro {cell_name}")
    if len(starts) > 1:
        raise RepeatedKitAttribute(f"{lef} holds macro {cell_name} {len(starts)} times")
    end = next((i for i in range(starts[0] + 1, len(lines)) if lines[i].split() == ["END", cell_name]), None)
    if end is None:
        raise GarbledKitText(f"{place} has no END {cell_name} line")

    # read its SIZE line
    sizes = [match.group(1) for match in map(SIZE_LINE.match, lines[starts[0] + 1:end]) if match]
    if not sizes:
        raise MissingKitAttribute("SIZE", place)
    if len(sizes) > 1:
        raise RepeatedKitAttribute(f"SIZE is given {len(sizes)} times in {place}")
    values = SIZE_VALUES.match(sizes[0])
    if not values:
        raise GarbledKitText(f"the SIZE line of {place} does not read SIZE width BY height (it reads SIZE{sizes[0]})")
    width, height = (_float(value, "SIZE", place) for value in values.groups())
    if width <= 0 or height <= 0:
        raise GarbledKitText(f"SIZE in {place} is not positive: {width} BY {height}")
    return round(width * height, AREA_DECIMALS)


def check_corner_header(corner, written):
    # compare only corners the kit ships
    if not corner.kit_ships:
        return []
    shipped = read_corner_header(corner.name)
    lines = []

    # compare nominal values
    for name in ("nom_voltage", "nom_temperature", "nom_process"):
        _compare(lines, corner.name, name, getattr(written, name), getattr(shipped, name))

    # compare written voltage_map entries
    for name, volts in written.voltage_map.items():
        if name not in shipped.voltage_map:
            lines.append(f"{corner.name} voltage_map {name} is written as {volts!r} and the kit has none")
        else:
            _compare(lines, corner.name, f"voltage_map {name}", volts, shipped.voltage_map[name])

    # compare operating conditions
    ours, theirs = written.operating_conditions, shipped.operating_conditions
    if ours.name != theirs.name:
        lines.append(f"{corner.name} operating_conditions is written as {ours.name} and the kit has {theirs.name}")
    for name in ("process", "temperature", "voltage"):
        _compare(lines, corner.name, f"operating_conditions {name}", getattr(ours, name), getattr(theirs, name))
    return lines


def _compare(lines, corner_name, label, written, shipped):
    if abs(written - shipped) > FLOAT_TOLERANCE:
        lines.append(f"{corner_name} {label} is written as {written!r} and the kit has {shipped!r}")


def _read(path):
    if not path.is_file():
        raise MissingKitFile(f"kit file {path} is missing")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise GarbledKitText(f"{path} is not text: {error}") from error


def _header_text(path):
    if not path.is_file():
        raise MissingKitFile(f"kit file {path} is missing")

    # read up to the first cell group
    lines = []
    cut = False
    try:
        with path.open(encoding="utf-8") as stream:
            for line in stream:
                if CELL_LINE.match(line):
                    cut = True
                    break
                lines.append(line)
    except UnicodeDecodeError as error:
        raise GarbledKitText(f"{path} is not text: {error}") from error
    text = "".join(lines)

    # close the library group after a cut
    depth = _depth(text, f"the header of {path}")
    expected = 1 if cut else 0
    if depth > expected:
        raise GarbledKitText(f"the header of {path} leaves {depth - expected} group(s) unclosed")
    if depth < expected:
        raise GarbledKitText(f"the header of {path} closes its library before the first cell")
    return text + "}\n" if cut else text


def _cell_text(path, cell_name):
    if not cell_name.strip():
        raise MissingKitCell(f"an empty cell name was asked of {path}")
    text = _read(path)

    # find the cell line
    pattern = re.compile(rf'[ \t]*cell\s*\(\s*"?{re.escape(cell_name)}"?\s*\)\s*\{{')
    matches = []
    found = text.find(cell_name)
    while found >= 0:
        line_start = text.rfind("\n", 0, found) + 1
        match = pattern.match(text, line_start)
        if match and (not matches or matches[-1].start() != line_start):
            matches.append(match)
        found = text.find(cell_name, found + len(cell_name))
    if not matches:
        raise MissingKitCell(f"{path} has no cell group {cell_name}")
    if len(matches) > 1:
        raise RepeatedKitAttribute(f"{path} holds cell group {cell_name} {len(matches)} times")

    # match braces from the cell line
    start = matches[0].start()
    depth = 0
    for token in BRACE_TOKEN.finditer(text, start):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text[start:token.end()] + "\n"
    raise GarbledKitText(f"cell group {cell_name} in {path} is never closed")


def _depth(text, place):
    depth = 0
    for token in BRACE_TOKEN.finditer(text):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth < 0:
                line = text.count("\n", 0, token.start()) + 1
                raise GarbledKitText(f"{place} closes a group it never opened at line {line}")
    return depth


def _parse(text, place):
    try:
        return parse_liberty(text)
    except ParserError as error:
        raise GarbledKitText(f"liberty-parser cannot read {place}: {error}") from error


def _attribute(group, name, place, required):
    values = [attribute.value for attribute in group.attributes if attribute.name == name]
    if len(values) > 1:
        raise RepeatedKitAttribute(f"{name} is given {len(values)} times in {place}")
    if not values:
        if required:
            raise MissingKitAttribute(name, place)
        return None
    return values[0]


def _string(group, name, place, required=True):
    value = _attribute(group, name, place, required)
    return None if value is None else _text(value, name, place)


def _number(group, name, place):
    return _float(_attribute(group, name, place, True), name, place)


def _flag(group, name, place):
    value = _string(group, name, place, required=False)
    if value is None:
        return None
    if value not in ("true", "false"):
        raise GarbledKitText(f"{name} of {place} is neither true nor false: {value!r}")
    return value == "true"


def _capacitive_load_unit(library, place):
    value = _attribute(library, "capacitive_load_unit", place, True)
    if not isinstance(value, list) or len(value) != 2:
        raise GarbledKitText(f"capacitive_load_unit in {place} is not a scale and a unit: {value}")
    return (_float(value[0], "capacitive_load_unit", place), _text(value[1], "capacitive_load_unit", place))


def _group_name(group, place):
    if len(group.args) != 1:
        raise GarbledKitText(f"a {group.group_name} group of {place} has {len(group.args)} names")
    return _text(group.args[0], f"{group.group_name} name", place)


def _text(value, name, place):
    if isinstance(value, EscapedString):
        value = value.value
    if not isinstance(value, str):
        raise GarbledKitText(f"{name} of {place} is not a string: {value}")
    return value


def _float(value, name, place):
    number = None
    if isinstance(value, str):
        try:
            number = float(value)
        except ValueError:
            pass
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        number = float(value)
    if number is None or not math.isfinite(number):
        raise GarbledKitText(f"{name} of {place} is not a number: {value}")
    return number
