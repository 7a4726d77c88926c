"""Phase file generator tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import phases  # noqa: E402

RESET = "bias=0 fol=0 az=0 az_n=1 rst=0 thr=1 lat=1 lat_n=0 hold=1 hold_n=0"
EVENTS = [
    (0, "thr", 0), (0, "bias", 1), (0, "fol", 1), (0, "lat", 0), (0, "lat_n", 1), (0, "hold", 0),
    (0, "hold_n", 1), (1, "az", 1), (1, "az_n", 0), (5, "az", 0), (5, "az_n", 1),
    (6, "rst", 1), (7, "rst", 0), (9, "lat", 1), (9, "lat_n", 0), (11, "hold", 1),
    (11, "hold_n", 0), (13, "thr", 1), (14, "thr", 0), (15, "bias", 0), (15, "fol", 0),
]


def read_lines(mode, start, t_half):
    lines = [f"read {mode} start {start:.3f} {RESET} fast=0"]
    if mode == "fast":
        lines.append("edge fast fast 1 0.000")
    lines += [f"edge {mode} {name} {level} {slot * t_half:.3f}" for slot, name, level in EVENTS]
    return lines


def edge_log():
    lines = [f"reset {RESET} fast=0"]
    lines += read_lines("fast", 625, 125)
    lines += read_lines("slow", 3875, 500)
    return "\n".join(lines) + "\n"


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"Vph_{name} "))


def test_known_answer():
    text = phases.render(phases.parse_log(edge_log()))
    print(text)
    assert ".param t_half={fast == 1 ? 125n : 500n}" in text
    assert ".param t_window={16*t_half}" in text
    assert source_line(text, "az").startswith(
        "Vph_az az_q 0 PWL(0 0 {t_read1+1*t_half} 0 {t_read1+1*t_half+1n} {vdd} "
        "{t_read1+5*t_half} {vdd} {t_read1+5*t_half+1n} 0 {t_read2+1*t_half} 0")
    assert source_line(text, "hold_n").startswith(
        "Vph_hold_n hold_n_q 0 PWL(0 0 {t_read1} 0 {t_read1+1n} {vdd} "
        "{t_read1+11*t_half} {vdd} {t_read1+11*t_half+1n} 0")
    assert source_line(text, "fast") == "Vph_fast fast_q 0 PWL(0 0 {t_read1} 0 {t_read1+1n} {vdd*fast})"


def test_thr_falls_before_the_setup_read_resets():
    text = phases.render(phases.parse_log(edge_log()))
    assert source_line(text, "thr") == (
        "Vph_thr thr_q 0 PWL(0 {vdd} {t_read1} {vdd} {t_read1+1n} 0 "
        "{t_read1+13*t_half} 0 {t_read1+13*t_half+1n} {vdd} {t_read1+14*t_half} {vdd} {t_read1+14*t_half+1n} 0 "
        "{t_read2+13*t_half} 0 {t_read2+13*t_half+1n} {vdd} {t_read2+14*t_half} {vdd} {t_read2+14*t_half+1n} 0 "
        "{t_read3+13*t_half} 0 {t_read3+13*t_half+1n} {vdd} {t_read3+14*t_half} {vdd} {t_read3+14*t_half+1n} 0)")


def test_sources_drive_the_row_lines():
    text = phases.render(phases.parse_log(edge_log()))
    nodes = {line.split()[0]: line.split()[1] for line in text.splitlines() if line.startswith("Vph_")}
    assert nodes == {f"Vph_{name}": f"{name}_q" for name in phases.NAMES}

    # every driven node is the input of the row line of the same phase
    shared = (ROOT / "bench/rows.inc").read_text()
    lines = re.findall(r"^xline_(\w+) (\w+) (\w+) vdig row_line$", shared, re.MULTILINE)
    assert sorted(lines) == sorted((name, f"{name}_q", name) for name in phases.NAMES)


def test_read_order_does_not_matter():
    lines = edge_log().splitlines()
    slow = next(index for index, line in enumerate(lines) if line.startswith("read slow"))
    swapped = "\n".join(lines[:1] + lines[slow:] + lines[1:slow]) + "\n"
    assert swapped.index("read slow") < swapped.index("read fast")
    assert phases.render(phases.parse_log(swapped)) == phases.render(phases.parse_log(edge_log()))


def test_modes_that_differ_fail():
    text = edge_log().replace("edge slow rst 1 3000.000", "edge slow rst 1 2500.000")
    with pytest.raises(phases.PhaseError, match="differ"):
        phases.render(phases.parse_log(text))


def test_garbled_edge_fails():
    text = edge_log().replace("edge fast az 1 125.000", "edge fast az 1")
    with pytest.raises(phases.PhaseError, match=r"line \d+: expected 'edge MODE NAME LEVEL"):
        phases.parse_log(text)


def test_swapped_edge_fails():
    text = edge_log().replace("edge fast az 1 125.000", "edge fast az 0 125.000")
    with pytest.raises(phases.PhaseError, match="az is already 0 at 125 ns"):
        phases.parse_log(text)


def test_main_reports_and_rejects(tmp_path, capsys):
    log = tmp_path / "seq_edges.log"
    log.write_text(edge_log())
    assert phases.main([str(log), "-o", str(tmp_path / "phases")]) == 0
    assert (tmp_path / "phases" / "phases.inc").exists()
    assert "phases.inc (11 sources, 3 reads, fast t_half 125n, slow t_half 500n)" in capsys.readouterr().out

    log.write_text(edge_log().replace("edge slow", "edgy slow", 1))
    assert phases.main([str(log), "-o", str(tmp_path / "phases")]) == 1
    assert "unknown record 'edgy'" in capsys.readouterr().err


def test_rtl_edges_match(tmp_path):
    image = tmp_path / "seq_edges_tb.vvp"
    sources = [ROOT / "rtl/fe_sequencer.sv", ROOT / "bench/seq_cosim.sv",
               ROOT / "bench/seq_edges_tb.sv"]
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'bench'}", "-s", "seq_edges_tb", "-o", str(image), *sources],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    log = phases.parse_log(run.stdout)
    assert log.reads["fast"].t_half == pytest.approx(125)
    assert log.reads["slow"].t_half == pytest.approx(500)
    assert phases.render(log) == phases.render(phases.parse_log(edge_log()))
