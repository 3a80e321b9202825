"""Cell watch at the measurement points"""

from pathlib import Path

from opvert.compare import CellResultSet
from opvert.cells import build
from opvert.cells.corners import HIGHEST_TEMPERATURE, LOWEST_TEMPERATURE
from opvert.inversion import model, run

BASELINE_TEMPERATURES = (-40.0, 25.0, 125.0)
EDGES = ("rise", "fall")


class PointRunError(build.BuildError):
    """A cell could not be measured at its measurement points."""


def check_temperatures(temperatures):
    if not temperatures:
        raise PointRunError("name at least one temperature")
    for temperature in temperatures:
        if not LOWEST_TEMPERATURE <= temperature <= HIGHEST_TEMPERATURE:
            raise PointRunError(f"{temperature:g} C lies outside -40 C to 125 C, where the kit's models are "
                                f"trusted, and enters no result")


def measure(config, run_root, temperatures=BASELINE_TEMPERATURES, supplies=model.GRID_SUPPLIES, jobs=None,
            root=Path("."), source=None, cells=None, out=print):
    check_temperatures(temperatures)

    # sweep the configuration's own supply and the inversion supplies in one process per cell
    swept = run.measure(config, run_root, (config.vdd, *supplies), jobs=jobs, root=root, source=source,
                        cells=cells, extra_temperatures=temperatures, out=out)
    return result_set(swept, temperatures, supplies)


def result_set(swept, temperatures, supplies):
    # read the delays at the configuration's supply and the detector's results at the inversion supplies
    delays = {key: swept.delays_at(key, swept.vdd, temperatures) for key in swept.delays}
    detections = swept.detections(supplies)
    turns = {key: tuple(detections[key, float(vdd)].summary() for vdd in supplies) for key in swept.delays}
    return CellResultSet(swept.name, swept.source, swept.vdd, tuple(float(t) for t in temperatures),
                         dict(swept.points), delays, tuple(float(v) for v in supplies), turns)
