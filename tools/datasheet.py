#!/usr/bin/env python3
"""Generated tables and curves of the datasheet"""

import argparse
import json
import math
import sys
from pathlib import Path

import results

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CORNERS = results.CORNERS
MODES = (1, 0)
MODE_NAMES = {1: "fast", 0: "slow"}
HALF_SLOT_NS = {1: 125.0, 0: 500.0}
LATCH_HALF_SLOTS = 4
COLUMN_PIXELS = 24
HIT_CHARGE_FC = 0.4
WAVE_COLUMNS = ("time", "v(in)", "v(xdut.xcore.fol_out)", "v(xdut.disc_in)", "v(xdut.out)", "v(col)",
                "v(xdut.vbp)", "v(bias)", "v(fol)", "v(az)", "v(rst)", "v(thr)", "v(lat)", "v(hold)",
                "supply", "leg", "follower", "inverter", "mode", "charge")


class DatasheetError(Exception):
    pass


# Places in values.csv

def parameters_of(where):
    """Parameters of a values.csv place such as 'tt fast=1 frame_us=200, sigma of 20 samples'."""
    point = where.split(",")[0].split()
    found = {}
    for word in point[1:]:
        name, equals, text = word.partition("=")
        if not equals:
            raise DatasheetError(f"parameter {word!r} in {where!r} has no value")
        try:
            found[name] = float(text)
        except ValueError:
            raise DatasheetError(f"parameter {word!r} in {where!r} is not a number") from None
    return found


def mode_of(where):
    """1 for fast, 0 for slow, None where the place has no fast parameter."""
    fast = parameters_of(where).get("fast")
    if fast is None:
        return None
    if fast not in (0.0, 1.0):
        raise DatasheetError(f"fast={fast:g} in {where!r} is neither 0 nor 1")
    return int(fast)


def placed(point):
    """Whether a value names its corner; a figure of the drawn layout does not."""
    words = point["where"].split()
    return bool(words) and words[0] == point["corner"]


def point_mode(point):
    return mode_of(point["where"]) if placed(point) else None


def read_values(paths):
    """The entries of one or more values.csv files, merged row by row."""
    merged = {}
    for path in paths:
        try:
            found = results.read_values(path)
        except results.ResultsError as error:
            raise DatasheetError(str(error)) from None
        for name, entry in found.items():
            into = merged.setdefault(name, {"netlist": entry["netlist"], "values": {}, "points": []})
            for corner, values in entry["values"].items():
                into["values"].setdefault(corner, []).extend(values)
            into["points"].extend(entry["points"])
    return merged


def split_by_mode(entry, corner):
    """{mode: [values]} of one row at one corner; the mode is None where the row has no fast parameter."""
    found = {}
    for point in entry["points"]:
        if point["corner"] == corner:
            found.setdefault(point_mode(point), []).append(point["value"])
    return found


# Electrical table

def expected_corners(row):
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [CORNERS[0]]
    return list(CORNERS)


def cell(row, values):
    value = results.worst(row, values)
    mark = "" if results.status(row, value) else " (unmet)"
    return f"{value:.4g}{mark}"


def electrical_table(rows, values, run, views=None):
    """Worst value of each row at each corner, fast and slow side by side where the row has a mode."""
    views = views or {}
    lines = ["| row | limit | mode | " + " | ".join(CORNERS) + " | view | run |", "|---" * (5 + len(CORNERS)) + "|"]
    for row in rows:
        entry = values.get(row["name"])
        wanted = expected_corners(row)
        if entry and not any(placed(point) for point in entry["points"]):
            wanted = [CORNERS[0]]
        modes = set()
        if entry:
            for point in entry["points"]:
                modes.add(point_mode(point))
        shown = [mode for mode in MODES if mode in modes]
        if None in modes and shown:
            raise DatasheetError(f"row {row['name']} has values with and without a mode")

        cells = []
        for corner in CORNERS:
            found = split_by_mode(entry, corner) if entry else {}
            if not found:
                cells.append("missing" if entry and corner in wanted else "not run" if corner in wanted else "-")
            elif shown:
                cells.append(" / ".join(cell(row, found[mode]) if mode in found else "missing" for mode in shown))
            else:
                cells.append(cell(row, found[None]))

        bench = row.get("figure", "").split(".")[0]
        if not entry:
            view, text = "-", "not run"
        else:
            view = views.get(bench) or {"configured": "schematic", "layout": "extracted"}.get(entry["netlist"], entry["netlist"])
            text = run
        mode = " / ".join(MODE_NAMES[mode] for mode in shown) or "-"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {results.limit_text(row)} | {mode} | " + " | ".join(cells) + f" | {view} | {text} |")
    return "\n".join(lines) + "\n"


# Power against frame rate

def power_points(rows, values, frames, charge=0.0):
    """{(mode, frame_us): nW} at one charge from the rows whose figure is frame.pixel_nw, every mode and frame present."""
    names = [row["name"] for row in rows if row.get("figure") == "frame.pixel_nw"]
    if not names:
        raise DatasheetError("no row with the figure frame.pixel_nw")
    found = {}
    for name in names:
        for point in values.get(name, {}).get("points", []):
            parameters = parameters_of(point["where"])
            if parameters.get("charge_fc", 0) != charge:
                continue
            key = (mode_of(point["where"]), parameters.get("frame_us"))
            if key in found and found[key] != point["value"]:
                raise DatasheetError(f"two powers at {point['where']!r}: {found[key]:g} and {point['value']:g} nW")
            found[key] = point["value"]
    missing = [f"{MODE_NAMES[mode]} {frame:g} us" for mode in MODES for frame in frames if (mode, frame) not in found]
    if missing:
        raise DatasheetError(f"no power at {', '.join(missing)} with {charge:g} fC")
    for key, value in found.items():
        if not value > 0:
            raise DatasheetError(f"power {value:g} nW at {key} is not positive")
    return {key: value for key, value in found.items() if key[1] in frames}


# Waveforms of one read

def read_waves(path, names=WAVE_COLUMNS):
    """Columns of a wrdata file with one time scale and vector names, by name."""
    try:
        header = Path(path).read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    try:
        return dict(zip(header, measure.read_table(path, len(header))))
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def crossings(times, values, level, edge):
    """Times where values cross level on a rising or falling edge."""
    return measure.crossings(times, values, level, rising=edge == "rise")


def value_at(times, values, when):
    try:
        return measure.value_at(times, values, when)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_case(columns):
    """Mode, charge and the timing of the last read in a waveform: bias on, az off, bias off."""
    mode = round(columns["mode"][0])
    if mode not in MODES or any(value != columns["mode"][0] for value in columns["mode"]):
        raise DatasheetError(f"mode column {columns['mode'][0]:g} is not a constant 0 or 1")
    times = columns["time"]
    half = max(columns["v(hold)"]) / 2
    bias_on = crossings(times, columns["v(bias)"], half, "rise")
    bias_off = crossings(times, columns["v(bias)"], half, "fall")
    if not bias_on or not bias_off or bias_off[-1] < bias_on[-1]:
        raise DatasheetError("no whole read in the waveform (bias rising, then falling)")
    start = bias_on[-1]
    az_off = [time for time in crossings(times, columns["v(az)"], half, "fall") if time > start]
    if len(az_off) != 1:
        raise DatasheetError(f"{len(az_off)} falling edges of az in the last read, not one")
    return {"mode": mode, "charge_fc": columns["charge"][0], "start": start, "az_off": az_off[0],
            "bias_on_ns": (bias_off[-1] - start) * 1e9, "half_slot_ns": HALF_SLOT_NS[mode]}


def bias_currents(columns):
    """Branch currents in nA just before az opens in the last read, where every branch is settled."""
    case = read_case(columns)
    when = case["az_off"] - 0.01 * case["half_slot_ns"] * 1e-9
    currents = {name: value_at(columns["time"], columns[name], when) * 1e9 for name in ("leg", "follower", "inverter", "supply")}
    for name, value in currents.items():
        if not value > 0:
            raise DatasheetError(f"{name} current {value:g} nA at az off is not positive")
    return currents


def wave_traces(columns):
    """One read of a waveform for its curve: time in half-slots from bias on, from one half-slot before."""
    case = read_case(columns)
    slots = [(time - case["start"]) * 1e9 / case["half_slot_ns"] for time in columns["time"]]
    first = next(index for index, slot in enumerate(slots) if slot >= -1)
    names = {"in": "v(in)", "fol_out": "v(xdut.xcore.fol_out)", "disc_in": "v(xdut.disc_in)", "out": "v(xdut.out)"}
    names.update({phase: f"v({phase})" for phase in ("bias", "fol", "az", "rst", "thr", "lat", "hold")})
    traces = {name: columns[column][first:] for name, column in names.items()}
    traces.update(slots=slots[first:], half_slot_ns=case["half_slot_ns"])
    return traces


def find_waves(folder):
    """Every read's waveform in a waves run, keyed by mode and charge."""
    found = {}
    for path in sorted(Path(folder).glob("spec/waves/*/waves.txt")):
        columns = read_waves(path)
        case = read_case(columns)
        key = (case["mode"], case["charge_fc"])
        if key in found:
            raise DatasheetError(f"two waveforms of {MODE_NAMES[key[0]]} mode at {key[1]:g} fC in {folder}")
        found[key] = columns
    if not found:
        raise DatasheetError(f"no waveform (spec/waves/*/waves.txt) in {folder}")
    return found


# Model runs

def read_model(path):
    """One model.json, checked against its schema."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError:
        raise DatasheetError(f"no {path}: the model bench has not written it") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not an object")

    def real(name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is {value!r}, not a number")
        return float(value)

    for name in ("corner", "view"):
        if not isinstance(data.get(name), str) or not data[name]:
            raise DatasheetError(f"{path}: no {name}")
    if data["corner"] not in CORNERS:
        raise DatasheetError(f"{path}: corner {data['corner']!r} is not one of {', '.join(CORNERS)}")
    if data.get("fast") not in MODES or isinstance(data.get("fast"), bool):
        raise DatasheetError(f"{path}: fast is {data.get('fast')!r}, not 0 or 1")
    for name in ("qthr_model_fc", "qthr_transistor_fc", "threshold_error_fc", "noise_e", "fake_hit_pct", "sigma_fc"):
        data[name] = real(name, data.get(name))
    terms = data.get("noise_terms_e")
    if not isinstance(terms, dict) or not terms:
        raise DatasheetError(f"{path}: no noise_terms_e")
    data["noise_terms_e"] = {name: real(f"noise_terms_e.{name}", value) for name, value in terms.items()}
    column = data.get("column_fc")
    if not isinstance(column, list) or len(column) != COLUMN_PIXELS:
        raise DatasheetError(f"{path}: column_fc must hold {COLUMN_PIXELS} numbers")
    data["column_fc"] = [real("column_fc", value) for value in column]
    frames = data.get("longest_frame_us")
    if not isinstance(frames, dict) or set(frames) != {"fast", "slow"}:
        raise DatasheetError(f"{path}: longest_frame_us must give fast and slow")
    data["longest_frame_us"] = {name: real(f"longest_frame_us.{name}", value) for name, value in frames.items()}
    for name in ("noise_e", "sigma_fc", "fake_hit_pct"):
        if data[name] < 0:
            raise DatasheetError(f"{path}: {name} is negative")
    return data


def find_models(folders):
    """{(corner, mode): model} from the model bench's runs under each folder; a folder with no model.json fails."""
    found = {}
    for folder in folders:
        paths = sorted(Path(folder).glob("spec/model/*/model.json"))
        if not paths:
            raise DatasheetError(f"no model.json in {folder}/spec/model, so the model run there wrote none")
        for path in paths:
            data = read_model(path)
            key = (data["corner"], data["fast"])
            if key in found:
                raise DatasheetError(f"two models of {data['corner']} in {MODE_NAMES[data['fast']]} mode ({path})")
            found[key] = data
    return found


# Modes side by side

def by_mode(entry, corner, row):
    """Worst value of a row in each mode at one corner."""
    found = split_by_mode(entry, corner) if entry else {}
    return {mode: results.worst(row, found[mode]) for mode in MODES if mode in found}


def modes_table(rows, values, core_rows, core_values, power, hit_power, waves, models, runs):
    """Both modes side by side, each line with its view and run."""
    rows = {row["name"]: row for row in rows}
    core_rows = {row["name"]: row for row in core_rows}
    lines = ["| quantity | condition | fast | slow | view | run |", "|---|---|---|---|---|---|"]

    def add(quantity, condition, cells, view, run):
        text = [cells.get(mode, "-") for mode in MODES]
        lines.append(f"| {quantity} | {condition} | {text[0]} | {text[1]} | {view} | {run} |")

    def need(name, table):
        if name not in table:
            raise DatasheetError(f"no row {name} in the configuration")
        return table[name]

    # read and bias
    add("read", "8 or 32 clocks of 4 MHz", {1: "2 us", 0: "8 us"}, "sequencer RTL", "design value")
    add("window with the readout", "33 or 57 clocks of 4 MHz", {1: "8.25 us", 0: "14.25 us"}, "sequencer RTL",
        "design value")
    cases = {mode: read_case(waves[(mode, 0.0)]) for mode in MODES}
    add("bias on per read", "tt", {mode: f"{cases[mode]['bias_on_ns'] / 1000:.3g} us" for mode in MODES},
        "extracted core", runs["waves"])
    currents = {mode: bias_currents(waves[(mode, 0.0)]) for mode in MODES}
    for name, label in (("leg", "vbp leg current"), ("follower", "follower current"), ("inverter", "inverter 1 current")):
        add(label, "tt, at az off", {mode: f"{currents[mode][name]:.3g} nA" for mode in MODES}, "extracted core", runs["waves"])

    # power
    for frame, rate in ((100.0, "10 kHz"), (200.0, "5 kHz")):
        add(f"power at {rate}", "tt, no hit", {mode: f"{power[(mode, frame)]:.3g} nW" for mode in MODES},
            "extracted core", runs["power"])
    for frame, rate in ((100.0, "10 kHz"), (200.0, "5 kHz")):
        add(f"power at {rate}, a hit every frame", f"tt, {HIT_CHARGE_FC:g} fC",
            {mode: f"{hit_power[(mode, frame)]:.3g} nW" for mode in MODES}, "extracted core", runs["power"])

    # threshold and latch from the sign-off run
    threshold = need("threshold", rows)
    for corner in CORNERS:
        found = by_mode(values.get("threshold"), corner, threshold)
        add("threshold", corner, {mode: marked(threshold, value, f"{value:.3g} fC") for mode, value in found.items()}
            or {1: "not run", 0: "not run"}, "extracted core", runs["signoff"])
    sigma_row = need("threshold_sigma", rows)
    sigma = by_mode(values.get("threshold_sigma"), CORNERS[0], sigma_row)
    add("threshold sigma", f"{CORNERS[0]}, {sigma_row.get('samples', 0)} fixed seeds",
        {mode: marked(sigma_row, value, f"{value:.3g} fC") for mode, value in sigma.items()} or {1: "not run"},
        "extracted core", runs["signoff"])
    latch = need("latch", rows)
    for corner in CORNERS:
        found = by_mode(values.get("latch"), corner, latch)
        cells = {mode: marked(latch, value, f"{value:.3g} % ({latch_ns(value, mode):.0f} ns)") for mode, value in found.items()}
        add("latch time, share of the latch phase", corner, cells or {1: "not run", 0: "not run"}, "extracted core", runs["signoff"])

    # the model's figures
    for corner in CORNERS:
        add("threshold, model", corner, {mode: f"{models[(corner, mode)]['qthr_model_fc']:.3g} fC" for mode in MODES
                                         if (corner, mode) in models}, model_view(models, corner), runs["model"])
    for corner in CORNERS:
        add("threshold sigma, model", corner, {mode: f"{models[(corner, mode)]['sigma_fc']:.3g} fC" for mode in MODES
                                               if (corner, mode) in models}, model_view(models, corner), runs["model"])
    noise = {mode: models[(CORNERS[0], mode)] for mode in MODES if (CORNERS[0], mode) in models}
    add("noise, input-referred", f"{CORNERS[0]}, .noise and kT/C estimate",
        {mode: f"{data['noise_e']:.3g} e- rms ({terms_text(data['noise_terms_e'])})" for mode, data in noise.items()},
        model_view(models, CORNERS[0]), runs["model"])
    for corner in CORNERS:
        add("fake-hit rate", corner, {mode: f"{models[(corner, mode)]['fake_hit_pct']:.2g} %" for mode in MODES
                                      if (corner, mode) in models}, model_view(models, corner), runs["model"])
    for corner in CORNERS:
        frames = longest_frames(models, corner)
        add("longest frame", corner, {mode: f"{value:.4g} us" for mode, value in frames.items()},
            model_view(models, corner), runs["model"])

    # area
    area = need("core_area", core_rows)
    entry = core_values.get("core_area")
    if not entry or CORNERS[0] not in entry["values"]:
        raise DatasheetError("no core_area in the drawn core's values")
    value = results.worst(area, entry["values"][CORNERS[0]])
    add("core area", "fe_core", {1: f"{value:.3g} um2", 0: f"{value:.3g} um2"}, "drawn layout", runs["core"])
    return "\n".join(lines) + "\n"


def marked(row, value, text):
    return text if results.status(row, value) else f"{text} (unmet)"


def latch_ns(percent, mode):
    """Latch time from its share of the latch phase, which runs from lat on to thr on."""
    return percent / 100 * LATCH_HALF_SLOTS * HALF_SLOT_NS[mode]


def model_view(models, corner):
    views = sorted({data["view"] for (name, _), data in models.items() if name == corner})
    return "model on " + " and ".join(views)


def terms_text(terms):
    return ", ".join(f"{name.replace('_', '-')} {value:.3g}" for name, value in terms.items())


def longest_frames(models, corner):
    """Longest frame of each mode at one corner; every model run of the corner must agree."""
    found = {}
    for (name, _), data in models.items():
        if name != corner:
            continue
        for mode in MODES:
            value = data["longest_frame_us"][MODE_NAMES[mode]]
            if mode in found and found[mode] != value:
                raise DatasheetError(f"model runs at {corner} give two longest {MODE_NAMES[mode]} frames")
            found[mode] = value
    return found


def check_models(models):
    """Every corner must have a model in fast mode, the mode of the model rows."""
    missing = [corner for corner in CORNERS if (corner, 1) not in models]
    if missing:
        raise DatasheetError(f"no fast-mode model.json at {', '.join(missing)}")


# Generated parts of the document

def marker(name):
    return (f"<!-- generated by tools/datasheet.py (make datasheet): {name} -->", f"<!-- end of generated {name} -->")


def replace_generated(text, name, content):
    begin, end = marker(name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the document must hold each marker of {name} once")
    start, stop = text.index(begin), text.index(end)
    if stop < start:
        raise DatasheetError(f"the end marker of {name} comes before its start")
    return f"{text[:start]}{begin}\n{content.strip()}\n{text[stop:]}"


def frames_list(text):
    try:
        frames = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
    if not frames or any(frame <= 0 for frame in frames):
        raise argparse.ArgumentTypeError(f"{text!r} holds a frame that is not positive")
    return frames


def column_text(models, runs):
    lines = [f"![Threshold across a {COLUMN_PIXELS}-pixel column](column_threshold.png)", "",
             "| corner | mode | mean (fC) | sigma (fC) | lowest (fC) | highest (fC) | view | run |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for mode in MODES:
            if (corner, mode) not in models:
                continue
            column = models[(corner, mode)]["column_fc"]
            mean = sum(column) / len(column)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in column) / (len(column) - 1))
            lines.append(f"| {corner} | {MODE_NAMES[mode]} | {mean:.3g} | {sigma:.3g} | {min(column):.3g} | "
                         f"{max(column):.3g} | {model_view(models, corner)} | {runs['model']} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("models", help="check that every model run wrote its model.json")
    command.add_argument("folders", nargs="+", help="sign-off or signoff sim folders that hold model bench runs")

    command = commands.add_parser("build", help="write the curves and the generated parts of the datasheet")
    command.add_argument("--config", required=True)
    command.add_argument("--values", required=True, action="append", help="values.csv of the sign-off run")
    command.add_argument("--run", default="signoff run", help="words that name the sign-off run")
    command.add_argument("--core-config", required=True)
    command.add_argument("--core-values", required=True)
    command.add_argument("--core-run", default="signoff run")
    command.add_argument("--view", action="append", default=[], metavar="BENCH=WORDS")
    command.add_argument("--power", required=True, help="values.csv of the frame runs over frame_us")
    command.add_argument("--hit-power", required=True,
                         help="values.csv of the frame runs with a 0.4 fC hit, frame_us of 100 and 200")
    command.add_argument("--frames", required=True, type=frames_list, help="frame_us of those runs, with commas")
    command.add_argument("--waves", required=True, help="--out folder of the waves runs")
    command.add_argument("--model", nargs="+", required=True,
                         help="sign-off or signoff sim folders that hold model bench runs")
    command.add_argument("--doc", required=True)
    command.add_argument("--plots", required=True, help="folder of the PNG curves")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "models":
            models = find_models(arguments.folders)
            check_models(models)
            for (corner, mode), data in sorted(models.items()):
                print(f"datasheet: model at {corner}, {MODE_NAMES[mode]} mode, threshold {data['qthr_model_fc']:.3g} fC")
            return 0
        build(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def build(arguments):
    views = dict(item.split("=", 1) for item in arguments.view if "=" in item)
    if len(views) != len(arguments.view):
        raise DatasheetError("--view takes BENCH=WORDS")

    # read every input before writing anything
    print("datasheet: reading the sign-off values")
    rows = read_rows(arguments.config)
    values = read_values(arguments.values)
    core_rows = read_rows(arguments.core_config)
    core_values = read_values([arguments.core_values])
    print("datasheet: reading the power runs")
    power = power_points(rows, read_values([arguments.power]), arguments.frames)
    hit_power = power_points(rows, read_values([arguments.hit_power]), [100.0, 200.0], HIT_CHARGE_FC)
    print("datasheet: reading the waveforms")
    waves = find_waves(arguments.waves)
    for mode in MODES:
        if (mode, 0.0) not in waves:
            raise DatasheetError(f"no waveform of an empty frame in {MODE_NAMES[mode]} mode")
    print("datasheet: reading the model runs")
    models = find_models(arguments.model)
    check_models(models)
    runs = {"signoff": arguments.run, "core": arguments.core_run, "power": "datasheet frame runs",
            "waves": "datasheet waves runs", "model": arguments.run}

    # write the tables into the document
    document = Path(arguments.doc)
    try:
        text = document.read_text()
    except OSError as error:
        raise DatasheetError(str(error)) from None
    text = replace_generated(text, "modes", modes_table(rows, values, core_rows, core_values, power, hit_power, waves, models, runs))
    text = replace_generated(text, "electrical", "\n".join([
        electrical_table(rows, values, arguments.run, views), "The drawn core's own configuration:", "",
        electrical_table(core_rows, core_values, arguments.core_run, views)]))
    text = replace_generated(text, "column", column_text(models, runs))

    # draw the curves
    import datasheet_plots
    plots = Path(arguments.plots)
    by_name = {row["name"]: row for row in rows}
    threshold = by_name["threshold"]
    window = (threshold.get("min"), threshold.get("max"))
    thresholds = {(corner, mode): value for corner in CORNERS
                  for mode, value in by_mode(values.get("threshold"), corner, threshold).items()}
    sigma = by_mode(values.get("threshold_sigma"), CORNERS[0], by_name["threshold_sigma"])
    limits = [(f"{name} limit", mode, 1000.0 / by_name[name]["at"]["frame_us"], by_name[name]["max"])
              for name, mode in (("power_fast", 1), ("power_slow", 0))]
    written = [
        datasheet_plots.threshold_corners(CORNERS, thresholds, sigma, by_name["threshold_sigma"].get("samples", 0), window,
                                          plots / "threshold_corners.png",
                                          f"Threshold at each corner\n{arguments.run}, extracted core"),
        datasheet_plots.power_frame_rate(power, limits, plots / "power_frame_rate.png",
                                         f"Power against frame rate at tt\n{runs['power']}, extracted core"),
        datasheet_plots.read_waves({key: wave_traces(columns) for key, columns in waves.items()}, plots / "read_waves.png",
                                   f"One read at tt, after a 0.4 fC hit and after an empty frame\n{runs['waves']}, extracted core in the whole pixel"),
    ]
    model_views = sorted({data["view"] for data in models.values()})
    written.append(datasheet_plots.column_threshold(
        {key: data["column_fc"] for key, data in sorted(models.items(), key=lambda item: CORNERS.index(item[0][0]))},
        window, plots / "column_threshold.png",
        f"Threshold across a {COLUMN_PIXELS}-pixel column\n{runs['model']}, model on {' and '.join(model_views)}"))
    document.write_text(text)
    for path in written:
        print(f"datasheet: wrote {path}")
    print(f"datasheet: wrote {document}")


def read_rows(config, root=Path(".")):
    try:
        return results.read_rows(config, root)
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from None


if __name__ == "__main__":
    sys.exit(main())
