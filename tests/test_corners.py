# Corner table tests

import pytest

from helpers import LATCH_ROW, THRESHOLD_ROW, write
import corners

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def config(tmp_path):
    write(tmp_path, "limits.toml", """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
""" + THRESHOLD_ROW + LATCH_ROW + """
[[spec]]
name = "az_stability"
figure = "az_loop.phase_margin_deg"
min = 60
unit = "deg"
""")
    write(tmp_path, "extra.toml", """
include = "limits.toml"

[[spec]]
name = "spread_mean"
figure = "threshold.qthr_fc"
min = 0.15
max = 0.35
unit = "fC"
samples = 3
statistic = "mean"

[[spec]]
name = "spread_sigma"
figure = "threshold.qthr_fc"
max = 0.03
unit = "fC"
samples = 3
statistic = "sigma"
""")
    return tmp_path


def sweep_values(values):
    """values.csv text of a one-corner sweep at 1.62 and 1.98 V, 0 and 70 C, in both modes."""
    lines = []
    for (vdd, temp, fast), value in values.items():
        lines.append(f"threshold,tt fast={fast} frame_us=200 temp={temp} vdd={vdd},{value},fC,schematic")
    return HEADER + "\n".join(lines) + "\n"


def grid(low_point, high_point):
    values = {(vdd, temp, fast): 0.25 for vdd in (1.62, 1.98) for temp in (0.0, 70.0) for fast in (0, 1)}
    values[low_point] = 0.17
    values[high_point] = 0.31
    return values


def sweep(folder, values):
    path = write(folder, "values.csv", sweep_values(values))
    return corners.sweep(folder / "limits.toml", [path], ["tt"], [1.62, 1.98], [0.0, 70.0], root=folder)


def test_sweep_table_and_margins(config):
    print("sweep of known thresholds")
    text = sweep(config, grid((1.98, 70.0, 1), (1.62, 0.0, 0)))
    assert "| tt | tt | 1.98 | 70 | fast | 0.17 |" in text
    assert "| tt | tt | 1.62 | 0 | slow | 0.31 |" in text
    assert "| tt | tt | 0.17 | 0.31 | 0.02 | 0.04 |" in text
    assert "Worst margin to 0.15 fC: 0.02 fC. Worst margin to 0.35 fC: 0.04 fC." in text


def test_sweep_extremes_in_either_place(config):
    print("lowest and highest swapped between points")
    text = sweep(config, grid((1.62, 0.0, 0), (1.98, 70.0, 1)))
    assert "| tt | tt | 1.62 | 0 | slow | 0.17 |" in text
    assert "| tt | tt | 0.17 | 0.31 | 0.02 | 0.04 |" in text


def test_sweep_marks_a_miss(config):
    values = grid((1.98, 70.0, 1), (1.62, 0.0, 0))
    values[(1.98, 70.0, 1)] = 0.14
    text = sweep(config, values)
    assert "| 1.98 | 70 | fast | 0.14 (missed) |" in text
    assert "Worst margin to 0.15 fC: -0.01 fC." in text


def test_sweep_missing_point_fails(config):
    print("a point with no value must stop the table")
    values = grid((1.98, 70.0, 1), (1.62, 0.0, 0))
    del values[(1.62, 70.0, 1)]
    with pytest.raises(corners.CornersError, match="1 points of threshold have no value: tt 1.62 V 70 C fast"):
        sweep(config, values)


def test_sweep_repeated_point_fails(config):
    path = write(config, "values.csv", sweep_values(grid((1.98, 70.0, 1), (1.62, 0.0, 0))))
    with pytest.raises(corners.CornersError, match="two values"):
        corners.sweep(config / "limits.toml", [path, path], ["tt"], [1.62, 1.98], [0.0, 70.0], root=config)


def test_garbled_value_fails(config):
    path = write(config, "values.csv", HEADER + "threshold,tt fast=1 vdd=1.62 temp=0,0.2x,fC,schematic\n")
    with pytest.raises(corners.CornersError, match="not a number"):
        corners.read_values([path], corners.read_config(config / "limits.toml", config)[0])


def test_unknown_corner_fails(config):
    path = write(config, "values.csv", HEADER + "threshold,nokit_hot fast=1,0.2,fC,schematic\n")
    with pytest.raises(corners.CornersError, match="unknown corner"):
        corners.read_values([path], corners.read_config(config / "limits.toml", config)[0])


def test_missing_file_fails(config):
    with pytest.raises(corners.CornersError):
        corners.read_values([config / "absent.csv"], {})


def test_wrong_columns_fail(config):
    path = write(config, "values.csv", "name,value\nthreshold,0.2\n")
    with pytest.raises(corners.CornersError, match="columns"):
        corners.read_values([path], {})


def test_corner_supplies_vdd_and_temp(config):
    print("a point with no vdd or temp takes the corner's")
    found = corners.parse_where("ss_cold fast=0 frame_us=200, sigma of 20 samples", corners.read_config(config / "limits.toml", config)[0])
    assert found == ("ss_cold", {"vdd": 1.62, "temp": 0.0, "fast": 0.0, "frame_us": 200.0}, ("sigma", 20))


def mismatch_values(mean_fast, mean_slow, sigma_fast, sigma_slow, samples=3):
    return HEADER + "\n".join([
        f'spread_mean,"ss_cold fast=1 frame_us=200, mean of {samples} samples",{mean_fast},fC,schematic',
        f'spread_mean,"ss_cold fast=0 frame_us=200, mean of {samples} samples",{mean_slow},fC,schematic',
        f'spread_sigma,"ss_cold fast=1 frame_us=200, sigma of {samples} samples",{sigma_fast},fC,schematic',
        f'spread_sigma,"ss_cold fast=0 frame_us=200, sigma of {samples} samples",{sigma_slow},fC,schematic',
    ]) + "\n"


def test_mismatch_table(config):
    print("mean and sigma per mode, each in its own column")
    path = write(config, "values.csv", mismatch_values(0.3, 0.28, 0.01, 0.02))
    text = corners.mismatch(config / "extra.toml", [path], ["ss_cold"], "spread_mean", "spread_sigma", 3, root=config)
    assert "| ss | ss_cold | fast | 0.3 | 0.01 | 0.27 | 0.33 |" in text
    assert "| ss | ss_cold | slow | 0.28 | 0.02 | 0.22 | 0.34 |" in text


def test_mismatch_marks_a_miss(config):
    path = write(config, "values.csv", mismatch_values(0.3, 0.36, 0.04, 0.02))
    text = corners.mismatch(config / "extra.toml", [path], ["ss_cold"], "spread_mean", "spread_sigma", 3, root=config)
    assert "| fast | 0.3 | 0.04 (sigma over its limit) |" in text
    assert "| slow | 0.36 | 0.02 (mean outside the window) |" in text


def test_mismatch_wrong_sample_count_fails(config):
    path = write(config, "values.csv", mismatch_values(0.3, 0.28, 0.01, 0.02, samples=2))
    with pytest.raises(corners.CornersError, match="not mean of 3"):
        corners.mismatch(config / "extra.toml", [path], ["ss_cold"], "spread_mean", "spread_sigma", 3, root=config)


def test_mismatch_missing_mode_fails(config):
    print("a mode with no sigma must stop the table")
    text = "\n".join(line for line in mismatch_values(0.3, 0.28, 0.01, 0.02).splitlines() if "sigma" not in line or "fast=1" not in line)
    path = write(config, "values.csv", text + "\n")
    with pytest.raises(corners.CornersError, match="no mean and sigma of 3 samples at ss_cold in fast mode"):
        corners.mismatch(config / "extra.toml", [path], ["ss_cold"], "spread_mean", "spread_sigma", 3, root=config)


def test_mismatch_garbled_statistic_fails(config):
    path = write(config, "values.csv", HEADER + 'spread_mean,"ss_cold fast=1, mean of some samples",0.3,fC,schematic\n')
    with pytest.raises(corners.CornersError, match="statistic"):
        corners.mismatch(config / "extra.toml", [path], ["ss_cold"], "spread_mean", "spread_sigma", 3, root=config)


def crossing_table(config, lines):
    path = write(config, "values.csv", HEADER + "\n".join(lines) + "\n")
    return corners.crossings(config / "limits.toml", [path], ["latch", "az_stability"], root=config)


def test_crossings_pick_the_worst_in_either_order(config):
    print("the highest latch time and the lowest margin, listed in both orders")
    for order in (1, -1):
        text = crossing_table(config, [
            "latch,ss_cold charge_fc=0 fast=0 vdd=1.98,40,%,schematic",
            "latch,ss_cold charge_fc=0.4 fast=0 vdd=1.98,120,%,schematic",
            "az_stability,ss_cold fast=0 vdd=1.98,75,deg,schematic",
            "az_stability,ss_cold fast=1 vdd=1.98,55,deg,schematic",
        ][::order])
        assert "| latch | ss_cold | ss | high | 1.98 | 0 | 120 | <= 100 % | missed |" in text
        assert "| az_stability | ss_cold | ss | high | 1.98 | 0 | 55 | >= 60 deg | missed |" in text


def test_crossings_held(config):
    text = crossing_table(config, [
        "latch,tt charge_fc=0 fast=1,40,%,schematic",
        "az_stability,tt fast=1,75,deg,schematic",
    ])
    assert "| latch | tt | tt | typical | 1.8 | 27 | 40 | <= 100 % | held |" in text
    assert "| az_stability | tt | tt | typical | 1.8 | 27 | 75 | >= 60 deg | held |" in text


def test_crossings_row_with_no_value_fails(config):
    with pytest.raises(corners.CornersError, match="az_stability has no value"):
        crossing_table(config, ["latch,tt charge_fc=0 fast=1,40,%,schematic"])


def test_command_line_fails_on_missing_file(config, capsys):
    status = corners.main(["sweep", str(config / "limits.toml"), str(config / "absent.csv"),
                           "--corners", "tt", "--vdd", "1.62", "--temp", "0"])
    assert status == 1
    assert "corners:" in capsys.readouterr().err
