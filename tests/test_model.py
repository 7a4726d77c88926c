# Model and measurement tests

import math

import pytest

from helpers import write
from model import decks, frontend, measure

FEMTO = 1e-15


def read(**changes):
    values = dict(dvref=0.0646, c_in=6.8e-15, thr_release=-0.0368, rst_release=-0.0371,
                  comparator=0.026, round_trip=-0.0009, droop_rate=-0.5, hold_seconds=2e-4,
                  gain=0.6, auto_zero_step=0.0045)
    values.update(changes)
    return frontend.Read(**values)


def test_printed_values_known_and_missing():
    print("values printed by a run")
    output = "Doing analysis\nin_released         =  8.278282e-01\nhit_volts = 1.8\n"
    values = measure.printed_values(output, ["in_released", "hit_volts"])
    assert values == {"in_released": 0.8278282, "hit_volts": 1.8}
    with pytest.raises(measure.MeasureError, match="not printed: gain"):
        measure.printed_values(output, ["in_released", "gain"])


def test_printed_values_garbled_or_doubled():
    print("a garbled or doubled value fails")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.printed_values("hit_volts = 1.8V\n", ["hit_volts"])
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.printed_values("hit_volts = nan\n", ["hit_volts"])
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.printed_values("hit_volts = 1.8\nhit_volts = 0\n", ["hit_volts"])


def test_table_ramp_crossings_and_value(tmp_path):
    print("crossings of a known ramp in both directions")
    rows = ["time v(a)"] + [f"{step * 1e-9:.3e} {0.1 * step:.4f}" for step in range(11)]
    scale, ramp = measure.read_table(write(tmp_path, "ramp.txt", "\n".join(rows)), 2)
    assert measure.crossings(scale, ramp, 0.25, rising=True) == [pytest.approx(2.5e-9)]
    assert measure.value_at(scale, ramp, 4.2e-9) == pytest.approx(0.42)
    assert measure.crossings(scale, ramp, 0.25, rising=False) == []
    falling = [1 - value for value in ramp]
    assert measure.crossings(scale, falling, 0.25, rising=False) == [pytest.approx(7.5e-9)]
    triangle = ramp[:6] + ramp[4::-1]
    assert measure.crossings(scale, triangle, 0.25, rising=True) == [pytest.approx(2.5e-9)]
    assert measure.crossings(scale, triangle, 0.25, rising=False) == [pytest.approx(7.5e-9)]
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.value_at(scale, ramp, 2e-8)


def test_table_repeated_time_and_bad_rows(tmp_path):
    print("a repeated breakpoint keeps its later row, a bad table fails")
    text = "time v(a)\n0 0\n1e-9 1\n1e-9 2\n2e-9 3\n"
    scale, values = measure.read_table(write(tmp_path, "repeat.txt", text), 2)
    assert scale == [0, 1e-9, 2e-9] and values == [0, 2, 3]
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.read_table(write(tmp_path, "back.txt", "0 0\n2e-9 1\n1e-9 2\n"), 2)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(write(tmp_path, "short.txt", "0 0\n1e-9\n"), 2)
    with pytest.raises(measure.MeasureError, match="not a row"):
        measure.read_table(write(tmp_path, "text.txt", "0 0\n1e-9 x\n"), 2)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "none.txt", 2)


def test_white_noise_through_double_sampling():
    print("white noise through correlated double sampling doubles its power")
    delay = 1e-6
    frequency = [index * 1e3 for index in range(1, 200001)]
    density = [1e-9] * len(frequency)
    top = frequency[-1]
    flat = measure.weighted_power(frequency, density, measure.flat)
    assert flat == pytest.approx(1e-18 * (top - 1e3))
    sampled = measure.weighted_power(frequency, density, measure.double_sampling(delay))
    assert sampled == pytest.approx(2 * flat, rel=1e-3)
    low = measure.weighted_power(frequency[:50], density[:50], measure.double_sampling(delay))
    upper = measure.weighted_power(frequency, density, measure.above(100.5e6))
    assert upper == pytest.approx(1e-18 * (top - 101e6), rel=1e-3)
    small_angle = 4 * math.pi ** 2 * delay ** 2 * (50e3 ** 3 - 1e3 ** 3) / 3 * 1e-18
    assert low == pytest.approx(small_angle, rel=1e-2)


def test_threshold_is_the_sum_of_its_terms():
    print("Qthr from its terms, with each sign")
    block = read()
    terms = frontend.threshold_terms(block)
    expected = 6.8e-15 * (0.0646 - 0.0368 + 0.0371 - 0.0009 - 0.5 * 2e-4 - 0.026)
    assert frontend.threshold(block) == pytest.approx(expected)
    assert sum(terms.values()) == pytest.approx(expected)
    assert terms["auto_zero_release"] == pytest.approx(-6.8e-15 * 0.0045 / 0.6)
    assert frontend.threshold(read(thr_release=-0.0468)) < frontend.threshold(block)
    assert frontend.threshold(read(rst_release=-0.0471)) > frontend.threshold(block)
    assert frontend.threshold(read(comparator=0.036)) < frontend.threshold(block)


def test_longest_frame_from_the_droop():
    print("longest frame where the droop meets the floor")
    block = read(droop_rate=-10.0)
    floor = frontend.threshold(block, 0.0) - 6.8e-15 * 10.0 * 5e-4
    assert frontend.longest_frame(block, floor) == pytest.approx(5e-4)
    assert frontend.longest_frame(read(droop_rate=0.0), floor) == math.inf
    assert frontend.longest_frame(block, 1.0) == 0.0


def test_noise_terms():
    print("kT/C of two resets and the auto-zero sample referred to in")
    assert frontend.reset_noise(7e-15, 300) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 * 7e-15))
    assert frontend.electrons(frontend.reset_noise(7e-15, 300)) == pytest.approx(47.6, abs=0.1)
    assert frontend.auto_zero_noise(7e-15, 0.5, 1e-3) == pytest.approx(1.4e-17)
    assert frontend.total({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_fake_hit_and_sigma():
    print("fake hits from a known normal tail, sigma of known samples")
    assert frontend.fake_hit_probability(3.0, 0.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert frontend.fake_hit_probability(3.0, 3.0, 4.0) == pytest.approx(0.2743, rel=1e-3)
    assert frontend.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError):
        frontend.sigma([1.0])
    column = frontend.column(0.26, 0.02)
    assert len(column) == 24 and column == frontend.column(0.26, 0.02)
    assert abs(sum(column) / 24 - 0.26) < 0.02


def test_deck_assembly(tmp_path):
    print("a deck on signoff's models and cells, with its parameters set")
    (tmp_path / "bench").mkdir()
    (tmp_path / "spice").mkdir()
    write(tmp_path / "spice", "fe_core.spice", ".subckt fe_core a b\n.ends\n")
    write(tmp_path / "bench", "levels.inc", ".param vref1_level=0.80\n")
    write(tmp_path / "bench", "top.inc", ".include levels.inc\n.include ../spice/fe_core.spice\n"
          ".param vdd=1.8\nx1 a b fe_core\n")
    deck = write(tmp_path / "bench", "run.sp", "* A deck\n.lib $PDK_ROOT/x.lib tt\n"
                 ".include top.inc\n.param fast=1 frame_us=200\n.param half={fast == 1 ? 1 : 2}\n")
    text = decks.assemble(deck, "H.spice", "N.spice", tmp_path, {"fast": 0})
    lines = text.splitlines()
    assert lines[:3] == ["* A deck", ".include H.spice", ".include N.spice"]
    assert ".param vref1_level=0.80" in lines and "x1 a b fe_core" in lines
    assert ".param fast=0 frame_us=200" in lines and ".param half={fast == 1 ? 1 : 2}" in lines
    assert not any(".lib" in line or "fe_core.spice" in line or "vdd=" in line for line in lines)
    with pytest.raises(decks.DeckError, match="set 0 times"):
        decks.assemble(deck, "H", "N", tmp_path, {"charge_fc": 1})
    with pytest.raises(decks.DeckError, match="missing"):
        decks.assemble(tmp_path / "bench" / "none.sp", "H", "N", tmp_path)


def test_operating_point_aids():
    print("a stepping that fails before a later one completes is a converged point")
    converged = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nout_level = 0.47\n")
    decks.check_output(converged, "deck")

    print("the transient fallback, a failure left alone and an error all fail")
    fallback = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(decks.DeckError, match="only as a transient"):
        decks.check_output(fallback, "deck")
    with pytest.raises(decks.DeckError, match="no later aid completed"):
        decks.check_output("Warning: Dynamic gmin stepping failed\n", "deck")
    with pytest.raises(decks.DeckError, match="measure"):
        decks.check_output(converged + "Error: measure out failed\n", "deck")
