"""Model of the pixel front-end's threshold, droop, noise and fake hits."""

import math
import random
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
FEMTO = 1e-15
COLUMN_PIXELS = 24
COLUMN_SEED = 24


@dataclass
class Read:
    """Block figures of one read at one corner and mode, in volts, farads and seconds."""

    dvref: float
    c_in: float
    thr_release: float
    rst_release: float
    comparator: float
    round_trip: float
    droop_rate: float
    hold_seconds: float
    gain: float
    auto_zero_step: float


def threshold_terms(read, seconds=None):
    """Each term of Qthr in coulombs, referred to in with the follower on.

    in sits at vref2 + d_thr + v_round_trip + v_droop at the auto-zero and at
    vref1 + d_rst after the reset, and the comparator decides a hit when in has
    risen by more than its offset v_comparator between the two, so

    Qthr = C_in (dvref + d_thr - d_rst + v_round_trip + v_droop - v_comparator)

    The auto-zero release moves disc_in by its step, which in must make up
    through the gain from in to disc_in; the rest of the offset comes from the
    reset pulse and the latch.
    """
    if seconds is None:
        seconds = read.hold_seconds
    auto_zero = -read.c_in * read.auto_zero_step / read.gain
    comparator = -read.c_in * read.comparator
    return {
        "reference_step": read.c_in * read.dvref,
        "switch_injection": read.c_in * (read.thr_release - read.rst_release),
        "follower_round_trip": read.c_in * read.round_trip,
        "droop": read.c_in * read.droop_rate * seconds,
        "auto_zero_release": auto_zero,
        "reset_and_latch": comparator - auto_zero,
    }


def threshold(read, seconds=None):
    return sum(threshold_terms(read, seconds).values())


def longest_frame(read, floor):
    """Hold time at which the droop brings Qthr down to floor; infinite if it never does."""
    if read.droop_rate >= 0:
        return math.inf
    without_droop = threshold(read, 0.0)
    if without_droop <= floor:
        return 0.0
    return (floor - without_droop) / (read.c_in * read.droop_rate)


def reset_noise(c_in, kelvin):
    """Charge noise of the two resets of in, kT/C sampled twice."""
    return math.sqrt(2 * BOLTZMANN * kelvin * c_in)


def auto_zero_noise(c_in, gain, disc_in_volts):
    """Charge noise of the auto-zero sample on disc_in, referred to in."""
    return c_in * disc_in_volts / gain


def noise_terms(c_in, gain, kelvin, disc_in_volts, decision_charge):
    return {
        "resets": reset_noise(c_in, kelvin),
        "auto_zero": auto_zero_noise(c_in, gain, disc_in_volts),
        "decision": decision_charge,
    }


def total(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def electrons(charge):
    return charge / ELECTRON


def sigma(values):
    count = len(values)
    if count < 2:
        raise ValueError("a sigma needs two or more values")
    mean = sum(values) / count
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))


def column(mean, spread, pixels=COLUMN_PIXELS, seed=COLUMN_SEED):
    """Thresholds of one column, drawn from a normal distribution with a fixed seed."""
    draw = random.Random(seed)
    return [draw.gauss(mean, spread) for _ in range(pixels)]


def fake_hit_probability(mean, spread, noise):
    """Chance that an empty frame reads as a hit.

    The noise and the pixel-to-pixel threshold are taken as independent and
    normal, so an empty frame is a hit when their sum passes the mean threshold.
    """
    return 0.5 * math.erfc(mean / math.sqrt(2 * (spread ** 2 + noise ** 2)))
