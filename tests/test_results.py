# Results table tests

import pytest

from helpers import POWER_FAST_ROW, THRESHOLD_ROW, write
import results


@pytest.fixture
def config(tmp_path):
    write(tmp_path, "limits.toml", THRESHOLD_ROW + POWER_FAST_ROW)
    return write(tmp_path, "top.toml", 'include = "limits.toml"\n')


def test_worst_value_per_corner(tmp_path, config):
    print("table from a known run")
    values = write(tmp_path, "values.csv", "\n".join([
        "row,where,value,unit,netlist",
        "threshold,tt fast=1 frame_us=200,0.26,fC,configured",
        "threshold,tt fast=0 frame_us=200,0.33,fC,configured",
        "threshold,ss_cold fast=1 frame_us=200,0.17,fC,configured",
        "threshold,ff_hot fast=1 frame_us=200,0.40,fC,configured",
        "power_fast,tt fast=1 frame_us=100 charge_fc=0,12.5,nW,configured",
    ]) + "\n")
    text = results.table(results.read_rows(config, tmp_path), results.read_values(values), "the CI run")
    lines = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]] for line in text.splitlines()[2:]}
    assert lines["threshold"][3:6] == ["0.33", "0.17", "0.4 (unmet)"]
    assert lines["threshold"][2] == "0.15 to 0.35 fC"
    assert lines["power_fast"][3] == "12.5"
    assert lines["power_fast"][4] == ""
    assert lines["power_fast"][6] == "schematic"


def test_row_not_run(tmp_path, config):
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\n")
    text = results.table(results.read_rows(config, tmp_path), results.read_values(values), "the CI run")
    assert "| threshold | threshold.qthr_fc | 0.15 to 0.35 fC |  |  |  |  | not run |" in text


def test_garbled_value_fails(tmp_path, config):
    print("a value that is no number must stop the table")
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nthreshold,tt fast=1,0.2x,fC,configured\n")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(values)


def test_unknown_corner_fails(tmp_path):
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nthreshold,slow_hot fast=1,0.2,fC,configured\n")
    with pytest.raises(results.ResultsError, match="corner"):
        results.read_values(values)


def test_wrong_columns_fail(tmp_path, config):
    values = write(tmp_path, "values.csv", "name,value\nthreshold,0.2\n")
    with pytest.raises(results.ResultsError, match="columns"):
        results.read_values(values)


def test_view_of_a_bench(tmp_path, config):
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\npower_fast,tt fast=1,12,nW,configured\n")
    text = results.table(results.read_rows(config, tmp_path), results.read_values(values), "run", {"frame": "RTL"})
    assert "| power_fast | frame.pixel_nw | <= 100 nW | 12 |  |  | RTL | run |" in text


def test_layout_figure_in_the_typical_column(tmp_path):
    print("an area of the drawn layout has no corner and is shown once")
    config = write(tmp_path, "core.toml", """
[[spec]]
name = "core_area"
figure = "fe_core.area_um2"
max = 100
unit = "um2"
""")
    values = write(tmp_path, "values.csv",
                   "row,where,value,unit,netlist\ncore_area,the bounding box of fe_core,65.3,um2,layout\n")
    text = results.table(results.read_rows(config, tmp_path), results.read_values(values), "run")
    assert "| core_area | fe_core.area_um2 | <= 100 um2 | 65.3 |  |  | drawn layout | run |" in text


def test_phrase_without_layout_fails(tmp_path):
    print("the bounding-box phrase on a simulated netlist is still no corner")
    values = write(tmp_path, "values.csv",
                   "row,where,value,unit,netlist\ncore_area,the bounding box of fe_core,65.3,um2,schematic\n")
    with pytest.raises(results.ResultsError, match="corner"):
        results.read_values(values)
