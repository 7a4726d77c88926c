#!/usr/bin/env python3
"""Sequencer phase sources for SPICE decks."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

PHASES = ("bias", "fol", "az", "az_n", "rst", "thr", "lat", "lat_n", "hold", "hold_n", "fast")
READOUT = ("sel", "park")
NAMES = PHASES + READOUT
COMPLEMENTS = {"az_n": "az", "lat_n": "lat", "hold_n": "hold"}
IDLE = {"bias": 0, "fol": 0, "az": 0, "rst": 0, "thr": 0, "lat": 1, "hold": 1, "sel": 0, "park": 0}
MODES = ("fast", "slow")
READS = ("t_read1", "t_read2", "t_read3")
EDGE_NS = 1.0
SUFFIX = "_q"
LAST_SLOT = 15
SLOTS = 16
# the readout runs at 4 MHz in both modes: 24 pixels and the park clock
READOUT_CLOCK_NS = 250.0
PIXELS = 24
T_READOUT_NS = (PIXELS + 1) * READOUT_CLOCK_NS
TOLERANCE = 1e-6


class PhaseError(ValueError):
    pass


@dataclass
class Read:
    mode: str
    before: dict
    edges: list = field(default_factory=list)
    t_half: float = 0.0
    readout: list = field(default_factory=list)


@dataclass
class EdgeLog:
    reset: dict = None
    reads: dict = field(default_factory=dict)


def parse_level(text, where):
    if text not in ("0", "1"):
        raise PhaseError(f"{where}: level '{text}' is not 0 or 1")
    return int(text)


def parse_time(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PhaseError(f"{where}: time '{text}' is not a number") from None
    if value < 0:
        raise PhaseError(f"{where}: time {text} is negative")
    return value


def parse_levels(fields, where):
    levels = {}
    for item in fields:
        name, equals, level = item.partition("=")
        if not equals or name not in NAMES:
            raise PhaseError(f"{where}: '{item}' is not NAME=LEVEL for a sequencer output")
        if name in levels:
            raise PhaseError(f"{where}: {name} is given twice")
        levels[name] = parse_level(level, where)
    missing = [name for name in NAMES if name not in levels]
    if missing:
        raise PhaseError(f"{where}: no level for {', '.join(missing)}")
    check_complements(levels, where)
    return levels


def check_complements(levels, where):
    for inverse, name in COMPLEMENTS.items():
        if levels[inverse] == levels[name]:
            raise PhaseError(f"{where}: {inverse} is not the complement of {name}")


def check_mode(mode, where):
    if mode not in MODES:
        raise PhaseError(f"{where}: mode '{mode}' is not fast or slow")


def parse_log(text, source="edge log"):
    log = EdgeLog()
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source} line {number}"
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]

        # Parse one record
        if kind == "reset":
            if log.reset is not None:
                raise PhaseError(f"{where}: second reset record")
            log.reset = parse_levels(fields[1:], where)
        elif kind == "read":
            if len(fields) < 4 or fields[2] != "start":
                raise PhaseError(f"{where}: expected 'read MODE start TIME NAME=LEVEL ...'")
            mode = fields[1]
            check_mode(mode, where)
            if mode in log.reads:
                raise PhaseError(f"{where}: second {mode} read")
            parse_time(fields[3], where)
            current = Read(mode, parse_levels(fields[4:], where))
            log.reads[mode] = current
        elif kind == "edge":
            if len(fields) != 5:
                raise PhaseError(f"{where}: expected 'edge MODE NAME LEVEL OFFSET'")
            mode, name, level, offset = fields[1:]
            if current is None or mode != current.mode:
                raise PhaseError(f"{where}: {mode} edge outside a recorded {mode} read")
            if name not in NAMES:
                raise PhaseError(f"{where}: '{name}' is not a sequencer output")
            offset = parse_time(offset, where)
            if current.edges and offset < current.edges[-1][0]:
                raise PhaseError(f"{where}: edge at {offset:g} ns is earlier than the one before")
            current.edges.append((offset, name, parse_level(level, where)))
        else:
            raise PhaseError(f"{where}: unknown record '{kind}'")

    if log.reset is None:
        raise PhaseError(f"{source}: no reset record")
    for mode in MODES:
        if mode not in log.reads:
            raise PhaseError(f"{source}: no recorded {mode} read")
        check_read(log.reads[mode], source)
    return log


def on_grid(value, step):
    count = value / step
    return abs(count - round(count)) <= TOLERANCE


def check_read(read, source):
    where = f"{source}, {read.mode} read"
    if not read.edges:
        raise PhaseError(f"{where}: no edges")

    # Replay the edges
    levels = dict(read.before)
    for index, (offset, name, level) in enumerate(read.edges):
        if levels[name] == level:
            raise PhaseError(f"{where}: {name} is already {level} at {offset:g} ns")
        levels[name] = level
        following = read.edges[index + 1][0] if index + 1 < len(read.edges) else None
        if following != offset:
            check_complements(levels, f"{where} at {offset:g} ns")

    # Check the end state
    idle = dict(IDLE, fast=int(read.mode == "fast"))
    wrong = [name for name, level in idle.items() if levels[name] != level]
    if wrong:
        raise PhaseError(f"{where}: {', '.join(wrong)} not idle after the read")

    # Find the half-slot
    rises = [offset for offset, name, level in read.edges if name == "az" and level == 1]
    if not rises or rises[0] <= 0:
        raise PhaseError(f"{where}: no az rise after the start edge to set the half-slot")
    read.t_half = rises[0]
    t_window = SLOTS * read.t_half

    # Split the read from its readout
    phase_edges = [edge for edge in read.edges if edge[0] < t_window - TOLERANCE]
    read.readout = [(offset - t_window, name, level) for offset, name, level in read.edges
                    if offset >= t_window - TOLERANCE]
    for offset, name, level in phase_edges:
        if not on_grid(offset, read.t_half) or round(offset / read.t_half) > LAST_SLOT:
            raise PhaseError(f"{where}: {name} edge at {offset:g} ns is not on a half-slot "
                             f"of {read.t_half:g} ns")
        if name == "sel":
            raise PhaseError(f"{where}: sel moves at {offset:g} ns, inside the read")
    if not phase_edges or round(phase_edges[-1][0] / read.t_half) != LAST_SLOT:
        raise PhaseError(f"{where}: last edge of the read is not in half-slot {LAST_SLOT}")

    # Check the readout
    for offset, name, level in read.readout:
        if name not in READOUT:
            raise PhaseError(f"{where}: {name} moves in the readout, {offset:g} ns after the read")
        if not on_grid(offset, READOUT_CLOCK_NS / 2) or offset > T_READOUT_NS + TOLERANCE:
            raise PhaseError(f"{where}: {name} edge {offset:g} ns after the read is not on a "
                             f"half readout clock within {T_READOUT_NS:g} ns")
    for name in READOUT:
        if not any(edge[1] == name and edge[2] == 1 for edge in read.readout):
            raise PhaseError(f"{where}: no {name} pulse in the readout")


def format_ns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "n"


def slots(read):
    """The read's edges in half-slots, less the fast line, which differs between the modes."""
    t_window = SLOTS * read.t_half
    return [(round(offset / read.t_half), name, level) for offset, name, level in read.edges
            if name != "fast" and offset < t_window - TOLERANCE]


def readout(read):
    """The readout's edges in ns after the read, the same in both modes."""
    return [(round(offset, 3), name, level) for offset, name, level in read.readout]


def edge_time(read_name, slot, delay=""):
    if slot == 0:
        return f"{{{read_name}{delay}}}"
    return f"{{{read_name}+{slot}*t_half{delay}}}"


def readout_time(read_name, offset, delay=""):
    if offset == 0:
        return f"{{{read_name}+t_window{delay}}}"
    return f"{{{read_name}+t_window+{format_ns(offset)}{delay}}}"


def render(log):
    """One file for both modes: the deck's fast parameter picks the half-slot and the fast line."""
    fast, slow = (log.reads[mode] for mode in MODES)
    if slots(fast) != slots(slow):
        raise PhaseError("the fast and slow reads differ in more than the half-slot and the fast line")
    if readout(fast) != readout(slow):
        raise PhaseError("the fast and slow readouts differ")
    levels = dict(log.reset)
    points = {name: [("0", "{vdd}" if levels[name] else "0")] for name in NAMES}
    delay = f"+{format_ns(EDGE_NS)}"

    # Place three reads, each with its readout
    for read_name in READS:
        events = [(edge_time(read_name, slot), edge_time(read_name, slot, delay), name, level)
                  for slot, name, level in slots(fast) + [(0, "fast", 1)]]
        events += [(readout_time(read_name, offset), readout_time(read_name, offset, delay), name, level)
                   for offset, name, level in readout(fast)]
        for time, settled, name, level in events:
            if levels[name] == level:
                continue
            high = "{vdd*fast}" if name == "fast" else "{vdd}"
            points[name].append((time, high if levels[name] else "0"))
            points[name].append((settled, high if level else "0"))
            levels[name] = level

    lines = [
        "* Sequencer phases of both modes",
        "* Generated by tools/phases.py from the sequencer edge log. Each source drives the",
        "* row driver input NAME_q, as the sequencer's bridges do, and sel_q and park_q are",
        "* pixel 0's select and the column end's park over each read's readout. The deck",
        "* sets vdd, fast and t_read1 to t_read3, with t_read1 above zero and reads at least",
        "* t_window+t_readout apart.",
        f".param t_half={{fast == 1 ? {format_ns(fast.t_half)} : {format_ns(slow.t_half)}}}",
        f".param t_window={{{SLOTS}*t_half}}",
        f".param t_readout={format_ns(T_READOUT_NS)}",
    ]
    for name in NAMES:
        pwl = " ".join(f"{time} {level}" for time, level in points[name])
        lines.append(f"Vph_{name} {name}{SUFFIX} 0 PWL({pwl})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="output of the seq-edges testbench")
    parser.add_argument("-o", "--out", type=Path, default=Path("build/phases"),
                        help="folder for phases.inc")
    args = parser.parse_args(argv)

    try:
        log = parse_log(args.log.read_text(), str(args.log))
    except (OSError, PhaseError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / "phases.inc"
    try:
        path.write_text(render(log))
    except PhaseError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    print(f"phases: wrote {path} ({len(NAMES)} sources, {len(READS)} reads, "
          + ", ".join(f"{mode} t_half {format_ns(log.reads[mode].t_half)}" for mode in MODES) + ")")
    return 0


if __name__ == "__main__":
    sys.exit(main())
