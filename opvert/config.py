"""Configuration loader"""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from opvert import spice
from opvert.cells import corners
from opvert.temperature import in_kit_range, is_finite_number

PROCESS_SECTIONS = ("tt", "ss", "ff", "sf", "fs")
RANDOM_SECTION = re.compile(r"(_mm$|^mc$|^mc_|_mc$)", re.IGNORECASE)
OPTION_TOKEN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*(=[A-Za-z0-9_.+-]+)?$")
LIB_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)

DEFAULTS = {
    "models": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
    "section": "tt",
    "options": "klu method=gear reltol=1e-3",
    "vdd": 1.8,
    "fit_temperatures": [-40, -15, 0, 25, 55, 85, 100, 125],
    "unseen_temperatures": [-30, 10, 40, 70, 110],
    "extrapolated_temperatures": [],
}
MINIMUM_FIT_POINTS = 4

# The gate sweep ends at vdd, and below 1.50 V it misses the transconductance peak of the hvt pfet
# at -40 C (section sf fails at 1.45 V, tt at 1.40 V). The top is the corners' own.
LOWEST_SUPPLY = 1.50
HIGHEST_SUPPLY = corners.HIGHEST_SUPPLY
SUPPLY_REASON = (f"below {LOWEST_SUPPLY:.2f} V the gate sweep, which ends at vdd, misses the transconductance "
                 f"peak of the hvt pfet at -40 C, and {HIGHEST_SUPPLY:.2f} V is the top of the kit's corners")


class ConfigError(ValueError):
    """A configuration that must not be run."""


@dataclass(frozen=True)
class Configuration:
    name: str
    models: Path
    section: str
    options: str
    vdd: float
    fit_temperatures: tuple
    unseen_temperatures: tuple
    extrapolated_temperatures: tuple = ()
    header: Path | None = field(default=None)

    @property
    def temperatures(self):
        return self.fit_temperatures + self.unseen_temperatures + self.extrapolated_temperatures

    def models_line(self):
        if self.header is not None:
            return f".include {self.header}"
        return f".lib {self.models} {self.section}"


def read_toml(path, error):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path} is not valid TOML: {problem}") from None


def lib_sections(path):
    sections = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = LIB_SECTION.match(line)
            if match:
                sections.append(match.group(1))
    return sections


def expand_path(text):
    if "$PDK_ROOT" in text and not os.environ.get("PDK_ROOT"):
        raise ConfigError("PDK_ROOT is not set, so the model library cannot be found")
    return Path(os.path.expandvars(text))


def check_section(section, models):
    if RANDOM_SECTION.search(section):
        raise ConfigError(f"section '{section}' loads random mismatch or Monte Carlo variation and is refused")
    if section not in PROCESS_SECTIONS:
        raise ConfigError(f"section '{section}' is not a plain process section ({', '.join(PROCESS_SECTIONS)})")
    if section not in lib_sections(models):
        raise ConfigError(f"section '{section}' is not a .lib section of {models}")


def check_temperatures(fit, unseen, extrapolated):
    for name, values in (("fit_temperatures", fit), ("unseen_temperatures", unseen),
                         ("extrapolated_temperatures", extrapolated)):
        if not isinstance(values, list) or not all(is_finite_number(value) for value in values):
            raise ConfigError(f"{name} must be a list of numbers in Celsius")
        if len(set(values)) != len(values):
            raise ConfigError(f"{name} repeats a temperature")
    for name, values in (("fit_temperatures", fit), ("unseen_temperatures", unseen)):
        outside = [value for value in values if not in_kit_range(value)]
        if outside:
            raise ConfigError(f"{name} holds {outside} C, outside the kit's -40 C to 125 C")
    inside = [value for value in extrapolated if in_kit_range(value)]
    if inside:
        raise ConfigError(f"extrapolated_temperatures holds {inside} C, inside the kit's -40 C to 125 C")
    shared = sorted(set(fit) & set(unseen))
    if shared:
        raise ConfigError(f"{shared} C stands in both the fit and the unseen temperatures")
    if len(fit) < MINIMUM_FIT_POINTS:
        raise ConfigError(f"fit_temperatures needs at least {MINIMUM_FIT_POINTS} points for the fit's standard errors")
    if not unseen:
        raise ConfigError("unseen_temperatures is empty, so the replay has nothing to judge")


def check_options(options):
    if not isinstance(options, str) or not options.split():
        raise ConfigError("options must be a non-empty string of ngspice options")
    for token in options.split():
        if not OPTION_TOKEN.match(token):
            raise ConfigError(f"option '{token}' is not of the form name or name=value")

    # accept only what the read-back of the options in force can confirm
    try:
        spice.expected_options(options)
    except spice.UnverifiableOption as error:
        raise ConfigError(str(error)) from None


def check_vdd(vdd):
    if not is_finite_number(vdd):
        raise ConfigError(f"vdd {vdd!r} is not a number of volts")
    if not LOWEST_SUPPLY <= vdd <= HIGHEST_SUPPLY:
        raise ConfigError(f"vdd {vdd:g} V is outside the checked supply range {LOWEST_SUPPLY:.2f} V to "
                          f"{HIGHEST_SUPPLY:.2f} V of the device watch ({SUPPLY_REASON})")


def from_mapping(name, data):
    unknown = sorted(set(data) - set(DEFAULTS))
    if unknown:
        raise ConfigError(f"{name}: unknown key {', '.join(unknown)}")
    values = dict(DEFAULTS, **data)

    # check the model library and its section
    if not isinstance(values["models"], str):
        raise ConfigError(f"{name}: models must be a path")
    if not isinstance(values["section"], str):
        raise ConfigError(f"{name}: section must be a name")
    models = expand_path(values["models"])
    if not models.is_file():
        raise ConfigError(f"{name}: model library {models} does not exist")
    check_section(values["section"], models)

    # check the options, supply and temperatures
    check_options(values["options"])
    check_vdd(values["vdd"])
    check_temperatures(values["fit_temperatures"], values["unseen_temperatures"],
                       values["extrapolated_temperatures"])

    return Configuration(
        name=name,
        models=models,
        section=values["section"],
        options=values["options"],
        vdd=float(values["vdd"]),
        fit_temperatures=tuple(float(t) for t in values["fit_temperatures"]),
        unseen_temperatures=tuple(float(t) for t in values["unseen_temperatures"]),
        extrapolated_temperatures=tuple(float(t) for t in values["extrapolated_temperatures"]),
    )


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None

    # take no section by default, so that an empty file is not run as tt under its own name
    if "section" not in data:
        raise ConfigError(f"{path} names no section, and a configuration must at least name its section "
                          f"({', '.join(PROCESS_SECTIONS)})")
    return from_mapping(path.stem, data)
