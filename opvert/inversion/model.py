"""Inversion results"""

from dataclasses import dataclass

LOWEST_TEMPERATURE = -40.0
HIGHEST_TEMPERATURE = 125.0
STEP_K = 5.0
SWEEP_TEMPERATURES = tuple(LOWEST_TEMPERATURE + STEP_K * k for k in range(34))
REPEAT_TEMPERATURES = (-40.0, 45.0, 125.0)
REPEAT_RELTOL = 1e-5
REPEAT_STEP_PS = 2.0
THRESHOLD_FACTOR = 5.0
AGREEMENT_K = 20.0
GRID_SUPPLIES = (1.40, 1.60, 1.80, 1.95)
STUDY_SUPPLIES = tuple(round(1.20 + 0.05 * k, 2) for k in range(16))
PEAK = "peak"
TROUGH = "trough"
TURNS = "turns"
NONE = "none"
FLAT = "flat"


@dataclass(frozen=True)
class Turn:
    celsius: float
    kind: str


@dataclass(frozen=True)
class Summary:
    """What the baseline keeps of one arc edge at one supply."""
    kind: str
    slope: int
    turns: tuple
    worst_celsius: float | None


@dataclass(frozen=True)
class Detection:
    """The detector's result for one arc edge at one supply.

    kind is TURNS, NONE or FLAT. slope is +1 where the arc is slower hot, -1 where it is slower cold
    and 0 when flat (or, where the ends are equal and the least-squares line is level, 0 with NONE). turns holds every accepted sign change of dDelay/dT in increasing temperature.
    worst_celsius is the temperature of the largest delay, and worst_resolved says whether it stands
    five repeatabilities above every rival maximum.
    """
    kind: str
    slope: int
    turns: tuple
    worst_celsius: float
    worst_resolved: bool
    threshold_ps: float
    span_ps: float
    slope_bound_ps_per_k: float | None = None

    def summary(self):
        # keep the slope only where no turn names the shape, as the baseline token does
        slope = self.slope if self.kind == NONE else 0
        return Summary(self.kind, slope, self.turns, self.worst_celsius if self.worst_resolved else None)
