import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.devices import (  # noqa: E402
    Terminals, pair_voltages, parallel, parse_listing, read_listing, spread_pct, stack_phases, stress, wrap_deg)
from measure.raw import Plot, read_raw, write_raw  # noqa: E402
from measure.signal import (  # noqa: E402
    PERIOD, crossing, fundamental_watts, mean, period_bounds, period_peaks, phasor, pout_dbm, settle_time, settling,
    window)
from measure.twoport import rollett, stability  # noqa: E402

CASES = Path(__file__).parent / "cases" / "measure"
W = 2 * math.pi / PERIOD
DBM_HALF_VOLT = 10 * math.log10(0.5**2 / 100 / 1e-3)  # 0.5 V peak into 50 ohm, 2.5 mW


def grid(periods, seed=1, step=3e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(periods * PERIOD / step * 1.3) + 10) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < periods * PERIOD - 0.1 * step], periods * PERIOD)


def plot_of(time, complex_data=False, **vectors):
    names = ["time"] + list(vectors)
    data = np.stack([time] + list(vectors.values()), axis=1)
    return Plot("memory", complex_data, names, data)


# RAW FILES

def test_raw_round_trip_and_lookup(tmp_path):
    time = grid(2)
    names = ["time", "v(RFOUT)", "v(xpa.d3)", "idrv"]
    write_raw(tmp_path / "x.raw", names, [time, np.sin(W * time), time * 2, time + 1])
    plot = read_raw(tmp_path / "x.raw")
    assert np.array_equal(plot.vector("TIME"), time) and np.array_equal(plot.node("rfout"), np.sin(W * time))
    assert np.array_equal(plot.node("xpa.d3"), time * 2) and np.array_equal(plot.node("idrv"), time + 1)
    assert not plot.node("gnd").any() and len(plot.node("0")) == len(time)

    frequency = np.linspace(1e8, 1e10, 5)
    write_raw(tmp_path / "s.raw", ["frequency", "s_2_1"], [frequency + 0j, frequency * (1 - 2j)])
    plot = read_raw(tmp_path / "s.raw")
    assert plot.complex and np.allclose(plot.vector("s_2_1"), frequency * (1 - 2j))
    assert np.array_equal(plot.scale(), frequency)


@pytest.fixture(scope="session")
def ngspice_cases(tmp_path_factory):
    # Waveforms are never committed, so the deck in tests/cases is run here.
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "fixtures.sp", folder)
    subprocess.run(["ngspice", "-b", "fixtures.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def test_raw_from_ngspice(ngspice_cases):
    plot = read_raw(ngspice_cases / "sine.raw")
    assert plot.names == ["time", "v(rfout)", "i(vfund)"] and not plot.complex
    time = plot.vector("time")
    assert pout_dbm(time, plot.node("rfout"), window(time, 10)) == pytest.approx(DBM_HALF_VOLT, abs=0.01)
    k, frequency, delta = stability(read_raw(ngspice_cases / "series_r.raw"), 1e8, 1e10)
    assert k == pytest.approx(1.0, abs=1e-9) and delta == pytest.approx(1 / 3, abs=1e-9)


DAMAGE = {
    "truncated": lambda blob: blob[:-8],
    "stray": lambda blob: blob + bytes(8),
    "ascii": lambda blob: blob.replace(b"Binary:", b"Values:"),
    "count": lambda blob: blob.replace(b"No. Variables: 2", b"No. Variables: 3"),
    "flags": lambda blob: blob.replace(b"Flags: real", b"Flags: nokit"),
}


@pytest.mark.parametrize("damage", list(DAMAGE) + ["missing"])
def test_raw_damaged(tmp_path, damage):
    path = tmp_path / "x.raw"
    write_raw(path, ["time", "v(a)"], [grid(1), grid(1)])
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(DAMAGE[damage](path.read_bytes()))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_missing_and_nan_vectors():
    time = grid(1)
    values = np.ones_like(time)
    values[5] = np.nan
    plot = plot_of(time, **{"v(a)": values})
    with pytest.raises(MeasureError, match="not finite"):
        plot.node("a")
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        plot.node("b")


# SIGNALS

def test_fundamental_ignores_offset_and_harmonic():
    time = grid(12)
    vout = 0.3 + 0.5 * np.sin(W * time + 0.4) + 0.2 * np.sin(3 * W * time)
    assert pout_dbm(time, vout, window(time, 10)) == pytest.approx(DBM_HALF_VOLT, abs=0.01)

    # a lagging signal reads a negative angle
    value = phasor(time, 0.7 * np.cos(W * time - math.radians(30)), window(time, 10))
    assert abs(value) == pytest.approx(0.7, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-30, abs=0.1)
    ripple = np.sin(W * time) + np.cos(2 * W * time)
    assert mean(time, 1.5 + ripple, window(time, 10)) == pytest.approx(1.5, abs=1e-4)


def test_window_counts_back_from_last_point():
    # record starts at an odd time, and the amplitude steps exactly one window before the end
    time = grid(23) + 0.37 * PERIOD
    time = time[time >= 1.3 * PERIOD]
    end = time[-1]
    late = time >= end - 10 * PERIOD
    rising = np.where(late, 0.5, 0.25) * np.sin(W * (time - end))
    falling = np.where(late, 0.25, 0.5) * np.sin(W * (time - end))
    last, change = settling(time, rising, 10)
    assert last == pytest.approx(DBM_HALF_VOLT, abs=0.01)
    assert change == pytest.approx(20 * math.log10(2), abs=0.01)
    assert settling(time, falling, 10)[1] == pytest.approx(-20 * math.log10(2), abs=0.01)
    with pytest.raises(MeasureError, match="shorter"):
        settling(time, rising, 12)


def test_bad_records():
    for time in (np.array([0.0, 2e-9, 1e-9, 5e-9]), np.array([5e-9])):
        with pytest.raises(MeasureError):
            window(time, 1)
    with pytest.raises(MeasureError):
        crossing(np.arange(4.0), np.zeros(4), 1.0)
    with pytest.raises(MeasureError):
        settle_time(np.arange(4.0), np.arange(4.0), 0.0, start=0.0)


def test_crossing_is_interpolated():
    assert crossing(np.arange(4.0), np.array([0.0, 1.0, 3.0, 3.3]), 2.0) == pytest.approx(1.5)


@pytest.mark.parametrize("final, sign", [(1.0, 1), (1.0, -1), (-1.0, 1)])
def test_settle_from_last_exit(final, sign):
    time = np.linspace(0, 10, 1001)
    values = final * (1 + sign * np.where(time < 4.0, 0.2, 0.0) + sign * np.where(time < 6.0, 0.02, 0.0))
    assert settle_time(time, values, final, start=1.0) == pytest.approx(3.0, abs=0.011)
    assert settle_time(time, values, final, start=5.0) == 0.0

    # never inside the band reads the whole record from the start
    assert settle_time(time, np.full_like(time, 1.2 * final), final, start=2.0) == pytest.approx(8.0)


# DEVICES

def test_listing_parse():
    devices = read_listing(CASES / "listing.txt")
    assert [d.name for d in devices] == [
        "xpa.xcore.xm1", "xpa.xcore.xm2", "xpa.xcore.xm3", "xpa.xbias.xm9", "xpa.xbias.xm8"]
    assert devices[1][1:] == ("xpa.d2", "xpa.g2", "xpa.d1", "0")
    assert devices[4].bulk == "sub"


def test_listing_empty(tmp_path):
    with pytest.raises(MeasureError):
        parse_listing("     1 : bench\n   456 : r.xpa.r1 a 0 1k\n")
    with pytest.raises(MeasureError, match="missing"):
        read_listing(tmp_path / "listing.txt")


@pytest.mark.parametrize("first_worse", [True, False])
def test_stress_picks_worst_device(first_worse):
    devices = parse_listing(
        "n.xa.nsg13_hv_nmos da ga 0 0 xa:sg13g2_hv_nmos_psp\n"
        "n.xb.nsg13_hv_pmos db gb 0 bb xb:sg13g2_hv_pmos_psp\n")
    time = grid(4)
    big, small = 4.0 + np.sin(W * time), 3.0 + np.sin(W * time)
    plot = plot_of(time, **{
        "v(da)": big if first_worse else small, "v(ga)": np.full_like(time, 0.5),
        "v(db)": small if first_worse else big, "v(gb)": np.full_like(time, 0.5),
        "v(bb)": np.full_like(time, 0.5 if first_worse else -1.5)})
    (peak, device, pair), (junction, jdevice, jpair) = stress(Terminals(plot, window(time, 2)), devices)
    assert pair == "vds" and peak == pytest.approx(5.0, abs=1e-3)
    if first_worse:
        assert device == "xa" and (jdevice, jpair) == ("xa", "vdb") and junction == pytest.approx(5.0, abs=1e-3)
    else:
        assert device == "xb" and (jdevice, jpair) == ("xb", "vdb") and junction == pytest.approx(6.5, abs=1e-3)


@pytest.mark.parametrize("drain, gate, source, bulk, peak, junction", [
    (4, 5, 0, 0, ("vgs", 5), ("vdb", 4)), (5, 0, 1, 1, ("vgd", 5), ("vdb", 4)),
    (0, 0, 3, -2, ("vgs", 3), ("vsb", 5))])
def test_stress_covers_every_pair(drain, gate, source, bulk, peak, junction):
    time = grid(3)
    plot = plot_of(time, **{f"v({node})": np.full_like(time, value)
                            for node, value in zip("dgsb", (drain, gate, source, bulk))})
    device = parse_listing("n.xm.nsg13_hv_nmos d g s b xm:sg13g2_hv_nmos_psp")
    found = stress(Terminals(plot, window(time, 2)), device)
    assert (found[0][2], found[0][0]) == pytest.approx(peak)
    assert (found[1][2], found[1][0]) == pytest.approx(junction)


@pytest.mark.parametrize("swings, expected", [
    ([1.0, 1.0, 1.3], 0.2 / 1.1 * 100), ([1.3, 1.0, 1.0], 0.2 / 1.1 * 100), ([1.0, 0.7, 1.0], 0.2 / 0.9 * 100)])
def test_spread(swings, expected):
    assert spread_pct(swings) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        spread_pct([0.0, 0.0, 0.0])


def test_stack_phases_signs():
    drive = 0.3 * np.exp(1j * math.radians(40))
    drains = [drive * 3 * np.exp(-1j * math.radians(4)), drive * 6 * np.exp(-1j * math.radians(11)),
              drive * 9 * np.exp(-1j * math.radians(8))]
    stages, total = stack_phases(drive, drains)
    assert stages == pytest.approx([-4, -7, 3], abs=1e-9) and total == pytest.approx(-8, abs=1e-9)
    with pytest.raises(MeasureError):
        stack_phases(0j, drains)


@pytest.mark.parametrize("angle, expected", [(190, -170), (-180, 180), (180, 180), (-190, 170), (540, 180)])
def test_wrap(angle, expected):
    assert wrap_deg(angle) == pytest.approx(expected)


def test_parallel_joins_fingers_either_way_round():
    devices = parse_listing(
        "n.xc.x1.nsg13_hv_nmos d3 g3 d2 d2 xc.x1:sg13g2_hv_nmos_psp\n"
        "n.xc.x2.nsg13_hv_nmos d2 g2 d1 d1 xc.x2:sg13g2_hv_nmos_psp\n"
        "n.xc.x3.nsg13_hv_nmos d2 g3 d3 d2 xc.x3:sg13g2_hv_nmos_psp\n"
        "n.xc.x4.nsg13_hv_nmos d3 d3 g3 d2 xc.x4:sg13g2_hv_nmos_psp\n")
    assert [(group.name, group.count) for group in parallel(devices)] == [("xc.x1", 2), ("xc.x2", 1), ("xc.x4", 1)]
    levels = {"d3": 5.0, "g3": 3.0, "d2": 1.0}
    assert pair_voltages(levels.get, devices[0]).tolist() == [2.0, -2.0, 4.0]


def test_period_peaks_count_back_from_the_end():
    # 10.4 periods from a start that is no multiple of the period, so the first is cut short. The
    # envelope falls by 1 V a period, and each whole period's peak is 0.95 V over its end.
    time = np.linspace(0.3, 10.7, 10401) * PERIOD
    decay = (10.7 - time / PERIOD) * np.sin(W * time) ** 2
    index, ends = period_bounds(time, time[0])
    assert len(index) == 11 and ends[0] == pytest.approx(0.7 * PERIOD) and ends[-1] == time[-1]
    peaks = period_peaks(decay, index)
    assert peaks[0] == pytest.approx(decay[time < 0.7 * PERIOD].max())
    assert peaks[1:] == pytest.approx([k + 0.95 for k in range(9, -1, -1)], abs=0.01)
    assert period_peaks(np.stack((decay, -decay)), index).shape == (2, 11)
    with pytest.raises(MeasureError):
        period_bounds(time[::2000], time[0])


def test_fundamental_power_into_a_load():
    time = grid(12)
    voltage = 0.5 * np.sin(W * time) + 0.2 * np.sin(3 * W * time)
    current = voltage / 50 + 0.3 * np.cos(W * time) / 50
    span = window(time, 10)
    assert fundamental_watts(time, voltage, current, span) == pytest.approx(2.5e-3, rel=1e-3)
    assert fundamental_watts(time, voltage, -current, span) == pytest.approx(-2.5e-3, rel=1e-3)


# TWO-PORTS

def test_rollett_known():
    k, delta = rollett(np.array([0.5]), np.array([0.1]), np.array([2.0]), np.array([0.5]))
    assert k[0] == pytest.approx(1.25625) and delta[0] == pytest.approx(0.05)
    k, delta = rollett(np.array([0j]), np.array([0.5]), np.array([0.5]), np.array([0j]))
    assert k[0] == pytest.approx(2.125) and delta[0] == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        rollett(np.array([0.5]), np.array([0.0]), np.array([2.0]), np.array([0.5]))
