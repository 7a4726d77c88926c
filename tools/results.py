#!/usr/bin/env python3
"""Results table of a sign-off run, in Markdown, for the README and the datasheet."""

import argparse
import csv
import math
import sys
from pathlib import Path

from configuration import ConfigurationError, read_configuration

CORNERS = ("tt", "ss_cold", "ff_hot")

# signoff's place for a figure of the drawn layout, which no corner bears on
LAYOUT_WHERE = "the bounding box of "


class ResultsError(Exception):
    pass


def read_rows(config, root=Path(".")):
    """The [[spec]] rows of a configuration and the files it includes."""
    try:
        return read_configuration(config, root)[1]
    except ConfigurationError as error:
        raise ResultsError(str(error)) from None


def read_values(path):
    """{row: {corner: [values]}} from signoff's values.csv, with each value's place in points."""
    found = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: not a values table (columns row, where, value, netlist)")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}:{number}: value {line['value']!r} is not a number") from None
                where = line["where"] or ""
                corner = where.split(",")[0].split()[0] if where.strip() else ""
                netlist = line["netlist"]
                # Show a layout figure once, in the typical corner's column.
                if where.startswith(LAYOUT_WHERE) and netlist == "layout":
                    corner, netlist = CORNERS[0], "drawn layout"
                if corner not in CORNERS:
                    raise ResultsError(f"{path}:{number}: corner of {line['where']!r} is not one of {', '.join(CORNERS)}")
                entry = found.setdefault(line["row"], {"netlist": netlist, "values": {}, "points": []})
                entry["values"].setdefault(corner, []).append(value)
                entry["points"].append({"corner": corner, "where": where, "value": value})
    except OSError as error:
        raise ResultsError(str(error)) from None
    return found


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    elif high is not None:
        text = f"<= {high:g}"
    else:
        text = "none"
    return f"{text} {unit}".strip()


def worst(row, values):
    """The value nearest to failing: the lowest against a min, the highest against a max."""
    if row.get("statistic") or row.get("samples"):
        return values[0]
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    return min(values) if low is not None else max(values)


def status(row, value):
    if math.isnan(value):
        return False
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def table(rows, values, run, views=None):
    lines = ["| row | figure | limit | " + " | ".join(CORNERS) + " | view | run |", "|---" * (5 + len(CORNERS)) + "|"]
    for row in rows:
        measured = values.get(row["name"])
        cells = []
        for corner in CORNERS:
            found = measured["values"].get(corner) if measured else None
            if not found:
                cells.append("")
                continue
            value = worst(row, found)
            mark = "" if status(row, value) else " (unmet)"
            cells.append(f"{value:.4g}{mark}")
        bench = row.get("figure", "").split(".")[0]
        view = {"configured": "schematic", "schematic": "schematic", "layout": "extracted"}.get(measured["netlist"], measured["netlist"]) if measured else ""
        if measured and views and bench in views:
            view = views[bench]
        text = "not run" if not measured else run
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {row.get('figure', '')} | {limit_text(row)} | " + " | ".join(cells) + f" | {view} | {text} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, for the rows and limits")
    parser.add_argument("values", help="values.csv of the run")
    parser.add_argument("--run", default="signoff run", help="words that name the run, for the table's last column")
    parser.add_argument("--view", action="append", default=[], metavar="BENCH=WORDS",
                        help="the view of a bench that simulates no netlist, such as seq_rearm=RTL")
    parser.add_argument("-o", "--output", help="write here instead of standard output")
    arguments = parser.parse_args(argv)
    try:
        views = dict(item.split("=", 1) for item in arguments.view if "=" in item)
        if len(views) != len(arguments.view):
            raise ResultsError("--view takes BENCH=WORDS")
        text = table(read_rows(arguments.config), read_values(arguments.values), arguments.run, views)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        Path(arguments.output).write_text(text)
        print(f"results: wrote {arguments.output}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
