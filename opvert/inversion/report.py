"""Inversion report"""

from opvert.inversion import model
from opvert.inversion.compare import format_summary

NOMINAL_SUPPLY = 1.80


def shown_supplies(supplies):
    # show the lowest and highest supplies swept, and 1.80 V between them where swept, else the middle one
    ordered = sorted(supplies)
    middle = NOMINAL_SUPPLY if NOMINAL_SUPPLY in ordered else ordered[len(ordered) // 2]
    return sorted({ordered[0], middle, ordered[-1]})


def result_text(detection):
    if detection is None:
        return "not predicted"
    summary = detection.summary()
    worst = "not resolved" if summary.worst_celsius is None else f"{summary.worst_celsius:.4g} C"
    if summary.kind == model.FLAT:
        return f"flat, worst {worst}"
    if summary.kind == model.NONE:
        return f"none ({'slower hot' if summary.slope > 0 else 'slower cold'}), worst {worst}"
    turns = ", ".join(f"{turn.kind} {turn.celsius:.4g} C" for turn in summary.turns)
    return f"{turns}, worst {worst}"


def report_text(config, swept, found, run_name):
    agreeing = sum(case.agrees for case in found)
    lines = [
        f"# Inversion study of configuration {config.name}",
        "",
        f"This report was written by {run_name}. Section {config.section}, options {config.options}. Every arc "
        f"edge is swept at its measurement point every {model.STEP_K:g} K from {model.LOWEST_TEMPERATURE:g} C to "
        f"{model.HIGHEST_TEMPERATURE:g} C at {len(swept.supplies)} supplies "
        f"({', '.join(f'{vdd:.2f}' for vdd in swept.supplies)} V). A turn is accepted where the delay on both "
        f"sides differs from it by {model.THRESHOLD_FACTOR:g} times the repeatability, measured against reruns at "
        f"reltol = {model.REPEAT_RELTOL:g} with a step cap of {model.REPEAT_STEP_PS:g} ps at "
        f"{', '.join(f'{t:g}' for t in model.REPEAT_TEMPERATURES)} C. The prediction comes from the fitted VTH, "
        f"mu0 and theta of each stage's drivers, weighted by the stage delays read from the internal node "
        f"crossings at 25 C, and is judged at the same threshold.",
        "",
        "## Predicted against measured",
        "",
        f"The prediction agrees with the direct sweep in {agreeing} of {len(found)} cases "
        f"({100 * agreeing / len(found):.1f} %). A case disagrees where a turn temperature differs by more than "
        f"{model.AGREEMENT_K:g} K, where one side finds a sign change and the other does not, or where the slopes "
        f"disagree. This share is a reported figure and gates nothing.",
        "",
        "| cell | arc | edge | supply (V) | threshold (ps) | span (ps) | measured | predicted | disagreement |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for case in found:
        lines.append(f"| {case.cell.split('__')[-1]} | {case.arc} | {case.edge} | {case.vdd:.2f} | "
                     f"{case.measured.threshold_ps:.3g} | {case.measured.span_ps:.3g} | "
                     f"{result_text(case.measured)} | {result_text(case.predicted)} | "
                     f"{'; '.join(case.misses) or 'none'} |")

    # delay against temperature at a few supplies, with the prediction beside it
    shown = shown_supplies(swept.supplies)
    lines += ["", "## Delay against temperature", "",
              f"Delays in ps at {', '.join(f'{vdd:.2f}' for vdd in shown)} V, measured and predicted. Rows marked "
              f"extrapolated lie outside {model.LOWEST_TEMPERATURE:g} C to {model.HIGHEST_TEMPERATURE:g} C, where "
              f"the kit's models are not trusted. They are simulated only when asked for and enter no result."]
    by_key = {(case.cell, case.arc, case.edge, case.vdd): case for case in found}
    for key in swept.delays:
        cell, arc, edge = key
        slew, load = swept.points[cell, arc]
        lines += ["", f"### {cell.split('__')[-1]} {arc} {edge} ({slew:g} ns, {load * 1e3:g} fF)", ""]
        header = ["temperature (C)"] + [f"{side} {vdd:.2f} V" for vdd in shown for side in ("measured", "predicted")]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        extrapolated = sorted({t for vdd in shown for t in swept.extrapolated.get(key, {}).get(vdd, {})})
        rows = sorted([(t, False) for t in model.SWEEP_TEMPERATURES] + [(t, True) for t in extrapolated])
        for temperature, outside in rows:
            cells = [f"{temperature:g} (extrapolated)" if outside else f"{temperature:g}"]
            for vdd in shown:
                case = by_key[(*key, vdd)]
                if outside:
                    cells += [f"{swept.extrapolated[key][vdd][temperature]:.2f}", "-"]
                    continue
                index = model.SWEEP_TEMPERATURES.index(temperature)
                predicted = f"{case.predicted_ps[index]:.2f}" if case.predicted_ps else "-"
                cells += [f"{swept.delays[key][vdd][swept.temperatures.index(temperature)]:.2f}", predicted]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def token(detection, missing="not predicted"):
    return missing if detection is None else format_summary(detection.summary())


def summary_text(config, swept, found, run_name):
    agreeing = sum(case.agrees for case in found)
    lines = [
        f"# Inversion summary of configuration {config.name}",
        "",
        f"This summary was written by {run_name} beside its full report. Each entry is the measured "
        f"`WORST,INVERSION` of one arc edge at one supply (WORST is the worst-case temperature in C or `u` when "
        f"not resolved, INVERSION is `none-` for slower cold, `none+` for slower hot, `flat`, or each peak `p` and "
        f"trough `t` with its temperature). Where the prediction disagrees, its own result follows in brackets. "
        f"The prediction agrees in {agreeing} of {len(found)} cases ({100 * agreeing / len(found):.1f} %).",
        "",
        "| cell | arc | edge | " + " | ".join(f"{vdd:.2f} V" for vdd in swept.supplies) + " |",
        "|---|---|---|" + "---|" * len(swept.supplies),
    ]

    # one row per arc edge, one column per supply
    by_key = {(case.cell, case.arc, case.edge, case.vdd): case for case in found}
    for key in swept.delays:
        entries = []
        for vdd in swept.supplies:
            case = by_key[(*key, vdd)]
            entry = token(case.measured)
            entries.append(entry if case.agrees else f"{entry} ({token(case.predicted)})")
        lines.append(f"| {key[0].split('__')[-1]} | {key[1]} | {key[2]} | " + " | ".join(entries) + " |")
    return "\n".join(lines) + "\n"
