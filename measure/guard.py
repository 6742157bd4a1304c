"""The guard's benches into a detuned antenna.

`trip` reads one detector run with the steering held off (a post, in $SIGNOFF_DIR). `loop` is a command
bench: detector runs at held integrator levels, then the loop's phase margin in AC where it settles.
"""
import math
import os
import sys

import numpy as np

from . import MeasureError
from .raw import read_raw
from .signal import mean, window

RF_DECK = "benches/guard_rf.sp"
AC_DECK = "benches/guard_loop.sp"
LEVELS = (0.8, 1.3)   # integrator levels of the detector runs, rising steering, V


class NoMargin(MeasureError):
    """The loop gain has no crossover to read a margin at, or its feedback is positive."""


# DETECTOR

class Level:
    """One detector run with the integrator held at vdet."""

    def __init__(self, vdet, sensed_a, threshold_a, gate_v):
        self.vdet, self.sensed_a, self.threshold_a, self.gate_v = vdet, sensed_a, threshold_a, gate_v

    @property
    def spare_a(self):
        """Threshold less sensed current, positive while the guard would stand idle."""
        return self.threshold_a - self.sensed_a


def read_level(path, vdet, periods=10):
    """sns is held, so the sensors' current is vsns's less the common gate's."""
    plot = read_raw(path)
    time = plot.vector("time")
    span = window(time, periods)
    sensed = (mean(time, plot.vector("i(vsns)"), span)
              - mean(time, plot.vector("i(@n.xpa.xguard.xcg.nsg13_hv_nmos[ids])"), span))
    return Level(vdet, sensed, abs(mean(time, plot.vector("i(@n.xpa.xbias.xprepc.nsg13_hv_pmos[ids])"), span)),
                 mean(time, plot.node("xpa.xdrv.gb"), span))


def equilibrium(levels):
    """Where the sensed current meets the threshold, and the detector's gain there.

    The steering rises with the held level. When the sensed current exceeds the threshold at every
    level, the loop settles at its steering limit, where its gain is small, and the lowest level stands
    in, where the steering still acts and the loop gain is higher. Returns (vdet, sensed current,
    d(sensed)/d(gate) in A/V), or None when the sensed current stays under the threshold at every
    level, where the loop settles under the lowest level and cannot be placed.
    """
    levels = sorted(levels, key=lambda level: level.vdet)
    if len(levels) < 2:
        raise MeasureError("the loop needs at least two held integrator levels")
    pairs = list(zip(levels, levels[1:]))
    for low, high in pairs:
        if low.spare_a == 0 or (low.spare_a > 0) != (high.spare_a > 0):
            share = low.spare_a / (low.spare_a - high.spare_a) if low.spare_a != high.spare_a else 0.0
            return (low.vdet + share * (high.vdet - low.vdet),
                    low.sensed_a + share * (high.sensed_a - low.sensed_a), gain(low, high))
    if all(level.spare_a < 0 for level in levels):
        low, high = pairs[0]
        return low.vdet, low.sensed_a, gain(low, high)
    return None


def gain(low, high):
    if high.gate_v == low.gate_v:
        raise MeasureError(f"the driver's gate does not move between {low.vdet} and {high.vdet} V")
    return (high.sensed_a - low.sensed_a) / (high.gate_v - low.gate_v)


# LOOP

def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain given at rising frequencies, and its crossover in Hz.

    The loop gain is the returned signal over the injected one with the feedback's sign taken out, so a
    stable loop has a positive real gain at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs at least two rising frequencies")
    magnitude = np.abs(loop)
    if not magnitude[0] > 1:
        raise NoMargin(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, under 1 at the lowest frequency")
    if np.angle(loop[0]) > 0:
        raise NoMargin(f"loop gain at {frequency[0]:.3g} Hz leads by {np.degrees(np.angle(loop[0])):.1f} degrees, "
                       "so its feedback is positive")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise NoMargin(f"loop gain stays over 1 up to {frequency[-1]:.3g} Hz")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return 180.0 + phase[k - 1] + share * (phase[k] - phase[k - 1]), crossing


def loop_gain(path, gain):
    """Loop gain from the AC run: the driver's gate per unit sensed current, times the detector's gain."""
    plot = read_raw(path)
    frequency = np.real(plot.vector("frequency"))
    return frequency, -gain * plot.vector("v(xpa.xdrv.gb)")


# BENCH

def deck(name, replace, folder, stem):
    """Copy a bench deck into the run folder with its parameters replaced; simulate adds the corner."""
    with open(name) as source:
        text = source.read()
    for old, new in replace:
        if old not in text:
            raise MeasureError(f"{name}: no '{old}' to replace")
        text = text.replace(old, new)
    path = os.path.join(folder, stem + ".sp")
    with open(path, "w") as out:
        out.write(text)
    return path


def trip():
    from .__main__ import run_file

    level = read_level(run_file("guard_rf.raw"), float("nan"))
    if not level.threshold_a > 0:
        raise MeasureError(f"threshold current is {level.threshold_a:.4g} A")
    print(f"# steering held off: sensed {level.sensed_a * 1e6:.3f} uA, threshold {level.threshold_a * 1e6:.3f} uA")
    print(f"trip_ratio = {level.sensed_a / level.threshold_a:.4f}")
    return 0


def loop():
    from model.bench import environment, simulate

    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # detector runs, side by side
    decks = [deck(RF_DECK, [("vdet=0", f"vdet={vdet}"), ("guard_rf.raw", f"guard_rf_{index}.raw")],
                  folder, f"guard_rf_{index}") for index, vdet in enumerate(LEVELS)]
    simulate(decks, folder, header, netlist)
    levels = [read_level(os.path.join(folder, f"guard_rf_{index}.raw"), vdet) for index, vdet in enumerate(LEVELS)]
    for level in levels:
        print(f"# det held at {level.vdet:.2f} V: sensed {level.sensed_a * 1e6:.3f} uA, threshold "
              f"{level.threshold_a * 1e6:.3f} uA, driver's gate {level.gate_v:.4f} V")
    found = equilibrium(levels)
    if found is None:
        print("# the sensed current stays under the threshold at every held level, so the loop settles under them")
        print("phase_margin_deg = 0")
        return 0
    vdet, sensed, gain = found
    print(f"# settles with det at {vdet:.3f} V, sensed {sensed * 1e6:.3f} uA, detector {gain * 1e6:.2f} uA/V")

    # loop in AC at that point
    path = deck(AC_DECK, [("vdet=1.2 isense=5u", f"vdet={vdet:.4f} isense={sensed:.4e}")], folder, "guard_loop")
    simulate([path], folder, header, netlist)
    try:
        margin, crossing = phase_margin(*loop_gain(os.path.join(folder, "guard_loop.raw"), gain))
    except NoMargin as reason:
        print(f"# {reason}, so the loop has no margin")
        print("phase_margin_deg = 0")
        return 0
    print(f"# crossover {crossing / 1e6:.3f} MHz")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"crossover_mhz = {crossing / 1e6:.4f}")
    return 0


BENCHES = {"trip": trip, "loop": loop}

if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
            raise MeasureError(f"usage: python3 -m measure.guard {'|'.join(BENCHES)}")
        sys.exit(BENCHES[sys.argv[1]]())
    except MeasureError as error:
        print(f"guard: {error}", file=sys.stderr)
        sys.exit(1)
