#!/usr/bin/env python3
"""Tables of the corner runs made outside CI: the supply and temperature sweep, the mismatch seeds and the crossings."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from configuration import ConfigurationError, read_configuration

MODES = {0: "slow", 1: "fast"}


class CornersError(Exception):
    pass


def read_config(config, root=Path(".")):
    """Corners by name and [[spec]] rows by name."""
    try:
        corners, rows = read_configuration(config, root)
    except ConfigurationError as error:
        raise CornersError(str(error)) from None
    return corners, {row["name"]: row for row in rows}


def parse_where(where, corners):
    """Corner, parameters and statistic of one entry of values.csv, with vdd and temp filled in from the corner."""
    point, _, statistic = where.partition(",")
    words = point.split()
    if not words or words[0] not in corners:
        raise CornersError(f"unknown corner in {where!r}")
    corner = corners[words[0]]
    parameters = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise CornersError(f"parameter {word!r} in {where!r} is not a number") from None
        if not equals:
            raise CornersError(f"parameter {word!r} in {where!r} has no value")
    found = None
    if statistic.strip():
        match = re.fullmatch(r"\s*(\w+) of (\d+) samples", statistic)
        if not match:
            raise CornersError(f"statistic of {where!r} is not understood")
        found = (match.group(1), int(match.group(2)))
    return words[0], parameters, found


def read_values(paths, corners):
    """Entries of signoff's values.csv files as dictionaries with row, corner, parameters, statistic and value."""
    entries = []
    for path in paths:
        try:
            with open(path, newline="") as stream:
                reader = csv.DictReader(stream)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise CornersError(f"{path}: not a values table (columns row, where, value)")
                for number, line in enumerate(reader, start=2):
                    try:
                        value = float(line["value"])
                    except (TypeError, ValueError):
                        raise CornersError(f"{path}:{number}: value {line['value']!r} is not a number") from None
                    if math.isnan(value):
                        raise CornersError(f"{path}:{number}: value is not a number")
                    try:
                        corner, parameters, statistic = parse_where(line["where"] or "", corners)
                    except CornersError as error:
                        raise CornersError(f"{path}:{number}: {error}") from None
                    entries.append({"row": line["row"], "corner": corner, "parameters": parameters,
                                    "statistic": statistic, "value": value})
        except OSError as error:
            raise CornersError(str(error)) from None
    return entries


def mode_name(parameters):
    fast = parameters.get("fast")
    if fast not in MODES:
        raise CornersError(f"no mode (fast = 0 or 1) in {parameters}")
    return MODES[int(fast)]


def limits(row):
    return row.get("min"), row.get("max")


def margins(row, values):
    """The least margin to the row's min and to its max over the values, None where the row has no such bound."""
    low, high = limits(row)
    to_low = min(value - low for value in values) if low is not None else None
    to_high = min(high - value for value in values) if high is not None else None
    return to_low, to_high


def worst(row, values):
    """The value nearest to failing: the lowest against a lone min, the highest against a lone max."""
    low, high = limits(row)
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    raise CornersError(f"row {row['name']} has no bound")


def held(row, value):
    low, high = limits(row)
    return (low is None or value >= low) and (high is None or value <= high)


def number(value):
    return "none" if value is None else f"{value:.4g}"


def sweep(config, paths, corner_names, supplies, temperatures, row_name="threshold", root=Path(".")):
    """Sweep table and range per process. Every corner, supply, temperature and mode must have exactly one value."""
    corners, rows = read_config(config, root)
    if row_name not in rows:
        raise CornersError(f"no row {row_name} in {config}")
    row = rows[row_name]
    if None in limits(row):
        raise CornersError(f"row {row_name} needs a min and a max")
    for name in corner_names:
        if name not in corners:
            raise CornersError(f"no corner {name} in {config}")

    # collect one value per point
    points = {}
    for entry in read_values(paths, corners):
        if entry["row"] != row_name or entry["statistic"] or entry["corner"] not in corner_names:
            continue
        parameters = entry["parameters"]
        key = (entry["corner"], parameters["vdd"], parameters["temp"], mode_name(parameters))
        if key in points:
            raise CornersError(f"two values of {row_name} at {key}")
        points[key] = entry["value"]

    # check the grid is complete
    missing = [(corner, vdd, temp, mode) for corner in corner_names for vdd in supplies
               for temp in temperatures for mode in ("fast", "slow")
               if (corner, vdd, temp, mode) not in points]
    if missing:
        shown = ", ".join(f"{corner} {vdd:g} V {temp:g} C {mode}" for corner, vdd, temp, mode in missing[:6])
        raise CornersError(f"{len(missing)} points of {row_name} have no value: {shown}")

    # write the point table
    unit = row.get("unit", "")
    lines = [f"| process | corner | vdd (V) | temp (C) | mode | {row_name} ({unit}) |", "|---|---|---|---|---|---|"]
    for (corner, vdd, temp, mode), value in sorted(points.items()):
        if vdd not in supplies or temp not in temperatures:
            continue
        process = corners[corner]["process"]
        mark = "" if held(row, value) else " (missed)"
        lines.append(f"| {process} | {corner} | {vdd:g} | {temp:g} | {mode} | {number(value)}{mark} |")

    # write the range of each process
    low, high = limits(row)
    lines += ["", f"| process | corner | lowest | highest | margin to {low:g} | margin to {high:g} |", "|---|---|---|---|---|---|"]
    every = []
    for corner in corner_names:
        values = [value for (name, vdd, temp, _), value in points.items()
                  if name == corner and vdd in supplies and temp in temperatures]
        every += values
        to_low, to_high = margins(row, values)
        lines.append(f"| {corners[corner]['process']} | {corner} | {number(min(values))} | {number(max(values))} "
                     f"| {number(to_low)} | {number(to_high)} |")
    to_low, to_high = margins(row, every)
    lines += ["", f"Worst margin to {low:g} {unit}: {number(to_low)} {unit}. Worst margin to {high:g} {unit}: {number(to_high)} {unit}."]
    return "\n".join(lines) + "\n"


def mismatch(config, paths, corner_names, mean_row, sigma_row, samples, root=Path(".")):
    """Mean and sigma of the sampled rows per corner and mode. Every corner and mode must have both."""
    corners, rows = read_config(config, root)
    for name in (mean_row, sigma_row):
        if name not in rows:
            raise CornersError(f"no row {name} in {config}")
    found = {}
    for entry in read_values(paths, corners):
        if entry["row"] not in (mean_row, sigma_row) or entry["corner"] not in corner_names:
            continue
        kind, count = entry["statistic"] or (None, 0)
        expected = "mean" if entry["row"] == mean_row else "sigma"
        if kind != expected or count != samples:
            raise CornersError(f"{entry['row']} at {entry['corner']} is {kind} of {count} samples, not {expected} of {samples}")
        key = (entry["corner"], mode_name(entry["parameters"]), expected)
        if key in found:
            raise CornersError(f"two values of {key}")
        found[key] = entry["value"]

    # one line per corner and mode
    bound_low, bound_high = limits(rows[mean_row])
    if bound_low is None or bound_high is None:
        raise CornersError(f"row {mean_row} needs a min and a max")
    sigma_limit = rows[sigma_row].get("max")
    unit = rows[mean_row].get("unit", "")
    lines = [f"| process | corner | mode | mean ({unit}) | sigma ({unit}) | mean - 3 sigma | mean + 3 sigma |", "|---|---|---|---|---|---|---|"]
    for corner in corner_names:
        for mode in ("fast", "slow"):
            if (corner, mode, "mean") not in found or (corner, mode, "sigma") not in found:
                raise CornersError(f"no mean and sigma of {samples} samples at {corner} in {mode} mode")
            mean, sigma = found[(corner, mode, "mean")], found[(corner, mode, "sigma")]
            if sigma < 0:
                raise CornersError(f"negative sigma at {corner} in {mode} mode")
            marks = []
            if not (bound_low <= mean <= bound_high):
                marks.append("mean outside the window")
            if sigma_limit is not None and sigma > sigma_limit:
                marks.append("sigma over its limit")
            note = f" ({', '.join(marks)})" if marks else ""
            lines.append(f"| {corners[corner]['process']} | {corner} | {mode} | {number(mean)} | {number(sigma)}{note} "
                         f"| {number(mean - 3 * sigma)} | {number(mean + 3 * sigma)} |")
    return "\n".join(lines) + "\n"


def crossing_name(corner, vdd, temp):
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {temp:g} C, {vdd:g} V, res and cap {passives}"


def crossings(config, paths, row_names, root=Path(".")):
    """Worst value of each row at each crossing of corner, supply and temperature, and whether it held.

    Returns two tables, one line per row and crossing and one line per row with a column per crossing,
    and the cells of the second that have no value."""
    corners, rows = read_config(config, root)
    for name in row_names:
        if name not in rows:
            raise CornersError(f"no row {name} in {config}")
    found = {}
    for entry in read_values(paths, corners):
        if entry["row"] not in row_names or entry["statistic"]:
            continue
        parameters = entry["parameters"]
        key = (entry["row"], entry["corner"], parameters["vdd"], parameters["temp"])
        found.setdefault(key, []).append(entry["value"])

    # one line per row and crossing
    lines = ["| row | corner | process | res, cap | vdd (V) | temp (C) | worst | limit | result |", "|---|---|---|---|---|---|---|---|---|"]
    labels = {}
    for name in row_names:
        keys = sorted(key for key in found if key[0] == name)
        if not keys:
            raise CornersError(f"row {name} has no value")
        row = rows[name]
        labels[name] = limit_text(row)
        for key in keys:
            _, corner, vdd, temp = key
            value = worst(row, found[key])
            passives = corners[corner].get("res", "typical")
            result = "held" if held(row, value) else "missed"
            if len(found[key]) != conditions(row):
                result = f"{len(found[key])} of {conditions(row)} values"
            lines.append(f"| {name} | {corner} | {corners[corner]['process']} | {passives} | {vdd:g} | {temp:g} "
                         f"| {number(value)} | {labels[name]} | {result} |")

    # one line per row, a column per crossing
    points = sorted({key[1:] for key in found}, key=lambda point: (corners[point[0]]["process"], point[0], point[1], point[2]))
    missing = []
    lines += ["", "| row | limit | " + " | ".join(crossing_name(corners[corner], vdd, temp) for corner, vdd, temp in points) + " |",
              "|---|---|" + "---|" * len(points)]
    for name in row_names:
        cells = []
        for corner, vdd, temp in points:
            values = found.get((name, corner, vdd, temp), [])
            if len(values) != conditions(rows[name]):
                missing.append(f"{name} at {corner} {vdd:g} V {temp:g} C")
            if not values:
                cells.append("no value")
                continue
            value = worst(rows[name], values)
            marks = [] if held(rows[name], value) else ["missed"]
            if len(values) != conditions(rows[name]):
                marks.append(f"{len(values)} of {conditions(rows[name])} values")
            cells.append(number(value) + (f" ({', '.join(marks)})" if marks else ""))
        lines.append(f"| {name} | {labels[name]} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", missing


def conditions(row):
    """Number of runs that a row takes at one corner: every combination of its at table."""
    count = 1
    for value in row.get("at", {}).values():
        count *= len(value) if isinstance(value, list) else 1
    return count


def limit_text(row):
    low, high = limits(row)
    limit = f">= {low:g}" if high is None else f"<= {high:g}" if low is None else f"{low:g} to {high:g}"
    return (limit + f" {row.get('unit', '')}").rstrip()


def floats(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sweep", help="threshold over supply, temperature, process and mode")
    command.add_argument("config")
    command.add_argument("values", nargs="+")
    command.add_argument("--corners", required=True, help="corner names, with commas between them")
    command.add_argument("--vdd", type=floats, required=True)
    command.add_argument("--temp", type=floats, required=True)
    command.add_argument("--row", default="threshold")

    command = commands.add_parser("mismatch", help="mean and sigma of the mismatch seeds")
    command.add_argument("config")
    command.add_argument("values", nargs="+")
    command.add_argument("--corners", required=True)
    command.add_argument("--mean-row", required=True)
    command.add_argument("--sigma-row", required=True)
    command.add_argument("--samples", type=int, required=True)

    command = commands.add_parser("crossings", help="rows at each crossing")
    command.add_argument("config")
    command.add_argument("values", nargs="+")
    command.add_argument("--rows", required=True, help="row names, with commas between them")

    for command in commands.choices.values():
        command.add_argument("-o", "--output", help="write here as well as to standard output")
    arguments = parser.parse_args(argv)

    missing = []
    try:
        if arguments.command == "sweep":
            text = sweep(arguments.config, arguments.values, arguments.corners.split(","), arguments.vdd, arguments.temp, arguments.row)
        elif arguments.command == "mismatch":
            text = mismatch(arguments.config, arguments.values, arguments.corners.split(","),
                            arguments.mean_row, arguments.sigma_row, arguments.samples)
        else:
            text, missing = crossings(arguments.config, arguments.values, arguments.rows.split(","))
    except CornersError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if arguments.output:
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(text)
        print(f"corners: wrote {arguments.output}", file=sys.stderr)
    if missing:
        print(f"corners: {len(missing)} crossings have no value: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
