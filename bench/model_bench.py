#!/usr/bin/env python3
"""Model bench: block runs, the model, and a threshold search on the transistors."""

import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decks, frontend, measure  # noqa: E402

LEVELS = ROOT / "bench" / "levels.inc"
SHORT_FRAME_US = 20
SHIFT_LOW_MV = -70.0
SHIFT_HIGH_MV = 0.0
HALVINGS = 8
SLOW_BRACKET_MV = 10.0
SLOW_HALVINGS = 5
SAMPLES = 8
SAMPLE_SHIFT_MV = 1.5
CALIBRATION_FC = 0.26
THRESHOLD_FLOOR_FC = 0.15
CORRELATED_HALVES = 4
TRIP_TOLERANCE_V = 0.05

FRAME_VALUES = ["in_released", "hold_seconds", "in_auto_zero", "disc_in_auto_zero",
                "disc_in_released", "in_decision", "out_decision", "hit_volts"]


def say(text):
    print(f"model: {text}", flush=True)


def level_params():
    """Read vref1 and dvref from the benches' level file."""
    values = {}
    for line in LEVELS.read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("vref1_level", "dvref"):
        if name not in values:
            raise measure.MeasureError(f"{LEVELS} sets no {name}")
    return values["vref1_level"], values["dvref"]


def sample_header(header, seed, folder):
    """The corner's header with the kit's mismatch switched on and one fixed seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text,
                             flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\d*\s*$", f".option seed={seed}", text,
                           flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise measure.MeasureError(f"{header}: no single mismatch switch and seed to set")
    path = Path(folder) / f"header_seed_{seed}.spice"
    path.write_text(text)
    return str(path)


class Blocks:
    """Block runs of one corner, or one mismatch sample of it."""

    def __init__(self, header, netlist, folder, vref1, dvref):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.vref1 = vref1
        self.dvref = dvref

    def run(self, deck, name, params, values):
        text = decks.assemble(ROOT / "bench" / deck, self.header, self.netlist, ROOT, params)
        output = decks.run(text, self.folder, name)
        return measure.printed_values(output, values)

    def frame(self, fast, frame_us, shift_mv, name, charge_fc=0.0):
        """One frame, in placed by a signal charge or by the threshold switch's level."""
        values = self.run("model_frame.sp", name,
                          {"fast": fast, "frame_us": frame_us,
                           "threshold_shift_mv": f"{shift_mv:.5f}", "charge_fc": charge_fc},
                          FRAME_VALUES)
        values["hit"] = values["hit_volts"] > 0.9
        return values

    def offset(self, fast, name, low=SHIFT_LOW_MV, high=SHIFT_HIGH_MV, halvings=HALVINGS):
        """Halve the threshold switch's level to the in level at the auto-zero that flips the bit."""
        hit_run = miss_run = None
        for step in range(halvings):
            shift = (low + high) / 2
            values = self.frame(fast, SHORT_FRAME_US, shift, f"{name}_{step}")
            if values["hit"]:
                low, hit_run = shift, values
            else:
                high, miss_run = shift, values
        if hit_run is None or miss_run is None:
            raise measure.MeasureError(f"{name}: the bit did not flip inside the shift range")
        return {"in_flip": (hit_run["in_auto_zero"] + miss_run["in_auto_zero"]) / 2,
                "out_flip": (hit_run["out_decision"] + miss_run["out_decision"]) / 2,
                "in_decision": (hit_run["in_decision"] + miss_run["in_decision"]) / 2,
                "shift_mv": (low + high) / 2,
                "step": abs(hit_run["in_auto_zero"] - miss_run["in_auto_zero"])}

    def read(self, fast, frame_us, name, bracket=None):
        """Block figures of one read."""
        say(f"{name}: empty frames of {frame_us:g} and {SHORT_FRAME_US} us, and one with "
            f"{CALIBRATION_FC} fC")
        long = self.frame(fast, frame_us, 0.0, f"{name}_frame")
        short = self.frame(fast, SHORT_FRAME_US, 0.0, f"{name}_short_frame")
        charged = self.frame(fast, SHORT_FRAME_US, 0.0, f"{name}_charged_frame",
                             charge_fc=CALIBRATION_FC)
        c_in = CALIBRATION_FC * frontend.FEMTO / (short["in_auto_zero"] - charged["in_auto_zero"])
        rate = ((long["in_auto_zero"] - short["in_auto_zero"])
                / (long["hold_seconds"] - short["hold_seconds"]))
        thr_release = long["in_released"] - (self.vref1 + self.dvref)

        if bracket is None:
            say(f"{name}: comparator offset, {HALVINGS} halvings of the threshold switch's level")
            flip = self.offset(fast, f"{name}_offset")
        else:
            say(f"{name}: comparator offset, {SLOW_HALVINGS} halvings around {bracket:.2f} mV")
            flip = self.offset(fast, f"{name}_offset", bracket - SLOW_BRACKET_MV,
                               bracket + SLOW_BRACKET_MV, SLOW_HALVINGS)
        rst_release = flip["in_decision"] - self.vref1
        noise = self.noise(fast, self.vref1, name)
        block = frontend.Read(
            dvref=self.dvref, c_in=c_in, thr_release=thr_release,
            rst_release=rst_release,
            comparator=flip["in_flip"] - self.vref1 - rst_release,
            round_trip=long["in_auto_zero"] - long["in_released"] - rate * long["hold_seconds"],
            droop_rate=rate, hold_seconds=long["hold_seconds"], gain=noise["gain"],
            auto_zero_step=long["disc_in_released"] - long["disc_in_auto_zero"])
        return block, {"flip": flip, "noise": noise}

    def noise(self, fast, in_level, name):
        """Noise of the auto-zero sample and the decision, and the gain from in to disc_in."""
        say(f"{name}: noise of the auto-zero and decision configurations")
        levels = self.run("model_noise.sp", f"{name}_noise_auto_zero",
                          {"fast": fast, "auto_zero": 1, "in_level": f"{in_level:.6f}"},
                          ["disc_level"])

        # Noise below about 1/(2 T) is common to the sample and the decision, so the
        # auto-zero takes it out, and only the band above counts for the sample.
        half = 125e-9 if fast else 500e-9
        correlated = CORRELATED_HALVES * half
        frequency, disc_in_density, _ = measure.read_table(self.folder / "disc_in_noise.txt", 3)
        disc_in_volts = math.sqrt(measure.weighted_power(frequency, disc_in_density,
                                                         measure.above(1 / (2 * correlated))))

        decision = self.run("model_noise.sp", f"{name}_noise_decision",
                            {"fast": fast, "auto_zero": 0, "in_level": f"{in_level:.6f}",
                             "disc_level": f"{levels['disc_level']:.6f}"},
                            ["disc_level", "out_level", "disc_in_gain"])

        # The decision configuration must sit at the trip point that the auto-zero
        # found. An operating point off it would give the noise of a railed inverter.
        if abs(decision["out_level"] - decision["disc_level"]) > TRIP_TOLERANCE_V:
            raise measure.MeasureError(
                f"{name}: decision configuration settled with out at {decision['out_level']:.3f} V and "
                f"disc_in at {decision['disc_level']:.3f} V, off the trip point")

        # Refer the noise at out to in by the gain for a charge step, taken a decade
        # below the double sampling's first peak, where out follows the step.
        frequency, out_density, input_density = measure.read_table(
            self.folder / "out_noise.txt", 3)
        charge_gain = [2 * math.pi * hertz * volts / amps
                       for hertz, volts, amps in zip(frequency, out_density, input_density)]
        gain = measure.value_at(frequency, charge_gain, 1 / (20 * correlated))
        out_volts = math.sqrt(measure.weighted_power(frequency, out_density,
                                                     measure.double_sampling(correlated)))
        return {"disc_in_volts": disc_in_volts, "decision": out_volts / gain,
                "gain": decision["disc_in_gain"]}

    def sample(self, fast, nominal, flip, name):
        """Threshold of one mismatch sample, from two runs either side of the nominal flip."""
        short = self.frame(fast, SHORT_FRAME_US, 0.0, f"{name}_frame")
        points = [self.frame(fast, SHORT_FRAME_US, flip["shift_mv"] + side * SAMPLE_SHIFT_MV,
                             f"{name}_{label}")
                  for side, label in ((-1, "low"), (1, "high"))]
        slope = ((points[1]["out_decision"] - points[0]["out_decision"])
                 / (points[1]["in_auto_zero"] - points[0]["in_auto_zero"]))
        if slope <= 0:
            raise measure.MeasureError(f"{name}: out before the latch does not fall with in")
        # the latch is taken to decide at the nominal level of out, so its own
        # mismatch is left out of the sample
        in_flip = (points[0]["in_auto_zero"]
                   + (flip["out_flip"] - points[0]["out_decision"]) / slope)
        in_auto_zero = (short["in_auto_zero"]
                        + nominal.droop_rate * (nominal.hold_seconds - short["hold_seconds"]))
        return nominal.c_in * (in_auto_zero - in_flip)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    fast = int(float(os.environ.get("SIGNOFF_FAST", "1")))
    frame_us = float(os.environ.get("SIGNOFF_FRAME_US", "200"))
    vref1, dvref = level_params()
    blocks = Blocks(header, netlist, folder, vref1, dvref)
    femto = frontend.FEMTO

    # block figures of the row's mode, then of the other mode around the same level
    mode = "fast" if fast else "slow"
    other = "slow" if fast else "fast"
    reads, details = {}, {}
    reads[mode], details[mode] = blocks.read(fast, frame_us, mode)
    reads[other], details[other] = blocks.read(1 - fast, frame_us, other,
                                               bracket=details[mode]["flip"]["shift_mv"])
    read = reads[mode]

    # threshold search on the pixel
    say("threshold search on the pixel")
    search = blocks.run("threshold.sp", "search", {"fast": fast, "frame_us": frame_us},
                        ["qthr_fc", "qthr_step_fc"])
    qthr_model = frontend.threshold(read)
    error = abs(qthr_model / femto - search["qthr_fc"])

    # mismatch, fixed seeds
    thresholds = []
    for seed in range(1, SAMPLES + 1):
        say(f"mismatch sample {seed} of {SAMPLES}")
        seeded = Blocks(sample_header(header, seed, folder), netlist, folder, vref1, dvref)
        thresholds.append(seeded.sample(fast, read, details[mode]["flip"], f"sample_{seed}"))
    spread = frontend.sigma(thresholds)

    # noise, fake hits, the column and the longest frame
    measured = details[mode]["noise"]
    terms = frontend.noise_terms(read.c_in, read.gain, kelvin, measured["disc_in_volts"],
                                 measured["decision"])
    total_noise = frontend.total(terms)
    fake_hit = frontend.fake_hit_probability(qthr_model, spread, total_noise)
    column = frontend.column(qthr_model, spread)
    floor = THRESHOLD_FLOOR_FC * femto
    longest = {name: frontend.longest_frame(block, floor) for name, block in reads.items()}

    # figures
    figures = {"qthr_model_fc": qthr_model / femto,
               "qthr_transistor_fc": search["qthr_fc"],
               "qthr_step_fc": search["qthr_step_fc"],
               "threshold_error_fc": error}
    for name, value in frontend.threshold_terms(read).items():
        figures[f"term_{name}_fc"] = value / femto
    figures.update({"c_in_ff": read.c_in / femto,
                    "gain": read.gain,
                    "thr_release_mv": read.thr_release * 1e3,
                    "rst_release_mv": read.rst_release * 1e3,
                    "comparator_mv": read.comparator * 1e3,
                    "auto_zero_step_mv": read.auto_zero_step * 1e3,
                    "offset_step_mv": details[mode]["flip"]["step"] * 1e3,
                    "droop_mv_per_ms": read.droop_rate,  # V/s is mV/ms
                    "sigma_fc": spread / femto,
                    "noise_e": frontend.electrons(total_noise)})
    for name, value in terms.items():
        figures[f"noise_{name}_e"] = frontend.electrons(value)
    figures["fake_hit_pct"] = 100 * fake_hit
    for name, seconds in longest.items():
        figures[f"longest_frame_{name}_us"] = seconds * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    summary = {
        "corner": corner, "view": "extracted core", "fast": fast, "frame_us": frame_us,
        "qthr_model_fc": qthr_model / femto, "qthr_transistor_fc": search["qthr_fc"],
        "threshold_error_fc": error, "noise_e": figures["noise_e"],
        "noise_terms_e": {name: frontend.electrons(value) for name, value in terms.items()},
        "fake_hit_pct": figures["fake_hit_pct"], "sigma_fc": spread / femto,
        "column_fc": [value / femto for value in column],
        "samples_fc": [value / femto for value in thresholds],
        "longest_frame_us": {name: seconds * 1e6 for name, seconds in longest.items()},
        "threshold_terms_fc": {name: value / femto
                               for name, value in frontend.threshold_terms(read).items()},
        "threshold_by_mode_fc": {name: frontend.threshold(block) / femto
                                 for name, block in reads.items()},
    }
    (folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")
    say("model.json written")


if __name__ == "__main__":
    try:
        main()
    except (decks.DeckError, measure.MeasureError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
