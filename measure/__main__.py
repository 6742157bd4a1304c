import argparse
import math
import os
import sys

import numpy as np

from . import MeasureError
from .devices import (PAIRS, Terminals, pair_voltages, parallel, read_listing, spread_pct, stack_phases, stress,
                      stress_notes, swing)
from .raw import read_raw
from .signal import (PERIOD, check_time, clip, crossing, fundamental_watts, mean, period_bounds, period_peaks,
                     settle_time, settling, window)
from .twoport import stability


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: run folder is missing")
    return os.path.join(folder, name)


def supply_current(plot, time, span):
    """Mean of the stack's and the cell side's supply currents over span, in A."""
    return mean(time, plot.vector("i(vmeas_pa)") + plot.vector("i(vmeas_bat)"), span)


def transient(name):
    plot = read_raw(run_file(name))
    time = plot.vector("time")
    check_time(time)
    return plot, time


# BENCHES

def high(args):
    devices = read_listing(run_file("listing.txt"))
    nodes = args.nodes.split(",")
    if len(nodes) != 5:
        raise MeasureError(f"--nodes needs M1's gate and source and the three drains, got {len(nodes)}")
    plot, time = transient("high.raw")
    span = window(time, args.periods)

    pout, change = settling(time, plot.node("rfout"), args.periods)
    supply_w = mean(time, plot.node("sup_pa") * plot.vector("i(vmeas_pa)"), span)
    if not supply_w > 0:
        raise MeasureError(f"stack supply power is {supply_w:.4g} W, so efficiency is undefined")
    idd = supply_current(plot, time, span)

    terminals = Terminals(plot, span)
    peak, junction = stress(terminals, devices)
    drive = -terminals.phasor(terminals(nodes[0]) - terminals(nodes[1]))
    vds = terminals.steps(nodes[1:])
    stages, total = stack_phases(drive, [terminals.phasor(values) for values in vds])

    rotations = " ".join(f"{angle:.2f}" for angle in stages)
    notes = stress_notes(peak, junction) + [f"stage rotations {rotations} deg"]
    figures = {
        "pout_dbm": pout,
        "pout_change_db": change,
        "eff_pct": 10 ** (pout / 10) * 1e-3 / supply_w * 100,
        "idd_ma": idd * 1e3,
        "vpeak_v": peak[0],
        "vdb_peak_v": junction[0],
        "vds_spread_pct": spread_pct([swing(values) for values in vds]),
        "phase_stage_deg": max(abs(angle) for angle in stages),
        "phase_stack_deg": abs(total),
    }
    if args.guard:
        figures["guard_pct"] = guard_share(plot, time, span, args.guard)
    return figures, notes


def guard_share(plot, time, span, devices):
    """Mean drain current of the guard's steering device over that of the driver's replica, in %."""
    names = devices.split(",")
    if len(names) != 2:
        raise MeasureError(f"--guard needs the steering device and the replica, got {len(names)}")
    steering, replica = (abs(mean(time, plot.vector(f"i(@n.{name}[ids])"), span)) for name in names)
    if not replica > 0:
        raise MeasureError(f"replica current is {replica:.4g} A, so the guard's share is undefined")
    return steering / replica * 100


def powerup(args):
    devices = read_listing(run_file("listing.txt"))
    plot, time = transient("powerup.raw")
    supply = plot.node("vbat")
    if not supply[-1] > 0:
        raise MeasureError(f"{plot.path}: v(vbat) ends at {supply[-1]:.4g} V, so the cell never connected")
    peak, junction = stress(Terminals(plot, (time[0], time[-1])), devices)
    return {"vpeak_v": peak[0], "vdb_peak_v": junction[0]}, stress_notes(peak, junction)


def core(args):
    nodes = args.nodes.split(",")
    if len(nodes) != 4:
        raise MeasureError(f"--nodes needs the source of M1 and the three drains, got {len(nodes)}")
    plot, time = transient("core.raw")
    span = window(time, args.periods)
    terminals = Terminals(plot, span)
    swings = [swing(values) for values in terminals.steps(nodes)]
    pout, change = settling(time, plot.node("rfout"), args.periods)
    figures = {
        "vds_spread_pct": spread_pct(swings),
        "g1_amp_v": abs(terminals.phasor(terminals("g1") - terminals(nodes[0]))),
        "pout_dbm": pout,
        "pout_change_db": change,
    }
    notes = ["peak drain-source swings " + " ".join(f"{value:.3f}" for value in swings) + " V, M1 first"]
    return figures, notes


def low(args):
    plot, time = transient("low.raw")
    pout, change = settling(time, plot.node("rfout"), args.periods)
    idd = supply_current(plot, time, window(time, args.periods))
    if not idd > 0:
        raise MeasureError(f"supply current is {idd * 1e3:.4g} mA, so a supply meter is reversed")
    figures = {"pout_dbm": pout, "pout_change_db": change, "idd_ma": idd * 1e3}
    if args.drop:
        reference, time = transient("low_high.raw")
        pout_high, change_high = settling(time, reference.node("rfout"), args.periods)
        figures["range_drop_db"] = pout_high - pout
        figures["pout_change_db_high"] = change_high
    return figures, []


def gain(args):
    figures = {}
    for level in ("high", "low"):
        plot, time = transient(f"gain_{level}.raw")
        pout, change = settling(time, plot.node("rfout"), args.periods)
        figures[f"gain_{level}_db"] = pout - args.pin_dbm
        figures[f"idrv_{level}_ma"] = mean(time, plot.vector("idrv"), window(time, args.periods)) * 1e3
        figures[f"pout_change_db_{level}"] = change
    figures["step_db"] = figures["gain_high_db"] - figures["gain_low_db"]
    return figures, []


def stability_bench(args):
    if not 0 < args.fmin < args.fmax:
        raise MeasureError("need 0 < --fmin < --fmax")

    def sweep(name):
        return stability(read_raw(run_file(f"{name}.raw")), args.fmin, args.fmax)

    high_k, high_f, high_delta = sweep("sp_high")
    low_k, low_f, low_delta = sweep("sp_low")
    k_min, frequency = min((high_k, high_f), (low_k, low_f))
    figures = {"k_min": k_min, "delta_max": max(high_delta, low_delta), "k_min_high": high_k,
               "k_min_low": low_k, "k_min_ghz": frequency / 1e9}
    notes = [f"k_min in the {'high' if high_k <= low_k else 'low'} range"]
    if args.paddles:
        paddles = args.paddles.split(",")
        if not all(paddle.isdigit() for paddle in paddles):
            raise MeasureError(f"--paddles takes whole picohenries, got '{args.paddles}'")
        cases = [sweep(f"sp_{level}_paddle{paddle}") + (level, paddle)
                 for paddle in paddles for level in ("high", "low")]
        k, f, _, level, paddle = min(cases)
        figures["k_min_paddle"] = k
        figures["delta_max_paddle"] = max(case[2] for case in cases)
        notes.append(f"k_min_paddle at {paddle} pH in the {level} range, {f / 1e9:.4g} GHz")
    return figures, notes


def startup(args):
    if not args.design_ma > 0:
        raise MeasureError("--design-ma must be positive")
    operating = read_raw(run_file("startup_op.raw"))
    if operating.points != 1:
        raise MeasureError(f"{operating.path}: {operating.points} points, expected one operating point")
    final = float(operating.vector("i(vmeas_drv)")[0].real)
    if final == 0:
        raise MeasureError(f"{operating.path}: driver current is zero")

    settles, errors, notes = [], [], []
    for ramp in ("fast", "slow"):
        plot, time = transient(f"startup_{ramp}.raw")
        supply = plot.node("vbat")
        if not supply[-1] > 0:
            raise MeasureError(f"{plot.path}: v(vbat) ends at {supply[-1]:.4g} V")
        t95 = crossing(time, supply, 0.95 * supply[-1])
        current = plot.vector("i(vmeas_drv)")
        settles.append(settle_time(time, current, final, t95))
        errors.append(abs(current[-1] - final) / abs(final) * 100)
        notes.append(f"{ramp} ramp: t95 {t95 * 1e6:.4g} us, settle {settles[-1] * 1e6:.4g} us")
    live_ratio = final * 1e3 / args.design_ma
    figures = {"settle_us": max(settles) * 1e6, "end_error_pct": max(errors), "live_ratio": live_ratio}
    return figures, notes


def rugged(args):
    if not args.event_ns >= 0 or not args.first_ns > 0:
        raise MeasureError("--event-ns must be 0 or more and --first-ns positive")
    groups = parallel(read_listing(run_file("listing.txt")))
    plot, time = transient("rugged.raw")
    event = args.event_ns * 1e-9
    first = (event, event + args.first_ns * 1e-9)
    settled = window(time, args.periods)

    # A record saved from the event starts a fraction of a step after it.
    if event < time[0] - 0.025 * PERIOD or first[1] > time[-1]:
        raise MeasureError(f"first window {first[0] * 1e9:.4g} to {first[1] * 1e9:.4g} ns is outside the run "
                           f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    if settled[0] < first[1] - 1e-6 * PERIOD:
        raise MeasureError(f"the settled window of {args.periods} periods starts at {settled[0] * 1e9:.4g} ns, "
                           f"before the first window ends")
    index, ends = period_bounds(time, max(event, time[0]))
    cache = {}

    def node(name):
        if name not in cache:
            cache[name] = plot.node(name)
        return cache[name]

    # PEAKS
    rows = []
    for group in groups:
        pairs = pair_voltages(node, group.device)
        early = np.max(np.abs([clip(time, values, first)[1] for values in pairs]), axis=1)
        envelope = period_peaks(np.abs(pairs), index)
        late = np.max(envelope[:, -args.periods:], axis=1)
        rows.append((group, early, late, np.max(envelope, axis=0)))

    # SETTLING
    # Each device's per-period peak is held to its own settled peak, so the carrier never counts. A
    # slow drift stays inside the band over the settled window however far it has to go, so the band
    # must hold for at least as long as it took to enter it.
    last, culprit = event, None
    for group, _, late, envelope in rows:
        outside = np.nonzero(np.abs(envelope - late.max()) > args.band)[0]
        if len(outside) and ends[outside[-1]] > last:
            last, culprit = ends[outside[-1]], group.name
    done = last - event <= (ends[-1] - event) / 2

    pout_w = fundamental_watts(time, plot.node("rfout"), plot.vector("i(vmeas_out)"), settled)
    if not pout_w > 0:
        raise MeasureError(f"the load takes {pout_w:.4g} W at 2.45 GHz, so the output meter is reversed")
    idd = supply_current(plot, time, settled)

    worst_first = max(rows, key=lambda row: row[1].max())
    worst_settled = max(rows, key=lambda row: row[2].max())
    notes = [f"peak_first_v from {PAIRS[worst_first[1].argmax()]} of {worst_first[0].name}",
             f"peak_settled_v from {PAIRS[worst_settled[2].argmax()]} of {worst_settled[0].name}"]
    if not done:
        notes.append(f"settle_ns: not settled within the run, {culprit} leaves its band "
                     f"{(last - event) * 1e9:.4g} ns after the event, past half the run")
    elif culprit:
        notes.append(f"settle_ns set by {culprit}")
    for group, early, late, _ in rows:
        if group.name.startswith(tuple(args.blocks.split(","))) or max(early.max(), late.max()) > args.shown_v:
            device = group.device
            count = f" x{group.count}" if group.count > 1 else ""
            notes.append(f"{group.name}{count} d {device.drain} g {device.gate} s {device.source}: "
                         f"first {early.max():.3f} V {PAIRS[early.argmax()]}, "
                         f"settled {late.max():.3f} V {PAIRS[late.argmax()]}")
    figures = {
        "peak_first_v": worst_first[1].max(),
        "peak_settled_v": worst_settled[2].max(),
        "settle_ns": ((last if done else ends[-1]) - event) * 1e9,
        "settled": float(done),
        "pout_dbm": 10 * math.log10(pout_w / 1e-3),
        "idd_ma": idd * 1e3,
    }
    return figures, notes


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure", description="Figures from the run folder $SIGNOFF_DIR.")
    benches = top.add_subparsers(dest="bench", required=True)

    def bench(name, handler, windowed=True):
        sub = benches.add_parser(name)
        sub.set_defaults(handler=handler)
        if windowed:
            sub.add_argument("--periods", type=int, default=10, help="periods of 2.45 GHz in each window")
        return sub

    sub = bench("high", high)
    sub.add_argument("--nodes", required=True, help="M1's gate and source, then the drains of M1, M2 and M3")
    sub.add_argument("--guard", help="the guard's steering device and the driver's replica, as ngspice names them")
    bench("powerup", powerup, windowed=False)
    bench("core", core).add_argument("--nodes", required=True, help="M1's source and the drains of M1, M2, M3")
    bench("low", low).add_argument("--drop", action="store_true", help="also read low_high.raw, the high range")
    bench("gain", gain).add_argument("--pin-dbm", type=float, required=True)
    sub = bench("stability", stability_bench, windowed=False)
    sub.add_argument("--fmin", type=float, default=0.1e9)
    sub.add_argument("--fmax", type=float, default=10e9)
    sub.add_argument("--paddles", help="paddle inductances in pH, each read from sp_RANGE_paddleN.raw")
    bench("startup", startup, windowed=False).add_argument("--design-ma", type=float, required=True)
    sub = bench("rugged", rugged)
    sub.add_argument("--event-ns", type=float, required=True, help="load step or range switch, 0 for a steady case")
    sub.add_argument("--first-ns", type=float, default=20, help="first window, from the event")
    sub.add_argument("--band", type=float, default=0.05, help="settling band of each device's peak, in V")
    sub.add_argument("--blocks", default="xpa.xcore.,xpa.xdrv.", help="devices noted whatever their peak")
    sub.add_argument("--shown-v", type=float, default=2.5, help="other devices noted above this peak")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures, notes = args.handler(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
