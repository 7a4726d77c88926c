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


CROSSING_ROWS = """
[[spec]]
name = "latch"
figure = "frame.latch_pct"
max = 100
unit = "%"
at = {fast = [0, 1], charge_fc = [0, 0.4]}

[[spec]]
name = "az_stability"
figure = "az_loop.phase_margin_deg"
min = 60
unit = "deg"
at = {fast = [0, 1]}
"""


def crossing_config(folder):
    limits = (folder / "limits.toml").read_text()
    corners_only = limits[:limits.index("[[spec]]")]
    return write(folder, "crossings.toml", corners_only + CROSSING_ROWS)


def latch_lines(corner, values):
    return [f"latch,{corner} charge_fc={charge} fast={fast},{value},%,schematic"
            for (fast, charge), value in zip([(0, 0), (0, 0.4), (1, 0), (1, 0.4)], values)]


def margin_lines(corner, values):
    return [f"az_stability,{corner} fast={fast},{value},deg,schematic" for fast, value in zip([0, 1], values)]


def crossing_table(config, lines):
    path = write(config, "values.csv", HEADER + "\n".join(lines) + "\n")
    return corners.crossings(crossing_config(config), [path], ["latch", "az_stability"], root=config)


def test_crossings_pick_the_worst_in_either_order(config):
    print("the highest latch time and the lowest margin, listed in both orders")
    corner = "ss_cold vdd=1.98"
    lines = latch_lines(corner, [40, 120, 30, 50]) + margin_lines(corner, [75, 55])
    for order in (1, -1):
        text, missing = crossing_table(config, lines[::order])
        assert "| latch | ss_cold | ss | high | 1.98 | 0 | 120 | <= 100 % | missed |" in text
        assert "| az_stability | ss_cold | ss | high | 1.98 | 0 | 55 | >= 60 deg | missed |" in text
        assert "| latch | <= 100 % | 120 (missed) |" in text
        assert "| az_stability | >= 60 deg | 55 (missed) |" in text
        assert missing == []


def test_crossings_held(config):
    text, missing = crossing_table(config, latch_lines("tt", [40, 45, 20, 25]) + margin_lines("tt", [75, 80]))
    assert "| latch | tt | tt | typical | 1.8 | 27 | 45 | <= 100 % | held |" in text
    assert "| az_stability | tt | tt | typical | 1.8 | 27 | 75 | >= 60 deg | held |" in text
    assert "| row | limit | tt, 27 C, 1.8 V, res and cap typical |" in text
    assert "| latch | <= 100 % | 45 |" in text
    assert missing == []


def test_crossings_one_column_per_crossing(config):
    print("two crossings side by side, each with its own worst")
    text, missing = crossing_table(config, latch_lines("tt", [40, 45, 20, 25]) + margin_lines("tt", [75, 80])
                                   + latch_lines("ss_cold vdd=1.98", [60, 70, 50, 55]) + margin_lines("ss_cold vdd=1.98", [66, 65]))
    assert "| row | limit | ss, 0 C, 1.98 V, res and cap high | tt, 27 C, 1.8 V, res and cap typical |" in text
    assert "| latch | <= 100 % | 70 | 45 |" in text
    assert "| az_stability | >= 60 deg | 65 | 75 |" in text
    assert missing == []


def test_crossings_missing_mode_is_listed(config):
    print("a crossing with one mode of two must not read as held")
    text, missing = crossing_table(config, latch_lines("tt", [40, 45, 20, 25]) + margin_lines("tt", [75])
                                   + latch_lines("ss_cold", [60, 70, 50, 55]) + margin_lines("ss_cold", [66, 65]))
    assert "| az_stability | tt | tt | typical | 1.8 | 27 | 75 | >= 60 deg | 1 of 2 values |" in text
    assert "| az_stability | ss_cold | ss | high | 1.62 | 0 | 65 | >= 60 deg | held |" in text
    assert "| az_stability | >= 60 deg | 65 | 75 (1 of 2 values) |" in text
    assert missing == ["az_stability at tt 1.8 V 27 C"]


def test_crossings_crossing_with_no_value_is_listed(config):
    text, missing = crossing_table(config, latch_lines("tt", [40, 45, 20, 25]) + margin_lines("tt", [75, 80])
                                   + latch_lines("ss_cold", [60, 70, 50, 55]))
    assert "| az_stability | >= 60 deg | no value | 75 |" in text
    assert missing == ["az_stability at ss_cold 1.62 V 0 C"]


def test_crossings_row_with_no_value_fails(config):
    with pytest.raises(corners.CornersError, match="az_stability has no value"):
        crossing_table(config, latch_lines("tt", [40, 45, 20, 25]))


def test_crossings_command_writes_the_table_and_fails_on_a_gap(config, capsys):
    lines = latch_lines("tt", [40, 45, 20, 25]) + margin_lines("tt", [75, 80]) + latch_lines("ss_cold", [60, 70, 50, 55])
    path = write(config, "values.csv", HEADER + "\n".join(lines) + "\n")
    output = config / "crossings.md"
    status = corners.main(["crossings", str(crossing_config(config)), str(path), "--rows", "latch,az_stability", "-o", str(output)])
    assert status == 1
    assert "| az_stability | >= 60 deg | no value | 75 |" in output.read_text()
    assert "1 crossings have no value: az_stability at ss_cold 1.62 V 0 C" in capsys.readouterr().err


def test_command_line_fails_on_missing_file(config, capsys):
    status = corners.main(["sweep", str(config / "limits.toml"), str(config / "absent.csv"),
                           "--corners", "tt", "--vdd", "1.62", "--temp", "0"])
    assert status == 1
    assert "corners:" in capsys.readouterr().err
