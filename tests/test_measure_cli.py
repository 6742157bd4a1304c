import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from measure.raw import write_raw  # noqa: E402
from measure.signal import PERIOD  # noqa: E402
from test_measure import CASES, DBM_HALF_VOLT, W, grid  # noqa: E402


def run(folder, *args, env=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder)) if env is None else env
    done = subprocess.run([sys.executable, "-m", "measure", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)
    figures = {}
    for line in done.stdout.splitlines():
        if not line.startswith("#"):
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done, figures


def check(done, figures, expected, tolerance):
    assert done.returncode == 0, done.stderr
    assert set(expected) <= set(figures)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name


def failed(done, figures):
    return done.returncode != 0 and not figures and done.stderr.strip()


def write(path, **vectors):
    write_raw(path, list(vectors), list(vectors.values()))


def wave(time, dc, value):
    return dc + np.real(value * np.exp(1j * W * time))


# HIGH

def high_folder(folder, periods=22, **override):
    shutil.copy(CASES / "listing.txt", folder / "listing.txt")
    time = grid(periods)
    flat = np.ones_like(time)
    drive = -0.3  # phasor of -vgs of M1
    vds = [drive * 8 / 3 * np.exp(-1j * math.radians(4))]  # stage rotations -4, -7 and +3 degrees
    vds.append(vds[0] * 9 / 8 * np.exp(-1j * math.radians(7)))
    vds.append(vds[1] * 10 / 9 * np.exp(1j * math.radians(3)))
    d1 = wave(time, 1.0, vds[0])
    d2 = d1 + wave(time, 1.0, vds[1])
    d3 = d2 + wave(time, 1.0, vds[2])
    vectors = {
        "time": time, "v(rfout)": wave(time, 0.0, 0.5j), "v(sup_pa)": 3.3 * flat, "v(sup_bat)": 3.3 * flat,
        "i(vmeas_pa)": 5e-3 + 1e-3 * np.sin(2 * W * time), "i(vmeas_bat)": 1e-3 * flat,
        "v(xpa.g1)": wave(time, 0.6, -drive), "v(xpa.g2)": 1.8 * flat, "v(xpa.g3)": 2.6 * flat,
        "v(xpa.d1)": d1, "v(xpa.d2)": d2, "v(xpa.d3)": d3, "v(hv)": 6.0 * flat, "v(sub)": -7.0 * flat}
    vectors.update(override)
    write(folder / "high.raw", **{name: values for name, values in vectors.items() if values is not None})
    return folder


STACK = ["high", "--nodes", "xpa.g1,0,xpa.d1,xpa.d2,xpa.d3"]


def test_high(tmp_path):
    done, figures = run(high_folder(tmp_path), *STACK)
    check(done, figures, {
        "pout_dbm": DBM_HALF_VOLT, "pout_change_db": 0.0, "eff_pct": 2.5 / 16.5 * 100, "idd_ma": 6.0,
        "vpeak_v": 6.0, "vdb_peak_v": 7.0, "vds_spread_pct": 0.1 / 0.9 * 100,
        "phase_stage_deg": 7.0, "phase_stack_deg": 8.0}, 0.05)
    assert "xpa.xbias.xm9" in done.stdout and "-4.00 -7.00 3.00" in done.stdout


# GUARD SHARE
# The steering device takes 2 uA in the last window and 8 uA before it, the replica 80 uA throughout.
GUARD = ["--guard", "xpa.xguard.xst.n,xpa.xbias.xrepa.n"]


def guard_folder(folder, **override):
    time = grid(22)
    last = time >= time[-1] - 10 * PERIOD
    currents = {"i(@n.xpa.xguard.xst.n[ids])": np.where(last, -2e-6, -8e-6) + 1e-6 * np.sin(W * time),
                "i(@n.xpa.xbias.xrepa.n[ids])": np.full_like(time, 80e-6)}
    currents.update(override)
    return high_folder(folder, **currents)


def test_high_guard(tmp_path):
    done, figures = run(guard_folder(tmp_path), *STACK, *GUARD)
    check(done, figures, {"guard_pct": 2.5}, 0.01)
    swapped = ["--guard", "xpa.xbias.xrepa.n,xpa.xguard.xst.n"]
    check(*run(tmp_path, *STACK, *swapped), {"guard_pct": 4000.0}, 5.0)
    done, figures = run(tmp_path, *STACK)
    assert done.returncode == 0 and "guard_pct" not in figures


@pytest.mark.parametrize("damage", ["one_device", "missing_vector", "no_replica_current"])
def test_high_guard_refuses(tmp_path, damage):
    args = list(STACK) + list(GUARD)
    if damage == "one_device":
        guard_folder(tmp_path)
        args[-1] = "xpa.xguard.xst.n"
    elif damage == "missing_vector":
        guard_folder(tmp_path, **{"i(@n.xpa.xguard.xst.n[ids])": None})
    else:
        guard_folder(tmp_path, **{"i(@n.xpa.xbias.xrepa.n[ids])": np.zeros_like(grid(22))})
    assert failed(*run(tmp_path, *args))


@pytest.mark.parametrize("damage", ["no_listing", "empty_listing", "four_nodes", "unknown_node", "missing_node",
                                    "missing_vector", "nan", "short", "no_dir", "no_env"])
def test_high_refuses(tmp_path, damage):
    folder = high_folder(tmp_path)
    args, env = list(STACK), None
    if damage == "no_listing":
        (folder / "listing.txt").unlink()
    elif damage == "empty_listing":
        (folder / "listing.txt").write_text("     1 : pa high bench\n")
    elif damage == "four_nodes":
        args[-1] = "xpa.g1,0,xpa.d1,xpa.d2"
    elif damage == "unknown_node":
        args[-1] = "xpa.g1,0,xpa.d1,xpa.d2,xpa.d7"
    elif damage == "missing_node":
        (folder / "listing.txt").write_text((CASES / "listing.txt").read_text().replace("0 0 hv", "0 0 nowhere"))
    elif damage == "missing_vector":
        high_folder(folder, **{"i(vmeas_bat)": None})
    elif damage == "nan":
        time = grid(22)
        high_folder(folder, **{"v(xpa.d2)": np.where(np.arange(len(time)) == len(time) - 9, np.nan, 1.0)})
    elif damage == "short":
        high_folder(folder, periods=19)
    elif damage == "no_dir":
        env = dict(os.environ, SIGNOFF_DIR=str(folder / "absent"))
    else:
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert failed(*run(folder, *args, env=env))


# LOW AND GAIN

def amplitude_record(path, late, early, periods=20, currents=None, **extra):
    time = grid(periods + 1)
    end = time[-1]
    last = time >= end - 10 * PERIOD
    amplitude = np.where(last, late, early)
    vectors = {"v(rfout)": amplitude * np.sin(W * (time - end))}

    # stack and cell-side supply currents in mA, with a third more on the stack before the last window
    if currents is not None:
        stack, cell = currents
        vectors["i(vmeas_pa)"] = np.where(last, 1, 4 / 3) * stack * 1e-3 + 1e-3 * np.sin(2 * W * time)
        vectors["i(vmeas_bat)"] = np.full_like(time, cell * 1e-3)
    vectors.update({name: None if value is None else np.full_like(time, value) for name, value in extra.items()})
    write(path, time=time, **{name: values for name, values in vectors.items() if values is not None})


LOW_CURRENTS = (6.0, 3.4)  # 9.4 mA in all; a difference reads 2.6, a doubled sum 18.8, the earlier window 11.4


def test_low(tmp_path):
    amplitude_record(tmp_path / "low.raw", 0.5, 0.45, currents=LOW_CURRENTS)
    check(*run(tmp_path, "low"), {"pout_dbm": DBM_HALF_VOLT, "pout_change_db": 20 * math.log10(0.5 / 0.45),
                                  "idd_ma": 9.4}, 0.01)
    assert failed(*run(tmp_path, "low", "--periods", "11"))
    (tmp_path / "low.raw").write_bytes((tmp_path / "low.raw").read_bytes()[:-100])
    assert failed(*run(tmp_path, "low"))


@pytest.mark.parametrize("damage", ["no_stack_current", "no_cell_current", "reversed"])
def test_low_current_refuses(tmp_path, damage):
    if damage == "reversed":
        amplitude_record(tmp_path / "low.raw", 0.5, 0.5, currents=(-6.0, -3.4))
    else:
        missing = "i(vmeas_pa)" if damage == "no_stack_current" else "i(vmeas_bat)"
        amplitude_record(tmp_path / "low.raw", 0.5, 0.5, currents=LOW_CURRENTS, **{missing: None})
    assert failed(*run(tmp_path, "low"))


@pytest.mark.parametrize("high_level, low_level", [(0.5, 0.125), (0.125, 0.5)])
def test_low_range_drop(tmp_path, high_level, low_level):
    amplitude_record(tmp_path / "low.raw", low_level, low_level, currents=LOW_CURRENTS)
    assert failed(*run(tmp_path, "low", "--drop"))
    amplitude_record(tmp_path / "low_high.raw", high_level, high_level)
    check(*run(tmp_path, "low", "--drop"), {
        "pout_dbm": DBM_HALF_VOLT + 20 * math.log10(low_level / 0.5),
        "range_drop_db": 20 * math.log10(high_level / low_level), "pout_change_db_high": 0.0}, 0.01)


def test_gain(tmp_path):
    amplitude_record(tmp_path / "gain_high.raw", 0.5, 0.5, idrv=3e-3)
    amplitude_record(tmp_path / "gain_low.raw", 0.05, 0.04, idrv=1e-3)
    check(*run(tmp_path, "gain", "--pin-dbm", "-20"), {
        "gain_high_db": DBM_HALF_VOLT + 20, "gain_low_db": DBM_HALF_VOLT, "step_db": 20.0,
        "idrv_high_ma": 3.0, "idrv_low_ma": 1.0, "pout_change_db_high": 0.0,
        "pout_change_db_low": 20 * math.log10(0.05 / 0.04)}, 0.01)
    amplitude_record(tmp_path / "gain_low.raw", 0.05, 0.04)
    assert failed(*run(tmp_path, "gain", "--pin-dbm", "-20"))


# STABILITY

def sparameters(path, dip_ghz, s12_dip, frequency=np.logspace(7.5, 10.5, 61)):
    # the dip at 15.8 GHz is out of band (K 0.51875, |delta| 0.35)
    s12 = np.where(np.isclose(frequency, dip_ghz * 1e9, rtol=1e-3), s12_dip, 0.1) + 0j
    s12[np.isclose(frequency, 10**10.2)] = 0.3
    half = np.full_like(s12, 0.5)
    write(path, frequency=frequency + 0j, s_1_1=half, s_1_2=s12, s_2_1=np.full_like(s12, 2.0), s_2_2=half)


@pytest.mark.parametrize("high_worse", [True, False])
def test_stability(tmp_path, high_worse):
    # K is 0.653125 for S12 = 0.2, 0.8375 for 0.15 and 1.25625 elsewhere
    sparameters(tmp_path / "sp_high.raw", 1.0, 0.2 if high_worse else 0.15)
    sparameters(tmp_path / "sp_low.raw", 3.981071705534973, 0.15 if high_worse else 0.2)
    check(*run(tmp_path, "stability"), {
        "k_min": 0.653125, "delta_max": 0.15, "k_min_high": 0.653125 if high_worse else 0.8375,
        "k_min_low": 0.8375 if high_worse else 0.653125, "k_min_ghz": 1.0 if high_worse else 3.981}, 1e-3)


def test_stability_refuses(tmp_path):
    sparameters(tmp_path / "sp_high.raw", 1.0, 0.2)
    assert failed(*run(tmp_path, "stability"))
    for frequency in (np.logspace(8, 9.9, 41), np.logspace(8.3, 10, 41), np.logspace(8, 10, 9)):
        sparameters(tmp_path / "sp_low.raw", 1.0, 0.2, frequency=frequency)
        assert failed(*run(tmp_path, "stability"))


@pytest.mark.parametrize("zero_worse", [True, False])
def test_stability_paddles(tmp_path, zero_worse):
    # the nominal pair holds K at 1.25625; each end of the paddle range dips in one range
    for level in ("high", "low"):
        sparameters(tmp_path / f"sp_{level}.raw", 1.0, 0.1)
    sparameters(tmp_path / "sp_high_paddle0.raw", 1.9952623149688795, 0.2 if zero_worse else 0.15)
    sparameters(tmp_path / "sp_low_paddle0.raw", 1.0, 0.1)
    sparameters(tmp_path / "sp_high_paddle30.raw", 1.0, 0.1)
    sparameters(tmp_path / "sp_low_paddle30.raw", 5.011872336272722, 0.15 if zero_worse else 0.2)
    done, figures = run(tmp_path, "stability", "--paddles", "0,30")
    check(done, figures, {"k_min": 1.25625, "k_min_paddle": 0.653125, "delta_max_paddle": 0.15}, 1e-3)
    worst = "at 0 pH in the high range, 1.995 GHz" if zero_worse else "at 30 pH in the low range, 5.012 GHz"
    assert worst in done.stdout


def test_stability_paddles_refuse(tmp_path):
    for name in ("sp_high", "sp_low", "sp_high_paddle0", "sp_low_paddle0", "sp_high_paddle30"):
        sparameters(tmp_path / f"{name}.raw", 1.0, 0.1)
    assert failed(*run(tmp_path, "stability", "--paddles", "0,30"))
    sparameters(tmp_path / "sp_low_paddle30.raw", 1.0, 0.1)
    assert failed(*run(tmp_path, "stability", "--paddles", "0,3.5"))
    assert failed(*run(tmp_path, "stability", "--paddles", "0,,30"))


# STARTUP

def ramp_record(path, rise, tau, end_scale=1.0, final=1e-3, stop=200e-6):
    time = np.linspace(0, stop, 20001)
    supply = 3.3 * np.clip(time / rise, 0, 1)
    current = final * (1 - np.exp(-np.clip(time - rise, 0, None) / tau)) * np.where(time > 0.9 * stop, end_scale, 1.0)
    write(path, time=time, **{"v(vbat)": supply, "i(vmeas_drv)": current})


def startup_folder(folder, fast_tau, slow_tau, slow_end=1.0):
    write(folder / "startup_op.raw", **{"v(vbat)": np.array([3.3]), "i(vmeas_drv)": np.array([1e-3])})
    ramp_record(folder / "startup_fast.raw", 1e-6, fast_tau)
    ramp_record(folder / "startup_slow.raw", 100e-6, slow_tau, end_scale=slow_end)
    return folder


# The 5% band is entered ln(20) tau after a ramp ends, and t95 is 5% of the rise before that end.
@pytest.mark.parametrize("fast_tau, slow_tau, slow_end, settle, error", [
    (3e-6, 1e-6, 1.0, 0.05 + math.log(20) * 3, 0.0), (1e-6, 3e-6, 1.0, 5 + math.log(20) * 3, 0.0),
    (1e-6, 1e-6, 1.1, 200 - 95, 10.0)])
def test_startup(tmp_path, fast_tau, slow_tau, slow_end, settle, error):
    done, figures = run(startup_folder(tmp_path, fast_tau, slow_tau, slow_end), "startup", "--design-ma", "1.25")
    check(done, figures, {"settle_us": settle, "end_error_pct": error, "live_ratio": 0.8}, 0.02)


def test_startup_refuses(tmp_path):
    startup_folder(tmp_path, 1e-6, 1e-6)
    write(tmp_path / "startup_op.raw", **{"i(vmeas_drv)": np.array([1e-3, 1e-3])})
    assert failed(*run(tmp_path, "startup", "--design-ma", "1"))
    (tmp_path / "startup_op.raw").unlink()
    assert failed(*run(tmp_path, "startup", "--design-ma", "1"))


# POWER-UP

def powerup_folder(folder, d3_spike, g1_spike, supply_end=3.6):
    shutil.copy(CASES / "listing.txt", folder / "listing.txt")
    time = np.linspace(0, 100e-9, 10001)
    flat = np.ones_like(time)

    def spike(base, top, at):
        return base + (top - base) * np.clip(1 - np.abs(time - at) / 1e-9, 0, None)

    write(folder / "powerup.raw", time=time, **{
        "v(vbat)": supply_end * np.clip((time - 1e-9) / 1e-9, 0, 1),
        "v(xpa.d1)": 0.5 * flat, "v(xpa.g1)": spike(0.6, g1_spike, 60e-9), "v(xpa.d2)": 1.5 * flat,
        "v(xpa.g2)": 1.7 * flat, "v(xpa.d3)": spike(2.5, d3_spike, 10e-9), "v(xpa.g3)": 3.0 * flat,
        "v(hv)": flat, "v(sub)": 0 * flat})
    return folder


# The spike on d3 sets M3's VDS (less d2's 1.5 V) and its drain-to-bulk, the one on g1 sets M1's VGS.
@pytest.mark.parametrize("d3_spike, g1_spike, peak, device, junction", [
    (5.0, 3.0, 3.5, "xpa.xcore.xm3", 5.0), (4.0, 3.4, 3.4, "xpa.xcore.xm1", 4.0)])
def test_powerup(tmp_path, d3_spike, g1_spike, peak, device, junction):
    done, figures = run(powerup_folder(tmp_path, d3_spike, g1_spike), "powerup")
    check(done, figures, {"vpeak_v": peak, "vdb_peak_v": junction}, 1e-6)
    assert f"vpeak_v from {'vds' if device.endswith('xm3') else 'vgs'} of {device}" in done.stdout


def test_powerup_refuses(tmp_path):
    powerup_folder(tmp_path, 4.0, 3.0, supply_end=0.0)
    assert failed(*run(tmp_path, "powerup"))
    powerup_folder(tmp_path, 4.0, 3.0)
    (tmp_path / "listing.txt").unlink()
    assert failed(*run(tmp_path, "powerup"))
    powerup_folder(tmp_path, 4.0, 3.0)
    (tmp_path / "powerup.raw").unlink()
    assert failed(*run(tmp_path, "powerup"))


# CORE

CORE = ["core", "--nodes", "vss,xcore.d1,xcore.d2,d3"]


def core_folder(folder, periods=22, **override):
    time = grid(periods)
    flat = np.ones_like(time)
    # Swings 0.8, 0.9 and 1.0 V, spread 0.1 / 0.9. Taken from ground, M2's would read about 1.6 V.
    vds = [0.8, 0.9 * np.exp(-1j * math.radians(40)), 1.0 * np.exp(-1j * math.radians(80))]
    d1 = wave(time, 1.0, vds[0])
    d2 = d1 + wave(time, 1.0, vds[1])
    d3 = d2 + wave(time, 1.2, vds[2])
    vectors = {"time": time, "v(vss)": 0.01 * flat, "v(g1)": wave(time, 0.9, 0.7j), "v(xcore.d1)": d1,
               "v(xcore.d2)": d2, "v(d3)": d3, "v(rfout)": wave(time, 0.0, 0.5)}
    vectors.update(override)
    write(folder / "core.raw", **{name: values for name, values in vectors.items() if values is not None})
    return folder


def test_core(tmp_path):
    done, figures = run(core_folder(tmp_path), *CORE)
    check(done, figures, {"vds_spread_pct": 0.1 / 0.9 * 100, "g1_amp_v": 0.7, "pout_dbm": DBM_HALF_VOLT,
                          "pout_change_db": 0.0}, 0.02)
    assert "0.800 0.900 1.000" in done.stdout


@pytest.mark.parametrize("damage", ["three_nodes", "missing_node", "no_raw", "short", "flat", "nan"])
def test_core_refuses(tmp_path, damage):
    folder = core_folder(tmp_path)
    args = list(CORE)
    if damage == "three_nodes":
        args[-1] = "vss,xcore.d1,d3"
    elif damage == "missing_node":
        core_folder(folder, **{"v(xcore.d2)": None})
    elif damage == "no_raw":
        (folder / "core.raw").unlink()
    elif damage == "short":
        core_folder(folder, periods=19)
    elif damage == "flat":
        time = grid(22)
        core_folder(folder, **{"v(xcore.d1)": np.zeros_like(time), "v(xcore.d2)": np.zeros_like(time),
                               "v(d3)": np.zeros_like(time)})
    else:
        time = grid(22)
        core_folder(folder, **{"v(d3)": np.where(np.arange(len(time)) == len(time) - 9, np.nan, 1.0)})
    assert failed(*run(folder, *args))


# RUGGED

RUGGED_LISTING = """     1 : pa ruggedness
   217 : n.xpa.xcore.xm1.nsg13_hv_nmos xpa.d1 xpa.g1 0 0 xpa.xcore.xm1:sg13g2_hv_nmos_psp w=1e-05
   217 : n.xpa.xcore.xm2.nsg13_hv_nmos xpa.d2 xpa.g2 xpa.d1 xpa.d1 xpa.xcore.xm2:sg13g2_hv_nmos_psp w=1e-05
   217 : n.xpa.xcore.xm3a.nsg13_hv_nmos xpa.d3 xpa.g3 xpa.d2 xpa.d2 xpa.xcore.xm3a:sg13g2_hv_nmos_psp w=1e-05
   217 : n.xpa.xcore.xm3b.nsg13_hv_nmos xpa.d2 xpa.g3 xpa.d3 xpa.d2 xpa.xcore.xm3b:sg13g2_hv_nmos_psp w=1e-05
   217 : n.xpa.xdrv.xcas.nsg13_hv_nmos xpa.drv_out xpa.vcas xpa.cs 0 xpa.xdrv.xcas:sg13g2_hv_nmos_psp w=1e-05
   340 : n.xpa.xbias.xquiet.nsg13_hv_pmos xpa.pb xpa.pb vbat vbat xpa.xbias.xquiet:sg13g2_hv_pmos_psp w=1e-06
   340 : n.xpa.xbias.xloud.nsg13_hv_pmos xpa.pu xpa.pb vbat vbat xpa.xbias.xloud:sg13g2_hv_pmos_psp w=1e-06
"""
RIVAL = "   217 : n.xpa.xbias.xrival.nsg13_hv_nmos xpa.hot xpa.gr 0 0 xpa.xbias.xrival:sg13g2_hv_nmos_psp w=1e-06\n"


def rugged_folder(folder, event_ns=10.0, record_ns=200.0, start_ns=None, tau_ns=20.0, rival_first=None, **override):
    """M3's drain-source carrier decays from 5 V to 3 V peak with tau_ns from the event. A rival
    device holds 4 V throughout, placed before or after M3 in the listing, or left out."""
    lines = RUGGED_LISTING.splitlines(keepends=True)
    if rival_first is not None:
        lines.insert(1 if rival_first else len(lines), RIVAL)
    (folder / "listing.txt").write_text("".join(lines))

    start = event_ns * 1e-9 if start_ns is None else start_ns * 1e-9
    time = start + grid(int(round((event_ns * 1e-9 + record_ns * 1e-9 - start) / PERIOD)))
    flat = np.ones_like(time)
    since = np.clip(time - event_ns * 1e-9, 0, None)
    envelope = 3 + 2 * np.exp(-since / (tau_ns * 1e-9))
    carrier = np.sin(W * time)
    vectors = {
        "time": time, "v(rfout)": 0.5 * carrier, "i(vmeas_out)": 0.5 * carrier / 50,
        "i(vmeas_pa)": 20e-3 + 5e-3 * np.sin(2 * W * time), "i(vmeas_bat)": 2e-3 * flat,
        "v(xpa.g1)": 0.6 + 0.3 * carrier, "v(xpa.d1)": 0.5 + 0.4 * (1 - carrier), "v(xpa.g2)": 1.5 * flat,
        "v(xpa.d2)": 1.0 * flat, "v(xpa.g3)": 2.0 * flat, "v(xpa.d3)": 1.0 + envelope * (1 - carrier) / 2,
        "v(xpa.drv_out)": 2.0 + 0.5 * carrier, "v(xpa.vcas)": 1.5 * flat, "v(xpa.cs)": 0.3 * flat,
        "v(vbat)": 3.6 * flat, "v(xpa.pb)": 2.6 * flat, "v(xpa.pu)": 0.8 * flat, "v(xpa.hot)": 4.0 * flat,
        "v(xpa.gr)": 0.5 * flat}
    vectors.update(override)
    write(folder / "rugged.raw", **{name: values for name, values in vectors.items() if values is not None})
    return folder


def notes_of(done):
    return [line[2:] for line in done.stdout.splitlines() if line.startswith("# ")]


def first_trough(event_ns, tau_ns):
    """M3's peak VDS at the first trough of the carrier after the event."""
    trough = (math.ceil(event_ns * 1e-9 / PERIOD - 0.75) + 0.75) * PERIOD
    return 3 + 2 * math.exp(-(trough * 1e9 - event_ns) / tau_ns)


def settle_ns(tau_ns, record_ns):
    """Time after the event when the envelope comes within 0.05 V of its value at the end, for good."""
    return tau_ns * math.log(2 / (0.05 + 2 * math.exp(-record_ns / tau_ns)))


WITHIN_PERIOD = PERIOD * 1e9 + 0.05  # the envelope is read a period at a time


def note_value(notes, device, window):
    found = [note for note in notes if note.startswith(device + " ")]
    assert len(found) == 1, notes
    return float(re.search(rf"{window} (\S+) V", found[0])[1]), re.search(rf"{window} \S+ V (\w+)", found[0])[1]


@pytest.mark.parametrize("event_ns, start_ns", [(10.0, None), (0.0, None), (10.0, 4.0)])
def test_rugged_decay(tmp_path, event_ns, start_ns):
    done, figures = run(rugged_folder(tmp_path, event_ns, start_ns=start_ns), "rugged", "--event-ns", str(event_ns))
    check(done, figures, {"peak_first_v": first_trough(event_ns, 20), "peak_settled_v": 3.0, "settled": 1.0,
                          "pout_dbm": DBM_HALF_VOLT, "idd_ma": 22.0}, 0.01)
    assert figures["settle_ns"] == pytest.approx(settle_ns(20, 200), abs=WITHIN_PERIOD)
    notes = notes_of(done)
    assert "peak_first_v from vds of xpa.xcore.xm3a" in notes and "settle_ns set by xpa.xcore.xm3a" in notes
    assert any(note.startswith("xpa.xcore.xm3a x2 d xpa.d3 g xpa.g3 s xpa.d2:") for note in notes)
    assert note_value(notes, "xpa.xcore.xm3a", "first") == (pytest.approx(figures["peak_first_v"], abs=1e-3), "vds")
    assert note_value(notes, "xpa.xcore.xm3a", "settled") == (pytest.approx(3.0, abs=1e-3), "vds")
    assert note_value(notes, "xpa.xcore.xm1", "first") == (pytest.approx(1.3, abs=1e-3), "vds")


def test_rugged_notes_skip_quiet_bias(tmp_path):
    done, _ = run(rugged_folder(tmp_path), "rugged", "--event-ns", "10")
    shown = [note.split()[0] for note in notes_of(done)[3:]]
    assert shown == ["xpa.xcore.xm1", "xpa.xcore.xm2", "xpa.xcore.xm3a", "xpa.xdrv.xcas", "xpa.xbias.xloud"]
    assert "xpa.xbias.xloud d xpa.pu g xpa.pb s vbat: first 2.800 V vds, settled 2.800 V vds" in notes_of(done)


@pytest.mark.parametrize("rival_first", [True, False])
def test_rugged_picks_each_window_worst(tmp_path, rival_first):
    done, figures = run(rugged_folder(tmp_path, rival_first=rival_first), "rugged", "--event-ns", "10")
    check(done, figures, {"peak_first_v": first_trough(10, 20), "peak_settled_v": 4.0}, 0.01)
    assert figures["settle_ns"] == pytest.approx(settle_ns(20, 200), abs=WITHIN_PERIOD)
    notes = notes_of(done)
    assert "peak_first_v from vds of xpa.xcore.xm3a" in notes and "peak_settled_v from vds of xpa.xbias.xrival" in notes


def test_rugged_slower_decay_settles_later(tmp_path):
    done, figures = run(rugged_folder(tmp_path, tau_ns=40.0, record_ns=300.0), "rugged", "--event-ns", "10")
    check(done, figures, {"peak_first_v": first_trough(10, 40), "peak_settled_v": 3.0, "settled": 1.0}, 0.01)
    assert figures["settle_ns"] == pytest.approx(settle_ns(40, 300), abs=WITHIN_PERIOD)


# With tau 100 ns the envelope drifts under 0.05 V over the last 20 ns of 200, and with tau 40 ns
# the band is entered 147 ns after the event, past half of the run.
@pytest.mark.parametrize("tau_ns", [100.0, 40.0])
def test_rugged_unsettled_run_says_so(tmp_path, tau_ns):
    done, figures = run(rugged_folder(tmp_path, tau_ns=tau_ns), "rugged", "--event-ns", "10")
    check(done, figures, {"peak_first_v": first_trough(10, tau_ns), "settle_ns": 200.0, "settled": 0.0}, 0.01)
    assert figures["peak_settled_v"] == pytest.approx(3 + 2 * math.exp(-196 / tau_ns), abs=0.01)
    assert any(note.startswith("settle_ns: not settled within the run, xpa.xcore.xm3a leaves its band")
               for note in notes_of(done))


@pytest.mark.parametrize("damage", ["no_raw", "no_listing", "truncated", "missing_node", "no_meter", "reversed_meter",
                                    "nan", "event_late", "event_early", "overlap", "periods", "first_negative"])
def test_rugged_refuses(tmp_path, damage):
    folder = rugged_folder(tmp_path)
    args = ["rugged", "--event-ns", "10"]
    time = (folder / "rugged.raw").exists() and read_raw_time(folder)
    if damage == "no_raw":
        (folder / "rugged.raw").unlink()
    elif damage == "no_listing":
        (folder / "listing.txt").unlink()
    elif damage == "truncated":
        (folder / "rugged.raw").write_bytes((folder / "rugged.raw").read_bytes()[:-100])
    elif damage == "missing_node":
        rugged_folder(folder, **{"v(xpa.vcas)": None})
    elif damage == "no_meter":
        rugged_folder(folder, **{"i(vmeas_out)": None})
    elif damage == "reversed_meter":
        rugged_folder(folder, **{"i(vmeas_out)": -0.01 * np.sin(W * time)})
    elif damage == "nan":
        rugged_folder(folder, **{"v(xpa.d3)": np.where(np.arange(len(time)) == 50, np.nan, 1.0)})
    elif damage == "event_late":
        args[-1] = "195"
    elif damage == "event_early":
        args[-1] = "5"
    elif damage == "overlap":
        rugged_folder(folder, record_ns=22.0)
    elif damage == "periods":
        args += ["--periods", "0"]
    else:
        args += ["--first-ns", "-1"]
    assert failed(*run(folder, *args))


def read_raw_time(folder):
    from measure.raw import read_raw
    return read_raw(folder / "rugged.raw").vector("time")


def test_saves_lists_every_terminal(tmp_path):
    (tmp_path / "listing.txt").write_text(RUGGED_LISTING)
    done = subprocess.run([sys.executable, "-m", "measure.saves", "listing.txt", "saves.txt"], cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "saves.txt").read_text().split() == [
        f"v({node})" for node in ("xpa.d1", "xpa.g1", "xpa.d2", "xpa.g2", "xpa.d3", "xpa.g3", "xpa.drv_out",
                                  "xpa.vcas", "xpa.cs", "xpa.pb", "vbat", "xpa.pu")]
    # A sensor in an n-well of its own: the well is a bulk net that no other terminal names.
    (tmp_path / "listing.txt").write_text(
        "     1 : pa sensor\n"
        "   340 : n.xpa.xcore.xs3.nsg13_hv_pmos xpa.sns xpa.t2 xpa.t3 xpa.nw3 xpa.xcore.xs3:sg13g2_hv_pmos_psp w=8e-06\n")
    done = subprocess.run([sys.executable, "-m", "measure.saves", "listing.txt", "saves.txt"], cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "saves.txt").read_text().split() == ["v(xpa.sns)", "v(xpa.t2)", "v(xpa.t3)", "v(xpa.nw3)"]
    (tmp_path / "listing.txt").write_text("     1 : pa ruggedness\n")
    done = subprocess.run([sys.executable, "-m", "measure.saves", "listing.txt", "saves.txt"], cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, check=False)
    assert done.returncode != 0 and "no MOS devices" in done.stderr
