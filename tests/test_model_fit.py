import math
import os

import numpy as np
import pytest

from measure import MeasureError
from measure.signal import F0, PERIOD
from model import fit
from model.bench import SPICE_ERROR, netlist_source, read_sweep, zero_dbm_step

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_fit")


# AM-AM

def test_odd_polynomial_recovered():
    x = np.geomspace(0.02, 1.4, 18)
    u = x / 1.4
    known = np.array([2.5, -0.9, 0.3, -0.05])
    y = known[0] * u + known[1] * u**3 + known[2] * u**5 + known[3] * u**7
    xmax, coefficients = fit.fit_am(x, y)
    assert xmax == 1.4
    assert coefficients == pytest.approx(known, rel=1e-9, abs=0)
    assert fit.am(x, xmax, coefficients) == pytest.approx(y, rel=1e-12, abs=0)


def test_am_holds_beyond_fitted_range():
    coefficients = np.array([2.0, -0.5, 0.0, 0.0])
    assert fit.am([3.0], 1.5, coefficients)[0] == pytest.approx(1.5, abs=0)


def test_am_refuses_too_few_points():
    with pytest.raises(MeasureError):
        fit.fit_am([0.1, 0.2, 0.3, 0.4], [0.2, 0.4, 0.6, 0.8])


# AM-PM

def test_phase_lead_is_positive():
    x = np.linspace(0.1, 1.0, 10)
    vin = x * np.exp(0.3j)
    lead = np.radians(2.0 + 5.0 * x)
    _, _, phase = fit.stage_curve(vin, 2 * x * np.exp(1j * (0.3 + lead)))
    assert phase == pytest.approx(2.0 + 5.0 * x, abs=1e-9)

    stage = fit.Stage("stage1", x, 2 * x, phase)
    assert stage.pm == pytest.approx([2.0, 5.0, 0.0, 0.0], abs=1e-9)


def test_phase_unwrapped_across_180_degrees():
    x = np.linspace(0.1, 1.0, 10)
    turn = np.radians(170 + 20 * x)
    _, _, phase = fit.stage_curve(x, x * np.exp(1j * turn))
    assert phase[-1] - phase[0] == pytest.approx(18.0, abs=1e-9)


# COMPRESSION AND AM-PM FIGURES

def rapp(x, saturation, smoothness):
    return x / (1 + (x / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def test_compression_point_of_known_curve():
    pin = np.arange(-30, 6.01, 0.25)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    gain = 20 * np.log10(rapp(amplitude, 0.5, 2) / amplitude) + 12
    exact = 20 * math.log10(0.5 * (10 ** (2 / 10) - 1) ** (1 / 4) / math.sqrt(8 * 50 * 1e-3))
    assert fit.compression_point(pin, gain) == pytest.approx(exact, abs=0.1)


def test_compression_never_reached_fails():
    pin = np.arange(-30, 0.01, 1.0)
    with pytest.raises(MeasureError):
        fit.compression_point(pin, np.full(len(pin), 20.0) - 0.01 * (pin + 30))


def test_ampm_takes_the_larger_departure_either_way():
    pin = np.arange(-10, 5.01, 1.0)
    rising = 0.5 * (pin + 10)
    assert fit.ampm_deg(pin, rising, 2.0) == pytest.approx(6.0, abs=1e-12)
    assert fit.ampm_deg(pin, -rising, 2.0) == pytest.approx(6.0, abs=1e-12)
    dip = np.where(pin < 0, -3.0, 1.0) * (pin != -10)
    assert fit.ampm_deg(pin, dip, 4.0) == pytest.approx(3.0, abs=1e-12)
    with pytest.raises(MeasureError):
        fit.ampm_deg(pin, rising, 9.0)


# STEPPED RECORDS

def stepped_record(levels, hold=8e-9, step=2e-12):
    time = np.arange(0, hold * len(levels) + step / 2, step)
    # each level changes 0.1 ns after its step ends, as the PWL ramps do
    envelope = np.array(levels)[np.clip(((time - 1e-10) / hold).astype(int), 0, len(levels) - 1)]
    steps = [(k * hold, (k + 1) * hold, level) for k, level in enumerate(levels)]
    return time, envelope * np.cos(2 * math.pi * F0 * time + 0.4), steps


def test_step_phasors_read_each_level():
    time, values, steps = stepped_record([0.1, 0.5, 1.0])
    phasors, change = fit.step_phasors(time, values, steps)
    assert np.abs(phasors) == pytest.approx([0.1, 0.5, 1.0], rel=1e-3)
    assert np.angle(phasors) == pytest.approx([0.4] * 3, abs=3e-3)
    assert np.abs(change) == pytest.approx([0, 0, 0], abs=1e-3)


def test_largest_change_keeps_its_sign_in_either_order():
    assert fit.largest([0.01, -0.04, 0.03]) == -0.04
    assert fit.largest([0.03, -0.04, 0.01]) == -0.04
    assert fit.largest([-0.01, 0.05, -0.02]) == 0.05
    with pytest.raises(MeasureError):
        fit.largest([0.01, np.inf])


def test_record_short_of_the_steps_fails():
    time, values, steps = stepped_record([0.1, 0.5, 1.0])
    keep = time < steps[-1][1] - 2 * PERIOD
    with pytest.raises(MeasureError):
        fit.step_phasors(time[keep], values[keep], steps)


def test_record_with_nan_fails():
    time, values, steps = stepped_record([0.1, 0.5])
    values[100] = np.nan
    with pytest.raises(MeasureError):
        fit.step_phasors(time, values, steps)


def test_steps_table_read():
    steps = fit.read_steps(os.path.join(CASES, "steps.inc"))
    assert np.ravel(steps) == pytest.approx([0, 24e-9, 0.1, 24.2e-9, 32e-9, 1.0, 32.2e-9, 40e-9, 1.122018])


@pytest.mark.parametrize("name", ["steps_odd.inc", "steps_missing.inc", "steps_garbled.inc", "steps_backwards.inc"])
def test_bad_steps_table_fails(name):
    with pytest.raises(MeasureError):
        fit.read_steps(os.path.join(CASES, name))


# COEFFICIENT FILE AND SWEEP TABLE

def test_coefficient_file_refuses_nan(tmp_path):
    x = np.geomspace(0.02, 1.0, 8)
    good = fit.Stage("drv_high", x, 2 * x, np.zeros(8))
    stages = [good] + [fit.Stage(name, x, 2 * x, np.zeros(8)) for name in fit.STAGES[1:]]
    supplies = [fit.Supply(name, x, np.ones(8), 1.0) for name in fit.SUPPLIES]
    fit.write_coefficients(tmp_path / "good.txt", 3.3, stages, supplies, "test")
    assert (tmp_path / "good.txt").read_text().splitlines()[1] == "vbat 3.3"

    stages[2].am[1] = np.nan
    with pytest.raises(MeasureError):
        fit.write_coefficients(tmp_path / "bad.txt", 3.3, stages, supplies, "test")


def test_sweep_table_read():
    table = read_sweep(os.path.join(CASES, "sweep.txt"))
    assert table["pin_dbm"] == pytest.approx([-1.0, 0.0])
    assert table["pout_dbm"][1] == pytest.approx(12.5)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_short.txt", "sweep_empty.txt"])
def test_bad_sweep_table_fails(name):
    with pytest.raises(MeasureError):
        read_sweep(os.path.join(CASES, name))


# BENCH HELPERS

def test_netlist_named_from_its_comments(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench model\n* stack_core, extracted by the project\n* stack_core\n"
                     ".subckt stack_core g1 d3 vbat vg1 vss\n.ends\n* pa_driver\n")
    assert netlist_source(cells) == "extracted stack_core"
    cells.write_text("* The cells of bench model\n* pa_driver\n.subckt pa_driver a b\n.ends\n")
    assert netlist_source(cells) == "schematic only"


def test_zero_dbm_step_found():
    steps = [(0, 1, 0.1), (1, 2, 1.0), (2, 3, 1.12)]
    assert zero_dbm_step(steps) == 1
    with pytest.raises(MeasureError):
        zero_dbm_step([(0, 1, 0.1), (1, 2, 1.12)])


@pytest.mark.parametrize("line", ["Error: unknown subckt: xfoo", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "run simulation(s) aborted", "ERROR: no such vector v(g1)"])
def test_spice_failure_lines_recognised(line):
    assert SPICE_ERROR.search(line)


def test_spice_figures_not_taken_for_errors():
    assert not SPICE_ERROR.search("error_db = 0.12")
