"""Cell model records"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass(frozen=True)
class KitPin:
    name: str
    direction: str
    related_power_pin: str
    related_ground_pin: str
    function: str | None = None
    power_down_function: str | None = None
    clock: bool | None = None
    isolation_cell_data_pin: bool | None = None
    isolation_cell_enable_pin: bool | None = None


@dataclass(frozen=True)
class LatchGroup:
    names: tuple[str, str]
    data_in: str
    enable: str


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    cell_footprint: str
    pg_pins: tuple[PgPin, ...]
    pins: tuple[KitPin, ...]
    always_on: bool | None = None
    is_isolation_cell: bool | None = None
    driver_waveform_rise: str | None = None
    driver_waveform_fall: str | None = None
    latch: LatchGroup | None = None
    violation_delay_degrade_pct: float | None = None

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    @property
    def inputs(self):
        return tuple(pin for pin in self.pins if pin.direction == "input")

    @property
    def outputs(self):
        return tuple(pin for pin in self.pins if pin.direction == "output")


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float


@dataclass(frozen=True)
class KitConventions:
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    delay_model: str
    thresholds: dict
    slew_derate_from_library: float
    driver_waveform: str


@dataclass(frozen=True)
class KitCornerHeader:
    name: str
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    voltage_map: dict
    operating_conditions: OperatingConditions


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class Curve:
    index_1: list[float]
    values: list[float]


@dataclass
class TimingArc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    tables: dict[str, Table]
    side_states: dict[str, dict[str, int]] = field(default_factory=dict)
    power: dict[str, Table] = field(default_factory=dict)


@dataclass
class Constraint:
    pin: str
    related_pin: str
    timing_type: str
    tables: dict[str, Table | Curve]


@dataclass
class Leakage:
    when: str
    value_nw: float


@dataclass
class CellModel:
    kit: KitCell
    corner: str
    capacitance: dict[str, tuple[float, float]]
    arcs: list[TimingArc]
    leakage: list[Leakage]
    max_capacitance: dict[str, float]
    max_transition: float
    input_power: dict[str, dict[str, Curve]] = field(default_factory=dict)
    constraints: list[Constraint] = field(default_factory=list)
    input_power_when: dict[str, str] = field(default_factory=dict)
