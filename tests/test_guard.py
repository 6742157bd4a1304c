import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.guard import Level, NoMargin, equilibrium, phase_margin, read_level  # noqa: E402
from measure.raw import write_raw  # noqa: E402
from measure.signal import PERIOD  # noqa: E402


# PHASE MARGIN
# An integrator with one more pole: T = wu / (s (1 + s/p)). With p = wu the crossover is at
# wu * sqrt((sqrt(5) - 1) / 2) and the margin is 90 degrees less atan of that over p, 51.83 degrees.

def integrator(frequency, unity_hz, pole_hz, sign=1.0):
    s = 2j * math.pi * np.asarray(frequency)
    return sign * (2 * math.pi * unity_hz) / (s * (1 + s / (2 * math.pi * pole_hz)))


FREQUENCY = np.logspace(3, 9, 241)


def test_margin_of_two_poles():
    margin, crossing = phase_margin(FREQUENCY, integrator(FREQUENCY, 1e6, 1e6))
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.2)
    assert crossing == pytest.approx(1e6 * ratio, rel=0.01)


def test_margin_follows_the_pole():
    wide, _ = phase_margin(FREQUENCY, integrator(FREQUENCY, 1e6, 10e6))
    narrow, _ = phase_margin(FREQUENCY, integrator(FREQUENCY, 1e6, 0.5e6))
    assert wide == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.5)
    assert narrow < 40 < wide


def test_margin_refuses_positive_feedback():
    with pytest.raises(NoMargin):
        phase_margin(FREQUENCY, integrator(FREQUENCY, 1e6, 1e9, sign=-1.0))


@pytest.mark.parametrize("damage", ["under_one", "never_crosses", "falling", "single"])
def test_margin_refuses(damage):
    loop = integrator(FREQUENCY, 1e6, 1e6)
    frequency = FREQUENCY
    if damage == "under_one":
        loop = loop * 1e-9
    elif damage == "never_crosses":
        loop = loop * 1e9
    elif damage == "falling":
        frequency = frequency[::-1]
    else:
        frequency, loop = frequency[:1], loop[:1]
    with pytest.raises(MeasureError):
        phase_margin(frequency, loop)


# EQUILIBRIUM
# The threshold is 2 uA. The driver's gate falls 0.1 V per volt of det, and the sensed current rises
# 5 uA per volt of gate from 2.5 uA at 0.8 V of det, so the loop settles at 1.8 V of det with the
# detector's gain 5 uA/V.

def levels(order=1, threshold=2e-6):
    out = []
    for vdet in (0.8, 1.2, 1.6, 2.0)[::order]:
        gate = 0.9 - 0.1 * vdet
        out.append(Level(vdet, 2.5e-6 + 5e-6 * (gate - 0.82), threshold, gate))
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_equilibrium(order):
    vdet, sensed, gain = equilibrium(levels(order))
    assert vdet == pytest.approx(1.8, abs=1e-9)
    assert sensed == pytest.approx(2e-6, rel=1e-6)
    assert gain == pytest.approx(5e-6, rel=1e-6)


def test_spare_current():
    level = Level(1.0, 3e-6, 2e-6, 0.8)
    assert level.spare_a == pytest.approx(-1e-6)


def test_loop_that_never_trips_cannot_be_placed():
    assert equilibrium(levels(threshold=3e-6)) is None


@pytest.mark.parametrize("order", [1, -1])
def test_loop_at_its_steering_limit_takes_the_lowest_level(order):
    vdet, sensed, gain = equilibrium(levels(order, threshold=1e-6))
    assert vdet == 0.8
    assert sensed == pytest.approx(2.5e-6, rel=1e-6)
    assert gain == pytest.approx(5e-6, rel=1e-6)


def test_equilibrium_refuses_one_level():
    with pytest.raises(MeasureError):
        equilibrium(levels()[:1])


def test_equilibrium_refuses_a_fixed_gate():
    held = [Level(level.vdet, level.sensed_a + 1e-6 * index, level.threshold_a, 0.9)
            for index, level in enumerate(levels(threshold=1e-6))]
    with pytest.raises(MeasureError):
        equilibrium(held)


# DETECTOR RECORD
# vsns takes 3 uA, of which 1 uA is xcg's, so the sensors give 2 uA against a 0.5 uA threshold.

def record(path, drop=()):
    time = np.arange(0, 25 * PERIOD, PERIOD / 40)
    ripple = np.sin(2 * math.pi * time / PERIOD)
    vectors = {"time": time, "i(vsns)": 3e-6 + 1e-6 * ripple,
               "i(@n.xpa.xguard.xcg.nsg13_hv_nmos[ids])": 1e-6 + 1e-7 * ripple,
               "i(@n.xpa.xbias.xprepc.nsg13_hv_pmos[ids])": np.full_like(time, -0.5e-6),
               "v(xpa.xdrv.gb)": 0.85 + 0.01 * ripple}
    for name in drop:
        del vectors[name]
    write_raw(path, list(vectors), list(vectors.values()))


def test_read_level(tmp_path):
    record(tmp_path / "rf.raw")
    level = read_level(tmp_path / "rf.raw", 0.45)
    assert level.sensed_a == pytest.approx(2e-6, rel=1e-3)
    assert level.threshold_a == pytest.approx(0.5e-6, rel=1e-3)
    assert level.spare_a == pytest.approx(-1.5e-6, rel=1e-3)
    assert level.gate_v == pytest.approx(0.85, rel=1e-4)


@pytest.mark.parametrize("drop", ["i(vsns)", "v(xpa.xdrv.gb)", "i(@n.xpa.xguard.xcg.nsg13_hv_nmos[ids])"])
def test_read_level_refuses(tmp_path, drop):
    record(tmp_path / "rf.raw", drop=(drop,))
    with pytest.raises(MeasureError):
        read_level(tmp_path / "rf.raw", 0.45)


def test_read_level_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_level(tmp_path / "absent.raw", 0.45)


# TRIP FIGURE

def trip(folder, env=None):
    import os
    import subprocess
    env = dict(os.environ, SIGNOFF_DIR=str(folder)) if env is None else env
    return subprocess.run([sys.executable, "-m", "measure.guard", "trip"], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)


def test_trip_ratio(tmp_path):
    record(tmp_path / "guard_rf.raw")
    done = trip(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "trip_ratio = 4.0000" in done.stdout


@pytest.mark.parametrize("damage", ["missing", "no_threshold_vector", "no_folder"])
def test_trip_refuses(tmp_path, damage):
    import os
    env = None
    if damage == "missing":
        pass
    elif damage == "no_threshold_vector":
        record(tmp_path / "guard_rf.raw", drop=("i(@n.xpa.xbias.xprepc.nsg13_hv_pmos[ids])",))
    else:
        record(tmp_path / "guard_rf.raw")
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = trip(tmp_path, env)
    assert done.returncode != 0 and "trip_ratio" not in done.stdout
