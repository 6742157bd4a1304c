import numpy as np
import pytest

from measure import MeasureError
from model.check import transistor_points
from model.report import figures, summary


def sweep_table(gain_db, phase_deg=None):
    pin = np.arange(-30, 6.01, 0.25)
    gain = np.asarray(gain_db(pin), float)
    phase = np.zeros(len(pin)) if phase_deg is None else phase_deg(pin)
    return {"pin_dbm": pin, "pout_dbm": pin + gain, "gain_db": gain, "phase_deg": phase,
            "istack_ma": np.full(len(pin), 10.0), "idrv_ma": np.full(len(pin), 3.0),
            "eff_pct": np.linspace(1, 30, len(pin)), "overdrive": np.zeros(len(pin))}


# SWEEP SUMMARY

def test_summary_of_a_compressing_sweep():
    row = summary(sweep_table(lambda pin: 15 - 0.1 * np.clip(pin + 10, 0, None), lambda pin: 0.2 * (pin + 30)))
    assert row["gain_db"] == 15
    assert row["p1db_in_dbm"] == pytest.approx(0.0, abs=1e-9)
    assert row["p1db_out_dbm"] == pytest.approx(14.0, abs=1e-9)
    assert row["ampm_deg"] == pytest.approx(6.0, abs=1e-9)
    assert row["pout0_dbm"] == pytest.approx(14.0, abs=1e-9)
    assert row["pmax_dbm"] == pytest.approx(6 + 15 - 1.6, abs=1e-9)
    assert np.isnan(row["overdrive_from_dbm"])


def test_summary_of_a_sweep_that_never_compresses():
    row = summary(sweep_table(lambda pin: 5 + 0.05 * (pin + 30)))
    assert np.isinf(row["p1db_in_dbm"]) and np.isinf(row["ampm_deg"])


def test_summary_reports_where_the_fit_ends():
    table = sweep_table(lambda pin: np.full(len(pin), 10.0))
    table["overdrive"][table["pin_dbm"] >= 4.5] = 1
    assert summary(table)["overdrive_from_dbm"] == 4.5


def test_figures_read_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("netlist: extracted stack_core\n# a note = 3\npout_model_dbm = 12.9631\nerror_db = 0.17\n")
    assert figures(log) == {"pout_model_dbm": 12.9631, "error_db": 0.17}


# TRANSISTOR POINTS

def sweep_run(tmp_path, name, text):
    folder = tmp_path / "spec" / "sweep" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_transistor_points_by_input_power(tmp_path):
    sweep_run(tmp_path, "tt_pin_dbm_2.0", "pout_dbm = 13.4\neff_pct = 32.1\n")
    sweep_run(tmp_path, "tt_pin_dbm_-10.0", "pout_dbm = 7.9\neff_pct = 19.0\n")
    assert transistor_points(tmp_path) == {-10.0: (7.9, 19.0), 2.0: (13.4, 32.1)}


def test_transistor_point_without_power_fails(tmp_path):
    sweep_run(tmp_path, "tt_pin_dbm_0.0", "eff_pct = 31.7\n")
    with pytest.raises(MeasureError):
        transistor_points(tmp_path)


def test_no_transistor_points_fails(tmp_path):
    with pytest.raises(MeasureError):
        transistor_points(tmp_path)
