#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  datasheet plots from a sign-off run
# ==============================================================================

import argparse
import json
import math
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from scipy import stats  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ammportfile_meas import MeasurementError, wrdata  # noqa: E402

PLOTS = ["wake", "timing", "access_supply", "margins"]
LIMITS = "signoff/ammportfile.limits.toml"
MACRO = "schematic periphery, extracted array"
SIZE = (8.0, 5.0)
DPI = 100
COLOURS = {"tt": "#303030", "ss": "#2060c0", "ff": "#c03020", "snfp": "#20a050", "fnsp": "#c08000"}


class PlotError(Exception):
    pass


def save(figure, path):
    # Saved as a 64-colour palette, since the histograms' antialiased edges
    # put a full-colour PNG over 100 kB.
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=64).save(path, optimize=True)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB", file=sys.stderr)


def spec_limit(root, name):
    path = root / LIMITS
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    for row in rows:
        if row.get("name") == name and "max" in row:
            return row["max"]
    raise PlotError(f"{path}: no row {name} with a max")


# ------------------------------------------------------------------------------
# Wake waveform
# ------------------------------------------------------------------------------


def plot_wake(run, folder, corner, out):
    path = folder / "spec" / "wake" / corner / "wake.txt"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    traces = [("sleep", "SLEEP"), ("vddv", "VDDV"), ("ready", "READY"), ("rdata0", "RDATA0"), ("rdata1", "RDATA1")]
    try:
        data = wrdata.read(path, ["time"] + [name for name, _ in traces])
    except MeasurementError as error:
        raise PlotError(str(error)) from None
    time = data["time"] * 1e9

    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=SIZE, dpi=DPI)
    for axis, (name, label) in zip(axes, traces):
        axis.plot(time, data[name], color="#2060c0", linewidth=0.9)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.2, 2.1)
        axis.set_yticks([0, 1.8])
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    axes[-1].set_xlim(time[0], time[-1])
    axes[0].set_title(f"Power-down and wake at {corner}, run {run} ({MACRO}), volts", fontsize=9)
    figure.tight_layout(h_pad=0.2)
    save(figure, out / "wake.png")


# ------------------------------------------------------------------------------
# Timing diagram
# ------------------------------------------------------------------------------

# A write, a read, power-down and wake at the pins, drawn and not simulated.
# Edges rise every 10 ns from 10 ns. Inputs change 1 ns after an edge, and
# RDATA settles an access time after the edge of its access.
PERIOD = 10.0
EDGES = 9
SETTLE = 4.0
BITS = {
    "WE":    [(0, 1), (11, 0)],
    "SLEEP": [(0, 0), (21, 1), (61, 0)],
    "READY": [(0, 1), (31, 0), (71, 1)],
}
BUSES = {
    "WADDR": [(0, "A"), (11, None)],
    "WDATA": [(0, "D"), (11, None)],
    "RADDR": [(0, "B"), (11, "A"), (21, "C"), (31, None), (71, "A"), (81, None)],
    "RDATA": [(0, None), (10 + SETTLE, "Q(B)"), (20, None), (20 + SETTLE, "D"), (30, None),
              (30 + SETTLE, "Q(C)"), (41, "0"), (80, None), (80 + SETTLE, "D"), (90, None)],
}
LANES = ["CLK", "WE", "WADDR", "WDATA", "RADDR", "RDATA", "SLEEP", "READY"]
EVENTS = [(10, "write A"), (20, "read A"), (30, "SLEEP captured"), (50, "header off"),
          (70, "wake"), (80, "read A")]
END = (EDGES + 1) * PERIOD


def draw_bit(axis, level, changes):
    times = [time for time, _ in changes] + [END]
    for (start, value), stop in zip(changes, times[1:]):
        axis.plot([start, stop], [level + 0.6 * value] * 2, color="black", linewidth=1)
        if stop < END:
            following = [value for time, value in changes if time == stop][0]
            axis.plot([stop, stop], [level + 0.6 * value, level + 0.6 * following], color="black", linewidth=1)


def draw_bus(axis, level, changes):
    slope = 0.4
    times = [time for time, _ in changes] + [END]
    for (start, value), stop in zip(changes, times[1:]):
        low, high = level, level + 0.6
        left = start + (slope if start > 0 else 0)
        right = stop - (slope if stop < END else 0)
        xs = [start, left, right, stop, right, left, start]
        ys = [level + 0.3, high, high, level + 0.3, low, low, level + 0.3]
        if value is None:
            axis.fill(xs, ys, facecolor="#d8d8d8", edgecolor="black", linewidth=0.8)
        else:
            axis.fill(xs, ys, facecolor="white", edgecolor="black", linewidth=0.8)
            axis.text((start + stop) / 2, level + 0.3, value, ha="center", va="center", fontsize=7)


def plot_timing(root, out):
    t_access = spec_limit(root, "t_access")
    t_wake = spec_limit(root, "t_wake")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    levels = {lane: len(LANES) - 1 - index for index, lane in enumerate(LANES)}

    # Clock and edges
    clock = [(0, 0)]
    for edge in range(1, EDGES + 1):
        clock += [(edge * PERIOD, 1), (edge * PERIOD + PERIOD / 2, 0)]
    draw_bit(axis, levels["CLK"], clock)
    for edge in range(1, EDGES + 1):
        axis.axvline(edge * PERIOD, color="#a0a0a0", linewidth=0.5, linestyle=":")

    # Pins
    for lane, changes in BITS.items():
        draw_bit(axis, levels[lane], changes)
    for lane, changes in BUSES.items():
        draw_bus(axis, levels[lane], changes)
    for lane, level in levels.items():
        axis.text(-1, level + 0.3, lane, ha="right", va="center", fontsize=8)

    # Operations and limits
    for time, label in EVENTS:
        axis.text(time, len(LANES) - 0.1, label, ha="center", va="bottom", fontsize=7)
    rdata = levels["RDATA"] + 0.75
    axis.annotate("", xy=(20 + SETTLE, rdata), xytext=(20, rdata),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axis.text(20 + SETTLE + 0.5, rdata, f"t_access, max {t_access:g} ns", va="center", fontsize=7)
    ready = levels["READY"] + 0.3
    axis.plot([61, 61], [ready, levels["SLEEP"]], color="black", linewidth=0.5, linestyle="--")
    axis.annotate("", xy=(71, ready), xytext=(61, ready), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axis.text(60, ready, f"t_wake, max {t_wake:g} ns", ha="right", va="center", fontsize=7)

    axis.set_xlim(-9, END)
    axis.set_ylim(-0.3, len(LANES) + 0.4)
    axis.axis("off")
    axis.set_title("Write, read, power-down and wake at the pins (drawn, limits of the specification)",
                   fontsize=9)
    figure.tight_layout()
    save(figure, out / "timing.png")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------


def need(data, key, path, kind=None):
    if key not in data:
        raise PlotError(f"{path}: no {key}")
    value = data[key]
    if kind == "numbers":
        if not isinstance(value, list) or not value or not all(
                isinstance(item, (int, float)) and math.isfinite(item) for item in value):
            raise PlotError(f"{path}: {key} is not a list of numbers")
    elif kind == "number":
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{path}: {key} is not a number")
    return value


def read_models(folder):
    """Every model.json of the run, or None when the run has no model bench
    at all. A record of scope "full" is a corner at its own temperature and
    holds the margins; one of scope "access" compares access alone."""
    place = folder / "spec" / "model"
    if not place.is_dir():
        return None
    models = []
    for run in sorted(place.iterdir()):
        path = run / "model.json"
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        try:
            model = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        need(model, "corner", path)
        need(model, "vdd", path, "number")
        need(model, "temp", path, "number")
        need(model, "supplies", path, "numbers")
        scope = need(model, "scope", path)
        if scope not in ("full", "access"):
            raise PlotError(f"{path}: scope is {scope!r}, not full or access")
        access = need(model, "access", path)
        curve_v = need(access, "curve_v", path, "numbers")
        if len(need(access, "curve_ns", path, "numbers")) != len(curve_v):
            raise PlotError(f"{path}: curve_v and curve_ns differ in length")
        if sorted(curve_v) != curve_v:
            raise PlotError(f"{path}: curve_v is not in rising order")
        points = need(access, "points", path)
        if not isinstance(points, list) or not points:
            raise PlotError(f"{path}: no whole-path point")
        for point in points:
            need(point, "supply_v", path, "number")
            need(point, "transistor_ns", path, "number")
        if scope == "full":
            for margin in need(model, "margins", path):
                need(margin, "name", path)
                supplies = need(margin, "supplies", path, "numbers")
                samples = need(margin, "samples_v", path)
                if len(samples) != len(supplies):
                    raise PlotError(f"{path}: {margin['name']} has {len(samples)} sample sets for "
                                    f"{len(supplies)} supplies")
                for values in samples:
                    need({"samples_v": values}, "samples_v", path, "numbers")
        model["path"] = str(path)
        models.append(model)
    if not models:
        raise PlotError(f"{place}: no model runs")
    seen = {}
    for model in models:
        key = (model["corner"], model["temp"]) if model["scope"] == "access" else model["corner"]
        if key in seen:
            raise PlotError(f"{model['path']}: the same run as {seen[key]}")
        seen[key] = model["path"]
    return models


def full(models):
    """{corner: record} of the corners' own runs."""
    return {model["corner"]: model for model in models if model["scope"] == "full"}


def ordered(models):
    rank = {corner: index for index, corner in enumerate(COLOURS)}
    return sorted(models, key=lambda model: (rank.get(model["corner"], len(rank)), model["corner"],
                                             model["scope"] != "full", model["temp"]))


def supply_list(values):
    words = [f"{value:g}" for value in sorted(set(values))]
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def plot_access_supply(run, models, root, out):
    lowest = min(point["supply_v"] for model in models for point in model["access"]["points"])
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    fitted = set()
    for model in ordered(models):
        access = model["access"]
        curve_v, curve_ns = np.array(access["curve_v"]), np.array(access["curve_ns"])
        if curve_v[0] > lowest + 1e-6:
            raise PlotError(f"{model['path']}: the model's line starts at {curve_v[0]:g} V, above the "
                            f"transistor point at {lowest:g} V")
        fitted.update(model["supplies"])
        low = min(model["supplies"])
        colour = COLOURS.get(model["corner"], "#808080")
        label = f"{model['corner']} {model['temp']:g} °C"
        style, marker = ("-", "o") if model["scope"] == "full" else ("--", "s")

        # Solid or dashed within the fitted supplies, dotted below them
        inside, below = curve_v >= low - 1e-9, curve_v <= low + 1e-9
        axis.plot(curve_v[inside], curve_ns[inside], style, color=colour, linewidth=1.2, label=f"{label} model")
        if below.sum() > 1:
            axis.plot(curve_v[below], curve_ns[below], ":", color=colour, linewidth=1.2)
        axis.plot([point["supply_v"] for point in access["points"]],
                  [point["transistor_ns"] for point in access["points"]], marker, color=colour, markersize=5,
                  linestyle="none", label=f"{label} transistors")
    axis.axhline(spec_limit(root, "t_access"), color="black", linewidth=0.8, linestyle="--",
                 label="t_access limit")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("access time (ns)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(f"Access against supply, run {run}: model lines, transistor points ({MACRO})", fontsize=9)
    figure.text(0.5, 0.01, f"Lines are the model fitted at {supply_list(fitted)} V, dotted where extrapolated "
                f"below {min(fitted):g} V. Points are the whole path.\nDashed lines and squares lie away "
                f"from the corner's own temperature.", ha="center", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out / "access_supply.png")


def plot_margins(run, models, out):
    models = full(models)
    if not models:
        raise PlotError("no model run at a corner's own temperature, so no margin samples")
    names = [margin["name"] for margin in next(iter(models.values()))["margins"]]
    figure, axes = plt.subplots(1, len(names), figsize=SIZE, dpi=DPI)
    axes = np.atleast_1d(axes)
    supplies = set()
    for axis, name in zip(axes, names):
        label = name
        for model in ordered(models.values()):
            corner = model["corner"]
            found = [margin for margin in model["margins"] if margin["name"] == name]
            if len(found) != 1:
                raise PlotError(f"{corner}: margin {name} appears {len(found)} times")
            margin = found[0]
            label = margin.get("label", name)
            lowest = int(np.argmin(margin["supplies"]))
            supplies.add(margin["supplies"][lowest])
            samples = np.array(margin["samples_v"][lowest]) * 1e3
            mean, sigma = stats.norm.fit(samples)
            colour = COLOURS.get(corner, "#808080")
            axis.hist(samples, bins=12, density=True, histtype="step", color=colour, linewidth=0.9)
            grid = np.linspace(mean - 4 * sigma, mean + 4 * sigma, 100)
            axis.plot(grid, stats.norm.pdf(grid, mean, sigma), color=colour, linewidth=1.2, label=corner)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("margin (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_yticks([])
    axes[0].legend(fontsize=6, loc="upper left")
    supply = ", ".join(f"{value:g}" for value in sorted(supplies))
    figure.suptitle(f"Margin samples and normal fits at {supply} V, run {run} (bitcell schematic)", fontsize=9)
    figure.tight_layout()
    save(figure, out / "margins.png")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("folder", nargs="?", default="build/signoff/ammportfile",
                        help="the macro's sign-off folder (default: %(default)s)")
    parser.add_argument("plots", nargs="*", default=PLOTS, help=f"plots to draw (default: {' '.join(PLOTS)})")
    parser.add_argument("--run", required=True, help="name of the run, such as C6")
    parser.add_argument("--corner", default="tt", help="corner of the wake waveform")
    parser.add_argument("--root", default=str(ROOT), help="project root holding signoff/")
    parser.add_argument("--out", default=None, help="output folder (default: ROOT/doc)")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.root)
    folder = pathlib.Path(arguments.folder)
    out = pathlib.Path(arguments.out) if arguments.out else root / "doc"
    unknown = [plot for plot in arguments.plots if plot not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    try:
        if "wake" in arguments.plots:
            plot_wake(arguments.run, folder, arguments.corner, out)
        if "timing" in arguments.plots:
            plot_timing(root, out)
        if {"access_supply", "margins"} & set(arguments.plots):
            models = read_models(folder)
            if models is None:
                print(f"note: {folder} has no model bench output, so access_supply.png and margins.png "
                      f"are not drawn", file=sys.stderr)
            else:
                if "access_supply" in arguments.plots:
                    plot_access_supply(arguments.run, models, root, out)
                if "margins" in arguments.plots:
                    plot_margins(arguments.run, models, out)
    except (PlotError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
