"""Phase file generator tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import phases  # noqa: E402

RESET = "bias=0 fol=0 az=0 az_n=1 rst=0 thr=1 lat=1 lat_n=0 hold=1 hold_n=0 fast=0 sel=0 park=1"
EVENTS = [
    (0, "thr", 0), (0, "bias", 1), (0, "fol", 1), (0, "lat", 0), (0, "lat_n", 1), (0, "hold", 0),
    (0, "hold_n", 1), (0, "park", 0), (1, "az", 1), (1, "az_n", 0), (5, "az", 0), (5, "az_n", 1),
    (6, "rst", 1), (7, "rst", 0), (9, "lat", 1), (9, "lat_n", 0), (11, "hold", 1),
    (11, "hold_n", 0), (13, "thr", 1), (14, "thr", 0), (15, "bias", 0), (15, "fol", 0),
]
# ns after the read: sel of pixel 0 for half a clock, park after bit 23
READOUT = [(0, "sel", 1), (125, "sel", 0), (5875, "park", 1), (6000, "park", 0)]


def read_lines(mode, start, t_half):
    lines = [f"read {mode} start {start:.3f} {RESET}"]
    if mode == "fast":
        lines.append("edge fast fast 1 0.000")
    lines += [f"edge {mode} {name} {level} {slot * t_half:.3f}" for slot, name, level in EVENTS]
    lines += [f"edge {mode} {name} {level} {16 * t_half + offset:.3f}" for offset, name, level in READOUT]
    return lines


def edge_log():
    lines = [f"reset {RESET}"]
    lines += read_lines("fast", 625, 125)
    lines += read_lines("slow", 11000, 500)
    return "\n".join(lines) + "\n"


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"Vph_{name} "))


def test_known_answer():
    text = phases.render(phases.parse_log(edge_log()))
    print(text)
    assert ".param t_half={fast == 1 ? 125n : 500n}" in text
    assert ".param t_window={16*t_half}" in text
    assert ".param t_readout=6250n" in text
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


def test_readout_follows_each_read():
    text = phases.render(phases.parse_log(edge_log()))
    assert source_line(text, "sel") == (
        "Vph_sel sel_q 0 PWL(0 0 "
        + " ".join(f"{{{read}+t_window}} 0 {{{read}+t_window+1n}} {{vdd}} "
                   f"{{{read}+t_window+125n}} {{vdd}} {{{read}+t_window+125n+1n}} 0"
                   for read in phases.READS) + ")")
    assert source_line(text, "park") == (
        "Vph_park park_q 0 PWL(0 {vdd} {t_read1} {vdd} {t_read1+1n} 0 "
        + " ".join(f"{{{read}+t_window+5875n}} 0 {{{read}+t_window+5875n+1n}} {{vdd}} "
                   f"{{{read}+t_window+6000n}} {{vdd}} {{{read}+t_window+6000n+1n}} 0"
                   for read in phases.READS) + ")")


def test_sources_drive_the_row_lines():
    text = phases.render(phases.parse_log(edge_log()))
    nodes = {line.split()[0]: line.split()[1] for line in text.splitlines() if line.startswith("Vph_")}
    assert nodes == {f"Vph_{name}": f"{name}_q" for name in phases.NAMES}

    # every phase source drives the input of the row line of the same phase
    shared = (ROOT / "bench/rows.inc").read_text()
    lines = re.findall(r"^xline_(\w+) (\w+) (\w+) vdig row_line$", shared, re.MULTILINE)
    phase_lines = [line for line in lines if line[0] in phases.PHASES]
    assert sorted(phase_lines) == sorted((name, f"{name}_q", name) for name in phases.PHASES)

    # sel_q drives the pixel's sel line and park_q the column end's park driver
    readout = (ROOT / "bench/column_end.inc").read_text()
    assert re.search(r"^xline_sel sel_q sel vdig row_line$", readout, re.MULTILINE)
    assert re.search(r"^xpark_driver park_q 0 0 vdig vdig park ", readout, re.MULTILINE)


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


def test_readouts_that_differ_fail():
    text = edge_log().replace("edge slow park 1 13875.000", "edge slow park 1 13625.000")
    with pytest.raises(phases.PhaseError, match="readouts differ"):
        phases.render(phases.parse_log(text))


def test_readout_edge_off_the_clock_fails():
    text = edge_log().replace("edge fast sel 0 2125.000", "edge fast sel 0 2100.000")
    with pytest.raises(phases.PhaseError, match="sel edge 100 ns after the read is not on a half readout clock"):
        phases.parse_log(text)


def test_readout_past_the_park_clock_fails():
    text = edge_log().replace("edge fast park 0 8000.000", "edge fast park 0 8500.000")
    with pytest.raises(phases.PhaseError, match="park edge 6500 ns after the read"):
        phases.parse_log(text)


def test_phase_line_in_the_readout_fails():
    text = edge_log().replace("edge fast park 1 7875.000",
                              "edge fast fol 1 7000.000\nedge fast fol 0 7125.000\nedge fast park 1 7875.000")
    with pytest.raises(phases.PhaseError, match="fol moves in the readout, 5000 ns after the read"):
        phases.parse_log(text)


def test_missing_select_pulse_fails():
    lines = [line for line in edge_log().splitlines() if not line.startswith("edge slow sel")]
    with pytest.raises(phases.PhaseError, match="slow read: no sel pulse in the readout"):
        phases.parse_log("\n".join(lines) + "\n")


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
    assert "phases.inc (13 sources, 3 reads, fast t_half 125n, slow t_half 500n)" in capsys.readouterr().out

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
