"""The guard's benches into a detuned antenna.

`trip` reads one detector run with the steering held off (a post, in $SIGNOFF_DIR). `loop` is a command
bench: detector runs at held filter levels, then the loop's phase margin in AC where it settles.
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
LEVELS = (0.2, 0.7)   # filter levels of the detector runs, V


class NoMargin(MeasureError):
    """The loop gain has no crossover to read a margin at, or its feedback is positive."""


# DETECTOR

class Level:
    """One detector run: the filter held at vfil."""

    def __init__(self, vfil, fil_a, sensed_a, threshold_a, gate_v):
        self.vfil, self.fil_a, self.sensed_a, self.threshold_a, self.gate_v = vfil, fil_a, sensed_a, threshold_a, gate_v


def read_level(path, vfil, periods=10):
    plot = read_raw(path)
    time = plot.vector("time")
    span = window(time, periods)
    return Level(vfil, mean(time, plot.vector("i(vfil)"), span),
                 mean(time, plot.vector("i(@n.xpa.xguard.xin.nsg13_hv_nmos[ids])"), span),
                 abs(mean(time, plot.vector("i(@n.xpa.xbias.xprepc.nsg13_hv_pmos[ids])"), span)),
                 mean(time, plot.node("xpa.xdrv.gb"), span))


def equilibrium(levels):
    """Where the held filter needs no current, and the detector's gain there.

    The holding source takes the threshold current less the copied sensed current, so its current
    crosses zero where the loop settles. When the sensed current exceeds the threshold at every level,
    the loop settles at its steering limit, below the lowest level, and the lowest level stands in with
    more loop gain than the limit leaves. Returns (vfil, sensed current, d(sensed)/d(gate) in A/V), or
    None when the sensed current stays under the threshold at every level, where the loop never closes.
    """
    levels = sorted(levels, key=lambda level: level.vfil)
    if len(levels) < 2:
        raise MeasureError("the loop needs at least two held filter levels")
    pairs = list(zip(levels, levels[1:]))
    for low, high in pairs:
        if low.fil_a == 0 or (low.fil_a > 0) != (high.fil_a > 0):
            share = low.fil_a / (low.fil_a - high.fil_a) if low.fil_a != high.fil_a else 0.0
            return (low.vfil + share * (high.vfil - low.vfil),
                    low.sensed_a + share * (high.sensed_a - low.sensed_a), gain(low, high))
    if all(level.fil_a < 0 for level in levels):
        low, high = pairs[0]
        return low.vfil, low.sensed_a, gain(low, high)
    return None


def gain(low, high):
    if high.gate_v == low.gate_v:
        raise MeasureError(f"the driver's gate does not move between {low.vfil} and {high.vfil} V")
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
    decks = [deck(RF_DECK, [("vfil=1.2", f"vfil={vfil}"), ("guard_rf.raw", f"guard_rf_{index}.raw")],
                  folder, f"guard_rf_{index}") for index, vfil in enumerate(LEVELS)]
    simulate(decks, folder, header, netlist)
    levels = [read_level(os.path.join(folder, f"guard_rf_{index}.raw"), vfil) for index, vfil in enumerate(LEVELS)]
    for level in levels:
        print(f"# filter held at {level.vfil:.2f} V: sensed {level.sensed_a * 1e6:.3f} uA, threshold "
              f"{level.threshold_a * 1e6:.3f} uA, driver's gate {level.gate_v:.4f} V")
    found = equilibrium(levels)
    if found is None:
        print("# the sensed current stays under the threshold at every held level, so the loop never closes")
        print("phase_margin_deg = 0")
        return 0
    vfil, sensed, gain = found
    print(f"# settles with the filter at {vfil:.3f} V, sensed {sensed * 1e6:.3f} uA, detector {gain * 1e6:.2f} uA/V")

    # loop in AC at that point
    path = deck(AC_DECK, [("vfil=0.5 isense=1u", f"vfil={vfil:.4f} isense={sensed:.4e}")], folder, "guard_loop")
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
