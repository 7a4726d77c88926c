# Datasheet measurement and table tests

import json
import shutil
from pathlib import Path

import pytest

from helpers import LATCH_ROW, THRESHOLD_ROW, write
import datasheet

CASES = Path(__file__).resolve().parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def config(tmp_path):
    return write(tmp_path, "limits.toml", THRESHOLD_ROW + LATCH_ROW + """
[[spec]]
name = "power_fast"
figure = "frame.pixel_nw"
max = 100
unit = "nW"
corners = ["tt"]

[[spec]]
name = "power_slow"
figure = "frame.pixel_nw"
max = 60
unit = "nW"
corners = ["tt"]

[[spec]]
name = "function"
figure = "function.errors"
max = 0

[[spec]]
name = "noise"
figure = "model.noise_e"
max = 60
stretch = true
corners = ["tt"]
""")


def table_lines(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]] for line in text.splitlines()[2:]}


# places in values.csv

def test_mode_of_a_place():
    print("fast and slow from the place, also with a statistic after it")
    assert datasheet.mode_of("tt fast=1 frame_us=200") == 1
    assert datasheet.mode_of("ss_cold charge_fc=0 fast=0 frame_us=200") == 0
    assert datasheet.mode_of("tt fast=1 frame_us=200, sigma of 20 samples") == 1
    assert datasheet.mode_of("ff_hot") is None


@pytest.mark.parametrize("where", ["tt fast=2", "tt fast=x", "tt fast"])
def test_garbled_mode_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mode_of(where)


# electrical table

def test_modes_side_by_side(tmp_path, config):
    print("worst value of each mode, fast first, whatever the file order")
    values = write(tmp_path, "values.csv", HEADER + "\n".join([
        "threshold,tt fast=0 frame_us=200,0.27,fC,schematic",
        "threshold,tt fast=1 frame_us=200,0.26,fC,schematic",
        "threshold,ss_cold fast=1 frame_us=200,0.33,fC,schematic",
        "threshold,ss_cold fast=0 frame_us=200,0.36,fC,schematic",
        "threshold,ff_hot fast=1 frame_us=200,0.19,fC,schematic",
        "threshold,ff_hot fast=0 frame_us=200,0.20,fC,schematic",
        "latch,tt charge_fc=0 fast=1 frame_us=200,17,%,schematic",
        "latch,tt charge_fc=0.4 fast=1 frame_us=200,40,%,schematic",
        "latch,tt charge_fc=0.4 fast=0 frame_us=200,42,%,schematic",
        "latch,tt charge_fc=0 fast=0 frame_us=200,18,%,schematic",
        "function,tt,0,,schematic",
        "function,ss_cold,0,,schematic",
        "power_fast,tt charge_fc=0 fast=1 frame_us=100,11.3,nW,schematic",
    ]) + "\n")
    rows = datasheet.read_rows(config)
    text = datasheet.electrical_table(rows, datasheet.read_values([values]), "the run", {"frame": "extracted core"})
    lines = table_lines(text)
    assert lines["threshold"][2] == "fast / slow"
    assert lines["threshold"][3:6] == ["0.26 / 0.27", "0.33 / 0.36 (unmet)", "0.19 / 0.2"]
    assert lines["latch"][3:6] == ["40 / 42", "missing", "missing"]
    assert lines["latch"][6] == "extracted core"
    assert lines["function"][2:6] == ["-", "0", "0", "missing"]
    assert lines["power_fast"][2:6] == ["fast", "11.3", "-", "-"]
    assert lines["power_slow"][3:8] == ["not run", "-", "-", "-", "not run"]
    assert lines["noise (stretch)"][3] == "not run"


def test_latch_missing_at_a_corner(tmp_path, config):
    values = write(tmp_path, "values.csv", HEADER + "latch,tt charge_fc=0 fast=1 frame_us=200,17,%,schematic\n")
    lines = table_lines(datasheet.electrical_table(datasheet.read_rows(config), datasheet.read_values([values]), "run"))
    assert lines["latch"][3:6] == ["17", "missing", "missing"]


def test_layout_figure_has_no_mode(tmp_path):
    print("an area of the drawn layout is shown once, under tt")
    config = write(tmp_path, "core.toml", '[[spec]]\nname = "core_area"\nfigure = "fe_core.area_um2"\nmax = 100\nunit = "um2"\n')
    values = write(tmp_path, "values.csv", HEADER + "core_area,the bounding box of fe_core,65.3,um2,layout\n")
    text = datasheet.electrical_table(datasheet.read_rows(config), datasheet.read_values([values]), "run",
                                      {"fe_core": "drawn layout"})
    assert table_lines(text)["core_area"][2:7] == ["-", "65.3", "-", "-", "drawn layout"]


def test_mode_and_no_mode_mixed_fails(tmp_path, config):
    values = write(tmp_path, "values.csv", HEADER + "latch,tt fast=1,17,%,schematic\nlatch,tt,18,%,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="with and without a mode"):
        datasheet.electrical_table(datasheet.read_rows(config), datasheet.read_values([values]), "run")


def test_values_merged(tmp_path):
    print("runs of one bench per corner add up")
    first = write(tmp_path, "first.csv", HEADER + "threshold,tt fast=1,0.26,fC,schematic\n")
    second = write(tmp_path, "second.csv", HEADER + "threshold,ff_hot fast=1,0.19,fC,schematic\n")
    merged = datasheet.read_values([first, second])
    assert merged["threshold"]["values"] == {"tt": [0.26], "ff_hot": [0.19]}
    assert len(merged["threshold"]["points"]) == 2


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([tmp_path / "none.csv"])


# power against frame rate

def power_values(tmp_path, lines):
    return datasheet.read_values([write(tmp_path, "power.csv", HEADER + "\n".join(lines) + "\n")])


def test_power_points(tmp_path, config):
    print("one power per mode and frame, the same run judged under both rows")
    values = power_values(tmp_path, [
        "power_fast,tt charge_fc=0 fast=1 frame_us=100,11.3,nW,schematic",
        "power_slow,tt charge_fc=0 fast=1 frame_us=100,11.3,nW,schematic",
        "power_fast,tt charge_fc=0 fast=0 frame_us=100,10.4,nW,schematic",
        "power_fast,tt charge_fc=0 fast=1 frame_us=200,5.67,nW,schematic",
        "power_fast,tt charge_fc=0 fast=0 frame_us=200,5.19,nW,schematic",
        "power_fast,tt charge_fc=0.4 fast=0 frame_us=200,7.0,nW,schematic",
    ])
    power = datasheet.power_points(datasheet.read_rows(config), values, [100.0, 200.0])
    assert power == {(1, 100.0): 11.3, (0, 100.0): 10.4, (1, 200.0): 5.67, (0, 200.0): 5.19}

    print("the runs with a hit every frame apart from the empty ones")
    with pytest.raises(datasheet.DatasheetError, match="no power at fast 200 us with 0.4 fC"):
        datasheet.power_points(datasheet.read_rows(config), values, [200.0], 0.4)
    assert datasheet.power_points(datasheet.read_rows(config), values, [], 0.4) == {}


def test_power_point_missing_fails(tmp_path, config):
    values = power_values(tmp_path, ["power_fast,tt charge_fc=0 fast=1 frame_us=100,11.3,nW,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="no power at slow 100 us"):
        datasheet.power_points(datasheet.read_rows(config), values, [100.0])


def test_power_disagreeing_fails(tmp_path, config):
    values = power_values(tmp_path, ["power_fast,tt charge_fc=0 fast=1 frame_us=100,11.3,nW,schematic",
                                     "power_slow,tt charge_fc=0 fast=1 frame_us=100,12.3,nW,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="two powers"):
        datasheet.power_points(datasheet.read_rows(config), values, [100.0])


def test_power_not_positive_fails(tmp_path, config):
    values = power_values(tmp_path, ["power_fast,tt charge_fc=0 fast=1 frame_us=100,-2,nW,schematic",
                                     "power_fast,tt charge_fc=0 fast=0 frame_us=100,5,nW,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="not positive"):
        datasheet.power_points(datasheet.read_rows(config), values, [100.0])


# waveforms

def test_crossings_of_a_ramp():
    print("a triangle crosses 0.5 rising at 0.5 and falling at 1.5")
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]
    assert datasheet.crossings(times, values, 0.5, "rise") == [0.5]
    assert datasheet.crossings(times, values, 0.5, "fall") == [1.5]
    assert datasheet.crossings(times, values, 0.25, "rise") == [0.25]
    assert datasheet.value_at(times, values, 1.25) == pytest.approx(0.75)


def test_value_outside_fails():
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def read_wave(mode, charge=0.0, half_ns=None, vdd=1.8):
    """Two reads of a made-up pixel: bias high for 15 half-slots, az from half-slot 1 to 5, and known currents."""
    half = (half_ns or datasheet.HALF_SLOT_NS[mode]) * 1e-9
    columns = {name: [] for name in datasheet.WAVE_COLUMNS}
    starts = (1e-6, 30e-6)
    times = sorted({0.0, 60e-6} | {start + slot * half + edge for start in starts
                                   for slot in (0, 1, 5, 15) for edge in (-1e-9, 1e-9)})
    for time in times:
        bias = any(start <= time - 0 < start + 15 * half for start in starts)
        az = any(start + half <= time < start + 5 * half for start in starts)
        for name in datasheet.WAVE_COLUMNS:
            columns[name].append(0.0)
        columns["time"][-1] = time
        columns["v(bias)"][-1] = vdd if bias else 0.0
        columns["v(az)"][-1] = vdd if az else 0.0
        columns["v(hold)"][-1] = 0.0 if bias else vdd
        columns["leg"][-1] = 100e-9 if bias else 0.0
        columns["follower"][-1] = 90e-9 if bias else 0.0
        columns["inverter"][-1] = 80e-9 if bias else 0.0
        columns["supply"][-1] = 270e-9 if bias else 0.0
        columns["mode"][-1] = float(mode)
        columns["charge"][-1] = charge
    return columns


def wave_text(columns):
    names = list(columns)
    lines = [" ".join(names)]
    for index in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][index]:.9e}" for name in names))
    return "\n".join(lines) + "\n"


def test_read_case_in_both_modes():
    print("the last read: bias on for 15 half-slots, az off at half-slot 5")
    fast = datasheet.read_case(read_wave(1))
    slow = datasheet.read_case(read_wave(0))
    assert fast["start"] == pytest.approx(30e-6)
    assert fast["bias_on_ns"] == pytest.approx(15 * 125)
    assert fast["az_off"] == pytest.approx(30e-6 + 5 * 125e-9)
    assert slow["bias_on_ns"] == pytest.approx(15 * 500)
    assert slow["az_off"] == pytest.approx(30e-6 + 5 * 500e-9)


def test_bias_currents():
    currents = datasheet.bias_currents(read_wave(1))
    assert currents["leg"] == pytest.approx(100)
    assert currents["follower"] == pytest.approx(90)
    assert currents["inverter"] == pytest.approx(80)


def test_traces_in_half_slots():
    print("the curve's time axis starts one half-slot before bias on, in half-slots of the mode")
    for mode in datasheet.MODES:
        traces = datasheet.wave_traces(read_wave(mode))
        assert traces["slots"][0] >= -1
        az = traces["az"]
        falling = datasheet.crossings(traces["slots"], az, 0.9, "fall")
        assert falling == [pytest.approx(5)]


def test_no_whole_read_fails():
    columns = read_wave(1)
    columns["v(bias)"] = [0.0] * len(columns["time"])
    with pytest.raises(datasheet.DatasheetError, match="no whole read"):
        datasheet.read_case(columns)


def test_current_not_positive_fails():
    columns = read_wave(1)
    columns["follower"] = [-value for value in columns["follower"]]
    with pytest.raises(datasheet.DatasheetError, match="follower"):
        datasheet.bias_currents(columns)


def test_waves_file_round_trip(tmp_path):
    path = write(tmp_path, "waves.txt", wave_text(read_wave(0, 0.4)))
    columns = datasheet.read_waves(path)
    case = datasheet.read_case(columns)
    assert (case["mode"], case["charge_fc"]) == (0, 0.4)


def test_waves_file_repeated_time(tmp_path):
    print("a point written twice at one time keeps the later values; a time that falls fails")
    text = "time v(in)\n0 0\n1e-9 1\n1e-9 2\n2e-9 3\n"
    columns = {"time": [0.0, 1e-9, 2e-9], "v(in)": [0.0, 2.0, 3.0]}
    found = datasheet.read_waves(write(tmp_path, "short.txt", text), names=("time", "v(in)"))
    assert found == columns
    with pytest.raises(datasheet.DatasheetError, match="scale column falls"):
        datasheet.read_waves(write(tmp_path, "back.txt", "time v(in)\n0 0\n2e-9 1\n1e-9 2\n"), names=("time", "v(in)"))


def test_waves_file_missing_column_fails(tmp_path):
    columns = read_wave(1)
    del columns["v(az)"]
    path = write(tmp_path, "waves.txt", wave_text(columns))
    with pytest.raises(datasheet.DatasheetError, match="no column v\\(az\\)"):
        datasheet.read_waves(path)


def test_waves_file_garbled_fails(tmp_path):
    text = wave_text(read_wave(1)).replace("e-", "x-", 1)
    path = write(tmp_path, "waves.txt", text)
    with pytest.raises(datasheet.DatasheetError, match="not a row of numbers"):
        datasheet.read_waves(path)


def test_waves_folder_without_runs_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no waveform"):
        datasheet.find_waves(tmp_path)


def test_latch_time_from_its_share():
    print("the latch phase is four half-slots: 500 ns fast, 2 us slow")
    assert datasheet.latch_ns(42.0, 1) == pytest.approx(210)
    assert datasheet.latch_ns(42.0, 0) == pytest.approx(840)


# model runs

def model_folder(tmp_path, corner, data=None):
    folder = tmp_path / f"model_{corner}"
    run = folder / "spec" / "model" / f"{corner}_fast_1_frame_us_200"
    run.mkdir(parents=True)
    model = json.loads((CASES / "model.json").read_text())
    model["corner"] = corner
    model.update(data or {})
    (run / "model.json").write_text(json.dumps(model))
    return folder


def test_model_case_reads():
    model = datasheet.read_model(CASES / "model.json")
    assert model["corner"] == "tt"
    assert model["noise_e"] == 65.0
    assert len(model["column_fc"]) == 24
    assert model["longest_frame_us"] == {"fast": 1000.0, "slow": 900.0}


def test_models_of_every_corner(tmp_path):
    folders = [model_folder(tmp_path, corner) for corner in datasheet.CORNERS]
    models = datasheet.find_models(folders)
    datasheet.check_models(models)
    assert sorted(models) == sorted((corner, 1) for corner in datasheet.CORNERS)


def test_missing_model_fails(tmp_path):
    print("a model run that wrote no model.json must stop the datasheet")
    (tmp_path / "model_tt").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="no model.json"):
        datasheet.find_models([tmp_path / "model_tt"])
    assert datasheet.main(["models", str(tmp_path / "model_tt")]) == 1


def test_missing_corner_fails(tmp_path):
    models = datasheet.find_models([model_folder(tmp_path, "tt")])
    with pytest.raises(datasheet.DatasheetError, match="ss_cold, ff_hot"):
        datasheet.check_models(models)


@pytest.mark.parametrize("change, message", [
    ({"column_fc": [0.26] * 23}, "24 numbers"),
    ({"noise_e": "65"}, "not a number"),
    ({"noise_e": None}, "not a number"),
    ({"sigma_fc": -0.01}, "negative"),
    ({"fast": True}, "fast"),
    ({"longest_frame_us": {"fast": 1000.0}}, "fast and slow"),
    ({"corner": "slow_hot"}, "corner"),
])
def test_bad_model_fails(tmp_path, change, message):
    folder = model_folder(tmp_path, "tt", change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.find_models([folder])


def test_garbled_model_fails(tmp_path):
    folder = model_folder(tmp_path, "tt")
    next(folder.glob("spec/model/*/model.json")).write_text("{\"corner\": ")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.find_models([folder])


# generated parts

def test_generated_part_replaced():
    begin, end = datasheet.marker("modes")
    text = f"# Title\n\nhand text\n{begin}\nold table\n{end}\nmore hand text\n"
    replaced = datasheet.replace_generated(text, "modes", "new table\n")
    assert replaced == f"# Title\n\nhand text\n{begin}\nnew table\n{end}\nmore hand text\n"


def test_generated_part_without_markers_fails():
    begin, end = datasheet.marker("modes")
    with pytest.raises(datasheet.DatasheetError, match="once"):
        datasheet.replace_generated("# Title\n", "modes", "table")
    with pytest.raises(datasheet.DatasheetError, match="once"):
        datasheet.replace_generated(f"{begin}\n{end}\n{begin}\n", "modes", "table")
    with pytest.raises(datasheet.DatasheetError, match="before"):
        datasheet.replace_generated(f"{end}\n{begin}\n", "modes", "table")


# modes side by side

def test_modes_table(tmp_path, config):
    print("both modes side by side, with the model's figures or a plain not run")
    sigma = write(tmp_path, "sigma.toml", 'include = "limits.toml"\n[[spec]]\nname = "threshold_sigma"\n'
                  'figure = "threshold.qthr_fc"\nmax = 0.03\nsamples = 20\nstatistic = "sigma"\n')
    core = write(tmp_path, "core.toml", '[[spec]]\nname = "core_area"\nfigure = "fe_core.area_um2"\nmax = 100\n')
    values = write(tmp_path, "values.csv", HEADER + "\n".join([
        "threshold,tt fast=1 frame_us=200,0.26,fC,schematic",
        "threshold,tt fast=0 frame_us=200,0.27,fC,schematic",
        "threshold,ss_cold fast=0 frame_us=200,0.36,fC,schematic",
        '"threshold_sigma","tt fast=1 frame_us=200, sigma of 20 samples",0.017,fC,schematic',
        "latch,tt charge_fc=0.4 fast=1 frame_us=200,40,%,schematic",
        "latch,tt charge_fc=0.4 fast=0 frame_us=200,50,%,schematic",
    ]) + "\n")
    core_values = write(tmp_path, "core.csv", HEADER + "core_area,the bounding box of fe_core,65.3,um2,layout\n")
    power = {(1, 100.0): 11.3, (0, 100.0): 10.4, (1, 200.0): 5.67, (0, 200.0): 5.19}
    hit_power = {(1, 100.0): 13.2, (0, 100.0): 12.4, (1, 200.0): 6.6, (0, 200.0): 6.2}
    waves = {(mode, 0.0): read_wave(mode) for mode in datasheet.MODES}
    runs = {name: f"{name} run" for name in ("signoff", "core", "power", "waves", "model")}
    arguments = (datasheet.read_rows(sigma, tmp_path), datasheet.read_values([values]), datasheet.read_rows(core),
                 datasheet.read_values([core_values]), power, hit_power, waves)

    models = datasheet.find_models([model_folder(tmp_path, corner) for corner in datasheet.CORNERS])
    lines = table_lines(datasheet.modes_table(*arguments, models, runs))
    assert lines["power at 10 kHz"][2:6] == ["11.3 nW", "10.4 nW", "extracted core", "power run"]
    assert lines["vbp leg current"][2:4] == ["100 nA", "100 nA"]
    assert lines["power at 10 kHz, a hit every frame"][1:6] == ["tt, 0.4 fC", "13.2 nW", "12.4 nW", "extracted core",
                                                              "power run"]
    text = datasheet.modes_table(*arguments, models, runs)
    assert "| latch time, share of the latch phase | tt | 40 % (200 ns) | 50 % (1000 ns) |" in text
    assert lines["threshold sigma"][2:4] == ["0.017 fC", "-"]
    assert lines["core area"][2] == "65.3 um2"
    assert "| threshold | ss_cold | - | 0.36 fC (unmet) |" in text
    assert "| noise, input-referred | tt, .noise and kT/C estimate | 65 e- rms (resets 47, auto-zero 37, decision 26) | - |" in text
    assert "| longest frame | ff_hot | 1000 us | 900 us | model on extracted core | model run |" in text
