"""Device watch plots"""

import math
import re
from pathlib import Path

import numpy as np
from matplotlib import rc_context
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

from opvert.devices import fit
from opvert.devices.watch import PARAMETERS
from opvert.temperature import KIT_RANGE_C

TITLES = {"vth": "VTH", "ss": "SS", "slope_factor": "slope factor", "mu0": "mu0", "theta": "theta"}
COLOURS = ("tab:blue", "tab:orange")
EXTRAPOLATED_GREY = "0.6"
SHADE_GREY = "0.92"
DPI = 100
UNSAFE = re.compile(r"[^A-Za-z0-9._-]+")


def file_name(label):
    return UNSAFE.sub("_", label.replace("/", "x")).strip("_") + ".png"


def curve_spans(extrapolated):
    low, high = KIT_RANGE_C
    spans = [(low, high, "-")]
    below = [t for t in extrapolated if t < low]
    above = [t for t in extrapolated if t > high]
    if below:
        spans.insert(0, (min(below), low, "--"))
    if above:
        spans.append((high, max(above), "--"))
    return spans


def measured(item, temperatures, parameter):
    points = []
    for celsius in temperatures:
        value = item.values.get(celsius, {}).get(parameter)
        if value is not None and math.isfinite(value):
            points.append((celsius, value))
    return points


def scatter(axes, points, **style):
    if points:
        x, y = zip(*points)
        axes.plot(x, y, linestyle="none", markersize=5, **style)


def draw_panel(axes, parameter, unit, series, extrapolated):
    notes = []
    for (name, config, item), colour in zip(series, COLOURS):
        if item is None:
            notes.append(f"{name}: device not run")
            continue

        # draw the fitted curve, dashed where it is extrapolated
        fitted = item.fits[parameter]
        if fitted is None:
            notes.append(f"{name}: fit failed")
        else:
            for start, stop, style in curve_spans(config.extrapolated_temperatures):
                celsius = np.linspace(start, stop, 60)
                axes.plot(celsius, fit.evaluate(fitted, celsius), style, color=colour, linewidth=0.8)

        # mark the points by role
        scatter(axes, measured(item, config.fit_temperatures, parameter), marker="o", color=colour)
        scatter(axes, measured(item, config.unseen_temperatures, parameter), marker="s",
                markerfacecolor="none", markeredgecolor=colour)
        scatter(axes, measured(item, config.extrapolated_temperatures, parameter), marker="D",
                markerfacecolor=EXTRAPOLATED_GREY, markeredgecolor=colour)

        # count the points whose extraction failed
        missing = len(config.temperatures) - len(measured(item, config.temperatures, parameter))
        if missing:
            notes.append(f"{name}: {missing} point{'s' if missing > 1 else ''} failed")

    # shade and label the region outside the kit's range
    low, high = KIT_RANGE_C
    if extrapolated:
        margin = 5.0
        left, right = min(extrapolated + [low]) - margin, max(extrapolated + [high]) + margin
        axes.set_xlim(left, right)
        for start, stop in ((left, low), (high, right)):
            if stop - start > margin:
                axes.axvspan(start, stop, color=SHADE_GREY, zorder=0)
                axes.text((start + stop) / 2, 0.02, "extrapolated", transform=axes.get_xaxis_transform(),
                          ha="center", va="bottom", rotation=90, fontsize=7, color="0.4")

    axes.set_title(TITLES[parameter], fontsize=10, loc="left")
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel(f"{TITLES[parameter]} ({unit})" if unit else TITLES[parameter], fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3, color="0.85")
    if notes:
        axes.text(1.0, 1.02, "\n".join(notes), transform=axes.transAxes, ha="right", va="bottom",
                  fontsize=7, color="tab:red")


def legend_entries(series, extrapolated):
    handles = []
    for (name, config, item), colour in zip(series, COLOURS):
        handles += [
            Line2D([], [], linestyle="none", marker="o", color=colour, label=f"{name} fit points"),
            Line2D([], [], linestyle="none", marker="s", markerfacecolor="none", markeredgecolor=colour,
                   label=f"{name} unseen points"),
            Line2D([], [], color=colour, label=f"{name} fitted curve"),
        ]
        if config.extrapolated_temperatures:
            handles += [
                Line2D([], [], linestyle="--", color=colour, label=f"{name} curve, extrapolated"),
                Line2D([], [], linestyle="none", marker="D", markerfacecolor=EXTRAPOLATED_GREY,
                       markeredgecolor=colour, label=f"{name} points, extrapolated"),
            ]
    if extrapolated:
        handles.append(Patch(color=SHADE_GREY, label="outside -40 C to 125 C, extrapolated"))
    return handles


def plot_device(path, label, series, units):
    extrapolated = sorted({t for _, config, _ in series for t in config.extrapolated_temperatures})

    # Draw without anti-aliasing, which keeps a plot near 50 kB instead of 130 kB.
    with rc_context({"lines.antialiased": False, "patch.antialiased": False, "text.antialiased": False}):
        figure = Figure(figsize=(10, 6.4))
        FigureCanvasAgg(figure)
        grid = figure.subplots(2, 3)

        # five panels, then the legend in the sixth
        for axes, parameter in zip(grid.flat, PARAMETERS):
            draw_panel(axes, parameter, units[parameter], series, extrapolated)
        legend_axes = grid.flat[len(PARAMETERS)]
        legend_axes.axis("off")
        legend_axes.legend(handles=legend_entries(series, extrapolated), loc="center", fontsize=8,
                           frameon=False)

        figure.suptitle(label, fontsize=11)
        figure.tight_layout()
        figure.savefig(path, dpi=DPI, format="png")
    return path


def write_plots(labels, series_of, plot_dir, units):
    plot_dir = Path(plot_dir)
    plot_dir.mkdir(parents=True, exist_ok=True)
    paths = {}
    for index, label in enumerate(labels, 1):
        print(f"plot {index} of {len(labels)}: {label}", flush=True)
        paths[label] = plot_device(plot_dir / file_name(label), label, series_of(label), units)
    return paths
