"""Inversion study: prediction against direct sweeps"""

import json
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from opvert.cells import characterize, kit
from opvert.devices import watch
from opvert.inversion import model, predict, report, run, stages
from opvert.inversion.compare import prediction_misses
from opvert.inversion.detect import detect

INVERSION_ROOT = Path("build/inversion")
GROUND_TYPES = ("primary_ground",)
STAGING = "staging"
RESULTS = ("devices", "cells", "inversion.json", "comparison.txt", "summary.md", "report.md")


@dataclass(frozen=True)
class Case:
    """One arc edge at one supply, measured and predicted."""
    cell: str
    arc: str
    edge: str
    vdd: float
    measured: object
    predicted: object
    predicted_ps: tuple
    stages: tuple
    weights: tuple
    misses: tuple

    @property
    def agrees(self):
        return not self.misses


def rails(transistors, kit_cell):
    # take the one power and one ground pin that the channels reach
    channels = {net for transistor in transistors for net in (transistor.drain, transistor.source)}
    power = [pin.name for pin in kit_cell.pg_pins if pin.pg_type in characterize.POWER_TYPES and pin.name in channels]
    ground = [pin.name for pin in kit_cell.pg_pins if pin.pg_type in GROUND_TYPES and pin.name in channels]
    if len(power) != 1 or len(ground) != 1:
        raise stages.StageError(f"{kit_cell.name}: the channels reach power pins {power or 'none'} and ground pins "
                                f"{ground or 'none'}, where one of each is needed")
    return power[0], ground[0]


def device_fits(watch_result):
    # read the fitted VTH, mu0 and theta of every swept geometry
    return {item.device.label: {parameter: item.fits[parameter] for parameter in ("vth", "mu0", "theta")
                                if parameter in item.fits}
            for item in watch_result.devices}


def predict_case(swept, key, vdd, transistors, kit_cell, fits):
    cell, arc, edge = key
    record = swept.crossings[key][vdd]
    crossings = {net: stages.Crossing(time, direction) for net, (time, direction) in record["nets"].items()}
    power, ground = rails(transistors, kit_cell)
    path = stages.critical_path(transistors, arc.split("-")[0], swept.outputs[cell], crossings, power, ground)
    shares = stages.weights(path)
    delays = predict.predicted_delays(path, shares, fits, vdd, np.array(model.SWEEP_TEMPERATURES), record["delay_ps"])
    return path, shares, tuple(float(value) for value in delays)


def cases(swept, fits, kit_cells):
    transistors = {cell: stages.read_transistors(netlist, cell) for cell, netlist in swept.netlists.items()}
    measured = swept.detections()
    found = []
    for key in swept.delays:
        cell, arc, edge = key
        for vdd in swept.supplies:
            detection = measured[key, vdd]

            # predict at the measured repeatability, so both sides resolve turns alike
            try:
                path, shares, delays = predict_case(swept, key, vdd, transistors[cell], kit_cells[cell], fits)
                predicted = detect(model.SWEEP_TEMPERATURES, delays, swept.repeatability[key][vdd])
                misses = tuple(prediction_misses(detection, predicted))
            except (stages.StageError, predict.PredictionError) as error:
                path, shares, delays, predicted = (), (), (), None
                misses = (f"not predicted: {type(error).__name__}: {error}",)
            found.append(Case(cell, arc, edge, vdd, detection, predicted, delays, tuple(path), tuple(shares), misses))
    return found


def comparison_lines(found):
    # one line per arc edge and supply, then the agreement share
    lines = []
    for case in found:
        verdict = "agrees" if case.agrees else "; ".join(case.misses)
        lines.append(f"{short(case.cell)} {case.arc} {case.edge} {case.vdd:.2f} V: measured "
                     f"{report.token(case.measured, '-')}, predicted {report.token(case.predicted, '-')}: {verdict}")
    agreeing = sum(case.agrees for case in found)
    lines.append(f"agreement {agreeing} of {len(found)} ({100 * agreeing / len(found):.1f} %)")
    return lines


def short(cell):
    return cell.split("__")[-1]


def records(swept, found):
    # keep the sweeps, detections and predictions of the run
    by_key = {(case.cell, case.arc, case.edge, case.vdd): case for case in found}
    entries = []
    for key in swept.delays:
        for vdd in swept.supplies:
            case = by_key[(*key, vdd)]
            entries.append({
                "cell": key[0], "arc": key[1], "edge": key[2], "vdd": vdd,
                "point": list(swept.points[key[0], key[1]]),
                "delays_ps": list(swept.delays_at(key, vdd, model.SWEEP_TEMPERATURES)),
                "repeatability_ps": swept.repeatability[key][vdd],
                "extrapolated_ps": {f"{t:g}": value for t, value in swept.extrapolated.get(key, {}).get(vdd, {}).items()},
                "measured": report.token(case.measured, "-"),
                "threshold_ps": case.measured.threshold_ps,
                "span_ps": case.measured.span_ps,
                "predicted": report.token(case.predicted, "-"),
                "predicted_ps": list(case.predicted_ps),
                "stages": [{"net": stage.net, "edge": stage.edge, "previous": stage.previous,
                            "drivers": [device.label for device in stage.drivers], "delay_ps": stage.delay_s * 1e12,
                            "weight": weight} for stage, weight in zip(case.stages, case.weights)],
                "misses": list(case.misses),
            })
    return entries


def run_study(config, supplies, out_dir, run_name, extrapolated=(), jobs=None, root=Path("."), out=print):
    out_dir = Path(out_dir)
    supplies = tuple(float(vdd) for vdd in supplies)
    run.check_supplies(supplies)
    run.check_extrapolated(extrapolated)

    # Remove the old results but keep the folder, which may hold the run's own lock, and stage the new
    # results inside it, so that a failed run leaves no report that reads as a good one.
    out_dir.mkdir(parents=True, exist_ok=True)
    staging = out_dir / STAGING
    for name in (*RESULTS, STAGING):
        old = out_dir / name
        if old.is_dir():
            shutil.rmtree(old)
        elif old.exists():
            old.unlink()
    staging.mkdir()

    # fit the devices, then sweep the cells with their internal node crossings
    out(f"device watch of {config.name} in {staging / 'devices'}")
    fitted = watch.run_watch(config, staging / "devices")
    fits = device_fits(fitted)
    swept = run.measure(config, staging / "cells", supplies, jobs=jobs, root=root, crossings=True,
                        extrapolated=extrapolated, out=out)
    kit_cells = {cell: kit.read_cell(cell) for cell in swept.netlists}
    found = cases(swept, fits, kit_cells)

    # write the records, the comparison and the report
    lines = comparison_lines(found)
    (staging / "comparison.txt").write_text("\n".join(lines) + "\n")
    (staging / "inversion.json").write_text(json.dumps({
        "configuration": config.name, "run": run_name, "supplies": list(supplies),
        "temperatures": list(model.SWEEP_TEMPERATURES), "extrapolated": [float(t) for t in extrapolated],
        "cpu_s": swept.cpu, "cases": records(swept, found)}, indent=1) + "\n")
    (staging / "summary.md").write_text(report.summary_text(config, swept, found, run_name))
    (staging / "report.md").write_text(report.report_text(config, swept, found, run_name))

    # put the results in place, the report last
    for name in RESULTS:
        (staging / name).rename(out_dir / name)
    staging.rmdir()
    for line in lines:
        out(line)
    return found
