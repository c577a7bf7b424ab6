#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py  datasheet tables from a sign-off run
# ==============================================================================

import argparse
import csv
import json
import math
import pathlib
import re
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_FOLDERS = ["build/signoff/ammportfile", "build/signoff/array"]
OUTPUT = "doc/datasheet_tables.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Every bench with what its figures are simulated on, and the netlist labels
# that signoff may give it. signoff calls the macro benches schematic because
# the periphery is not drawn, although they simulate the extracted array.
MACRO = "extracted array"
CELL = "bitcell schematic"
SOURCES = {
    "march":       (MACRO, {"schematic"}),
    "access":      (MACRO, {"schematic"}),
    "wtiming":     (MACRO, {"schematic"}),
    "sleep":       (MACRO, {"schematic"}),
    "wake":        (MACRO, {"schematic"}),
    "power":       (MACRO, {"schematic"}),
    "write1":      (CELL, {"schematic"}),
    "hold":        (CELL, {"schematic"}),
    "readhead":    (CELL, {"schematic"}),
    "readpath":    ("read path schematic", {"schematic"}),
    "inputs":      ("periphery schematic", {"schematic"}),
    "seq_cosim":   ("RTL", {"configured"}),
    "celltrip":    (CELL, {"schematic"}),
    "array_read":  ("array alone, extracted", {"layout"}),
    "seq_bench":   ("RTL", {"configured"}),
    "seq_reset":   ("RTL", {"configured"}),
    "seq_flow":    ("routed netlist", {"configured"}),
    "model":       ("model", {"configured", "schematic", "layout"}),
}
MODEL_BENCH = "model"
SEQUENCER_BENCHES = {"seq_bench", "seq_reset", "seq_flow"}

WHERE = re.compile(
    r"^(?P<corner>[A-Za-z]\w*)"
    r"(?P<at>(?: [A-Za-z]\w*=[-+0-9.eE]+)*)"
    r"(?:, (?P<statistic>mean|sigma|sigma/mean|3sigma) of (?P<samples>\d+) samples"
    r"| sample (?P<sample>\d+))?$")
GOAL = re.compile(r"^spec\.(?P<mean>\w+) (?P<sign>[-+]) (?P<k>\d+(?:\.\d+)?) \* spec\.(?P<sigma>\w+)$")
UNITS = {"uA": "µA", "%": "%"}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root):
    """Corners, rows and goals of a configuration and its included limits,
    each row marked with whether the specification or the project owns it."""
    config = read_toml(path)
    parts = [(config, False)]
    if "include" in config:
        parts.insert(0, (read_toml(root / config["include"]), True))
    corners, rows, goals = [], {}, []
    for part, specification in parts:
        corners += part.get("corner", [])
        goals += part.get("goal", [])
        for row in part.get("spec", []):
            if "." not in row.get("figure", ""):
                raise DatasheetError(f"{path}: row {row.get('name')} has no BENCH.NAME figure")
            rows[row["name"]] = dict(row, specification=specification,
                                     bench=row["figure"].split(".", 1)[0])
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    for row in rows.values():
        if row["bench"] not in SOURCES:
            raise DatasheetError(f"{path}: row {row['name']}: bench {row['bench']} has no source label")
    return {"corners": {corner["name"]: corner for corner in corners}, "rows": rows, "goals": goals}


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------


def parse_where(text, corners, where):
    match = WHERE.match(text)
    if match is None or match["corner"] not in corners:
        raise DatasheetError(f"{where}: cannot read where {text!r}")
    at = {}
    for pair in match["at"].split():
        key, value = pair.split("=")
        at[key] = float(value)
    return {
        "corner": match["corner"],
        "at": at,
        "statistic": match["statistic"],
        "samples": int(match["samples"]) if match["samples"] else None,
        "sample": int(match["sample"]) if match["sample"] else None,
    }


def read_values(folder, config):
    """Points of every row, {row name: [point]}, from FOLDER/spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(lines) == 1:
        raise DatasheetError(f"{path}: no values")

    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
        name, place, text, unit, netlist = fields
        row = config["rows"].get(name)
        if row is None:
            raise DatasheetError(f"{where}: row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: no value for {name}: {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: {name} is {text}")
        if "unit" in row and unit != row["unit"]:
            raise DatasheetError(f"{where}: {name} in {unit!r}, configured in {row['unit']!r}")
        label, netlists = SOURCES[row["bench"]]
        if netlist not in netlists:
            raise DatasheetError(f"{where}: {name} on netlist {netlist!r}, expected one of {sorted(netlists)}")
        point = parse_where(place, config["corners"], where)
        point.update(row=name, where=place, value=value, unit=unit, source=label)
        points.setdefault(name, []).append(point)

    for name, row in config["rows"].items():
        if name not in points and row["bench"] != MODEL_BENCH:
            raise DatasheetError(f"{path}: row {name} has no value")
    return points


def read_verdict(folder):
    path = pathlib.Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if "name" not in report or "verdict" not in report:
        raise DatasheetError(f"{path}: no name or verdict")
    return report["name"], report["verdict"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {bound(row['min'])}")
    if "max" in row:
        parts.append(f"max {bound(row['max'])}")
    text = ", ".join(parts) if parts else "none"
    return f"stretch {text}" if row.get("stretch") and parts else text


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def row_status(row, points):
    if not points:
        return "no value"
    if "min" not in row and "max" not in row:
        return "printed"
    met = all(meets(row, point["value"]) for point in points)
    if row.get("stretch"):
        return "stretch met" if met else "stretch missed"
    return "met" if met else "missed"


def group_status(statuses):
    gating = [status for status in statuses if not status.startswith("stretch") and status != "printed"]
    stretch = [status for status in statuses if status.startswith("stretch")]
    if "no value" in statuses:
        return "no value"
    words = []
    if gating:
        words.append("missed" if "missed" in gating else "met")
    if stretch:
        words.append("stretch missed" if "stretch missed" in stretch else "stretch met")
    return ", ".join(words) if words else "printed"


def figures(config, points, kinds):
    """Rows merged by figure, in configuration order, for the rows that
    kinds(row) accepts. Rows of one figure share their points."""
    merged = {}
    for name, row in config["rows"].items():
        if not kinds(row):
            continue
        entry = merged.setdefault(row["figure"], {"rows": [], "points": {}, "counts": {}})
        entry["rows"].append(row)
        entry["counts"][name] = len(points.get(name, []))
        for point in points.get(name, []):
            known = entry["points"].get(point["where"])
            if known is not None and known["value"] != point["value"]:
                raise DatasheetError(f"{row['figure']} at {point['where']}: "
                                     f"{known['value']} in {known['row']}, {point['value']} in {name}")
            entry["points"][point["where"]] = point
    return list(merged.values())


def place(point):
    words = [point["corner"]]
    for key, value in point["at"].items():
        if key == "temp":
            words.append(f"{bound(value)} °C")
        elif key == "vdd":
            words.append(f"{bound(value)} V")
        else:
            words.append(f"{key} {bound(value)}")
    if point["sample"] is not None:
        words.append(f"sample {point['sample']}")
    return ", ".join(words)


def typical(points, corners):
    """The tt point nearest the tt corner's own temperature and supply."""
    nominal = corners.get("tt")
    candidates = [point for point in points if point["corner"] == "tt"]
    if nominal is None or not candidates:
        return None

    def distance(point):
        temp = point["at"].get("temp", nominal["temp"])
        vdd = point["at"].get("vdd", nominal["vdd"])
        return (abs(temp - nominal["temp"]), abs(vdd - nominal["vdd"]))
    return min(candidates, key=distance)


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------


def number(value, digits=4):
    """A measured value to four significant digits, trailing zeros kept."""
    if value == 0:
        return "0"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa.rstrip('.')}e{int(exponent)}"
    return text.rstrip(".")


def bound(value):
    return f"{value:g}"


def scale(unit, values):
    """Display unit and factor: small volts are given in millivolts."""
    if unit == "V" and values and max(abs(value) for value in values) < 0.1:
        return "mV", 1e3
    return UNITS.get(unit, unit), 1.0


# What a bench stores in the array, where its figures depend on it
CONTENTS = {
    "sleep": "every cell holding zero",
}


def about(row):
    text = row.get("about", row["name"])
    if row.get("bench") in CONTENTS:
        text = f"{text}, {CONTENTS[row['bench']]}"
    return text[0].upper() + text[1:]


def leading(entry):
    """The row that names a merged figure: the gating row with the most points."""
    def weight(row):
        return (not row.get("stretch"), entry["counts"][row["name"]])
    return max(entry["rows"], key=weight)


def only(points, name):
    found = points.get(name, [])
    if len(found) != 1:
        raise DatasheetError(f"row {name}: {len(found)} values, expected 1")
    return found[0]


def table(header, body):
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in body:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return lines


def section(name, lines):
    return [f".. section {name}", ""] + lines + ["", f".. end {name}", ""]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def is_plain(row):
    return ("statistic" not in row and "samples" not in row
            and row["bench"] != MODEL_BENCH and row["bench"] not in SEQUENCER_BENCHES)


def characteristics(run, config, points, specification):
    body = []
    for entry in figures(config, points, lambda row: is_plain(row) and row["specification"] == specification):
        found = list(entry["points"].values())
        rows = entry["rows"]
        unit, factor = scale(rows[0].get("unit", ""), [point["value"] for point in found])
        low = min(found, key=lambda point: point["value"])
        high = max(found, key=lambda point: point["value"])
        middle = typical(found, config["corners"])

        def cell(point):
            return f"{number(point['value'] * factor)} ({place(point)})" if point else ""

        if len(found) == 1:
            single = found[0]
            side_min = any("min" in row and "max" not in row for row in rows)
            low, middle, high = (single, None, None) if side_min else (None, None, single)
        limits = sorted({limit_text(row) for row in rows},
                        key=lambda text: text.startswith("stretch"))
        limits = [scaled_limit(text, factor) for text in limits]
        names = ", ".join(row["name"] for row in rows)
        status = group_status([row_status(row, points.get(row["name"], [])) for row in rows])
        body.append([f"{about(leading(entry))} ({names})", cell(low), cell(middle), cell(high),
                     ", ".join(limits), unit, found[0]["source"], status])
    header = ["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Simulated on", "Status"]
    if specification:
        intro = (f"The rows of the specification below come from run {run}. Each minimum and maximum "
                 f"names its corner, and the typical value is the point at tt nearest 1.8 V and 27 °C.")
    else:
        intro = (f"The project's own rows below come from run {run} and bound the margins "
                 f"that the rows of the specification rely on.")
    return [intro, ""] + table(header, body)


def scaled_limit(text, factor):
    if factor == 1.0:
        return text
    return re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda match: bound(float(match[0]) * factor), text)


def per_corner(run, config, points):
    corners = list(config["corners"])
    body = []
    for entry in figures(config, points, is_plain):
        found = [point for point in entry["points"].values() if point["sample"] is None]
        if len({point["corner"] for point in found}) < 3:
            continue
        conditions = sorted({tuple(sorted(point["at"].items())) for point in found})
        unit, factor = scale(entry["rows"][0].get("unit", ""), [point["value"] for point in found])
        for condition in conditions:
            label = leading(entry)["name"]
            if condition:
                label += " at " + ", ".join(
                    f"{bound(value)} °C" if key == "temp" else f"{bound(value)} V" if key == "vdd"
                    else f"{key} {bound(value)}" for key, value in condition)
            cells = []
            for corner in corners:
                match = [point for point in found
                         if point["corner"] == corner and tuple(sorted(point["at"].items())) == condition]
                cells.append(number(match[0]["value"] * factor) if match else "")
            body.append([label] + cells + [unit])
    header = ["Figure"] + corners + ["Unit"]
    intro = f"The figures measured at three or more corners are listed below at each corner, from run {run}."
    return [intro, ""] + table(header, body)


def margins(run, config, points):
    goals = {}
    for goal in config["goals"]:
        match = GOAL.match(goal.get("value", ""))
        if match is None:
            raise DatasheetError(f"goal {goal.get('figure')}: cannot read {goal.get('value')!r}")
        k = float(match["k"]) if match["sign"] == "-" else -float(match["k"])
        goals[match["mean"]] = (match["sigma"], k, goal)

    body = []
    rows = config["rows"]
    for name, row in rows.items():
        if row.get("statistic") != "mean" or row["bench"] == MODEL_BENCH:
            continue
        sigma_name = goals[name][0] if name in goals else name.replace("_mean", "_sigma", 1)
        if sigma_name not in rows or rows[sigma_name].get("statistic") != "sigma":
            raise DatasheetError(f"row {name}: no sigma row {sigma_name}")
        mean_point = only(points, name)
        mean, sigma = mean_point["value"], only(points, sigma_name)["value"]
        unit, factor = ("mV", 1e3) if row.get("unit") == "V" else scale(row.get("unit", ""), [mean])
        label = about(row).split(", mean")[0]
        if name in goals:
            _, k, goal = goals[name]
            margin = mean - k * sigma
            limit = ", ".join(f"{key} {bound(goal[key] * factor)}" for key in ("min", "max") if key in goal)
            status = "met" if (("min" not in goal or margin >= goal["min"])
                               and ("max" not in goal or margin <= goal["max"])) else "missed"
            cells = [bound(k) if k >= 0 else f"+{bound(-k)}", number(margin * factor), limit, status]
        else:
            cells = ["", "", "none", "printed"]
        body.append([f"{label} ({name})", place(mean_point),
                     str(mean_point["samples"]), number(mean * factor), number(sigma * factor)]
                    + cells + [unit, mean_point["source"]])
    header = ["Margin", "Corner", "Samples", "Mean", "Sigma", "k", "At k sigma",
              "Goal", "Status", "Unit", "Simulated on"]
    intro = (f"The margins below are the mean and sigma of fixed-seed mismatch samples in run {run}, "
             f"held at mean less k sigma against their goals. A time is held at its mean plus k sigma, "
             f"and its k is printed with a plus sign.")
    return [intro, ""] + table(header, body)


def sampled(run, config, points):
    body = []
    for name, row in config["rows"].items():
        if "samples" not in row or "statistic" in row or row["bench"] == MODEL_BENCH:
            continue
        found = points[name]
        if len(found) != row["samples"]:
            raise DatasheetError(f"row {name}: {len(found)} samples, configured {row['samples']}")
        values = [point["value"] for point in found]
        unit, factor = scale(row.get("unit", ""), values)
        low = min(found, key=lambda point: point["value"])
        high = max(found, key=lambda point: point["value"])
        body.append([f"{about(row)} ({name})", found[0]["corner"], str(len(found)),
                     number(statistics.fmean(values) * factor), number(statistics.stdev(values) * factor),
                     f"{number(low['value'] * factor)} (sample {low['sample']})",
                     f"{number(high['value'] * factor)} (sample {high['sample']})",
                     scaled_limit(limit_text(row), factor), row_status(row, found), unit, found[0]["source"]])
    header = ["Figure", "Corner", "Samples", "Mean", "Sigma", "Least", "Greatest", "Limit", "Status",
              "Unit", "Simulated on"]
    intro = f"In the rows below every sample of run {run} must hold on its own."
    return [intro, ""] + table(header, body)


def sequencer(run, config, points):
    body = []
    for name, row in config["rows"].items():
        if row["bench"] not in SEQUENCER_BENCHES:
            continue
        point = only(points, name)
        body.append([f"{about(row)} ({name})", number(point["value"]), limit_text(row),
                     UNITS.get(row.get("unit", ""), row.get("unit", "")), point["source"],
                     row_status(row, [point])])
    header = ["Parameter", "Value", "Limit", "Unit", "Simulated on", "Status"]
    intro = f"The power-mode sequencer's logic rows below come from run {run}."
    return [intro, ""] + table(header, body)


def model(run, config, points):
    rows = [row for row in config["rows"].values() if row["bench"] == MODEL_BENCH]
    corners = list(config["corners"])
    body = []
    for row in rows:
        found = points.get(row["name"], [])
        unit, factor = scale(row.get("unit", ""), [point["value"] for point in found])
        cells = []
        for corner in corners:
            match = [point for point in found if point["corner"] == corner]
            if row.get("corners") and corner not in row["corners"]:
                cells.append("")
            else:
                cells.append(", ".join(number(point["value"] * factor) for point in match)
                             if match else f"no value in run {run}")
        body.append([f"{about(row)} ({row['name']})"] + cells
                    + [scaled_limit(limit_text(row), factor), unit, row_status(row, found)])
    header = ["Figure"] + corners + ["Limit", "Unit", "Status"]
    intro = f"The rows of the model bench below come from run {run}."
    lines = [intro, ""] + table(header, body)
    if any(points.get(row["name"]) for row in rows):
        lines += ["", f"A Vmin of {number(1.0)} V is the bottom of the model's search, so the supply of "
                  f"one failing bit in a million lies at or below it at that corner."]
        lines += ["", f"The figure below shows the model's access time against supply at every corner, "
                  f"with the transistor access of each corner as a point (run {run}, model and "
                  f"schematic periphery with the extracted array).", "",
                  ".. image:: access_supply.png", "",
                  f"The margin distributions of run {run} are shown below with their normal fits "
                  f"(bitcell schematic).", "", ".. image:: margins.png"]
    else:
        lines += ["", f"Run {run} holds no value of the model bench, so the plots of access against "
                  f"supply and of the margin distributions are not drawn from it."]
    return lines


def wake_figure(run):
    return [f"The waveform below is the wake bench at tt in run {run}, on the schematic periphery "
            f"with the extracted array. It holds two power-downs, the second with SLEEP falling late "
            f"in its window, and the reads of rows 3 and 5 after the first wake and of row 9 after the second.", "", ".. image:: wake.png"]


def summary(run, verdicts):
    names = [f"SIGNOFF {verdict} for the {name} configuration" for name, verdict in verdicts]
    if len(names) > 1:
        names = [", ".join(names[:-1]) + " and " + names[-1]]
    return [f"The tables of this datasheet come from sign-off run {run}, which ended {names[0]}."]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------


def merge(configs):
    """One configuration holding the rows of every folder's configuration."""
    merged = {"corners": {}, "rows": {}, "goals": []}
    for config in configs:
        for name, corner in config["corners"].items():
            merged["corners"].setdefault(name, corner)
        for name, row in config["rows"].items():
            if name in merged["rows"]:
                raise DatasheetError(f"row {name} is in two configurations")
            merged["rows"][name] = row
        merged["goals"] += config["goals"]
    return merged


def build(run, folders, root):
    configs, values, verdicts = [], {}, []
    for folder in folders:
        name, verdict = read_verdict(folder)
        config = load_config(root / "signoff" / f"{name}.toml", root)
        configs.append(config)
        values.update(read_values(folder, config))
        verdicts.append((name, verdict))
    config = merge(configs)

    lines = [f".. Generated by scripts/datasheet_tables.py from run {run} "
             f"({', '.join(f'signoff/{name}.toml' for name, _ in verdicts)}). Edit the script, not this file.", ""]
    lines += section("summary", summary(run, verdicts))
    lines += section("electrical", characteristics(run, config, values, True))
    lines += section("corners", per_corner(run, config, values))
    lines += section("margins", margins(run, config, values))
    lines += section("sampled", sampled(run, config, values))
    lines += section("checks", characteristics(run, config, values, False))
    lines += section("sequencer", sequencer(run, config, values))
    lines += section("model", model(run, config, values))
    lines += section("wake", wake_figure(run))
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("folders", nargs="*", default=DEFAULT_FOLDERS,
                        help="sign-off output folders (default: %(default)s)")
    parser.add_argument("--run", required=True, help="name of the run, such as C6")
    parser.add_argument("--root", default=str(ROOT), help="project root holding signoff/")
    parser.add_argument("--out", default=None, help=f"output file (default: ROOT/{OUTPUT})")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.root)
    out = pathlib.Path(arguments.out) if arguments.out else root / OUTPUT
    try:
        text = build(arguments.run, [pathlib.Path(folder) for folder in arguments.folders], root)
    except (DatasheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"{out}: tables of run {arguments.run}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
