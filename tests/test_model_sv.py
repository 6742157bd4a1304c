import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases" / "model_sv"
KNOWN = CASES / "known.txt"
HEADER = "# pin_dbm pout_dbm gain_db phase_deg istack_ma idrv_ma eff_pct overdrive"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    directory = tmp_path_factory.mktemp("model_sv")
    for top in ("pa_model_tb", "pa_sweep"):
        result = subprocess.run(
            ["iverilog", "-g2012", "-s", top, "-o", str(directory / top),
             str(MODEL / "pa_model.sv"), str(MODEL / f"{top}.sv")],
            capture_output=True, text=True, check=False)
        assert result.returncode == 0, result.stderr
    return directory


def run(build, top, *plusargs):
    return subprocess.run(["vvp", "-n", str(build / top), *plusargs],
                          capture_output=True, text=True, check=False, timeout=120)


# REFERENCE EQUATIONS

def read_coefficients(path):
    stages, supplies = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "vbat":
            vbat = float(fields[1])
            continue
        numbers = [float(field) for field in fields[2:]]
        xmax, count = numbers[0], int(numbers[1])
        if fields[0] == "stage":
            am = numbers[2:2 + count]
            pm = numbers[3 + count:]
            stages[fields[1]] = (xmax, am, pm)
        else:
            supplies[fields[1]] = (xmax, numbers[2:])
    return vbat, stages, supplies


def reference_point(coefficients, pin_dbm, high):
    vbat, stages, supplies = coefficients
    beyond = []

    def unit(x, xmax):
        beyond.append(x > xmax)
        return min(x, xmax) / xmax

    def stage(name, x):
        xmax, am, pm = stages[name]
        u = unit(x, xmax)
        return (sum(c * u ** (2 * i + 1) for i, c in enumerate(am)),
                sum(p * u ** i for i, p in enumerate(pm)))

    def supply(name, x):
        xmax, k = supplies[name]
        u = unit(x, xmax)
        return sum(c * u ** i for i, c in enumerate(k))

    a_in = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    a_g1, phi_drv = stage("drv_high" if high else "drv_low", a_in)
    a_d1, phi_1 = stage("stage1", a_g1)
    a_d2, phi_2 = stage("stage2", a_d1)
    a_d3, phi_3 = stage("stage3", a_d2)
    a_out, phi_match = stage("match", a_d3)
    idrv = supply("idrv_high" if high else "idrv_low", a_in)
    istack = supply("istack", a_g1)

    pout_w = a_out ** 2 / (2 * 50)
    pout_dbm = 10 * math.log10(pout_w / 1e-3)
    eff_pct = 100 * pout_w / (vbat * istack * 1e-3)
    phase = phi_drv + phi_1 + phi_2 + phi_3 + phi_match
    return [pin_dbm, pout_dbm, pout_dbm - pin_dbm, phase, istack, idrv, eff_pct, int(any(beyond))]


def table(stdout):
    lines = stdout.splitlines()
    assert lines[0] == HEADER
    rows = []
    for line in lines[1:]:
        fields = line.split()
        assert fields[0] == "point" and len(fields) == 9, line
        rows.append([float(field) for field in fields[1:8]] + [int(fields[8])])
    return rows


# TESTBENCH

def test_testbench_passes_on_known_coefficients(build):
    result = run(build, "pa_model_tb", f"+coeffs={KNOWN}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pa_model_tb: PASS" in result.stdout


@pytest.mark.parametrize("old, new", [
    ("stage match 0.7 1 2 1", "stage match 0.7 1 4 1"),                 # factor of 2
    ("2 178 -6", "2 178 6"),                                             # AM-PM sign
    ("8 -2 0.5 -0.25", "8 -2 -0.25 0.5"),                                # c5 and c7 swapped
    ("4 -150 10 -6 2", "4 -150 -6 10 2"),                                # p1 and p2 swapped
    ("supply idrv_low 0.5 1 1.5", "supply idrv_low 0.5 1 3"),             # factor of 2
])
def test_testbench_catches_changed_coefficients(build, tmp_path, old, new):
    text = KNOWN.read_text()
    assert text.count(old) == 1
    changed = tmp_path / "changed.txt"
    changed.write_text(text.replace(old, new))
    result = run(build, "pa_model_tb", f"+coeffs={changed}")
    assert result.returncode != 0
    assert "pa_model_tb:" in result.stdout and "PASS" not in result.stdout


# BROKEN COEFFICIENT FILES

@pytest.mark.parametrize("name, message", [
    ("wrong_count.txt", "too few numbers"),
    ("count_5.txt", "count '5' is not 1 to 4"),
    ("trailing_number.txt", "more numbers than the counts give"),
    ("nan.txt", "'nan' is not finite"),
    ("inf.txt", "'-inf' is not finite"),
    ("garbled_number.txt", "'-0.5abc' is not a number"),
    ("misordered.txt", "expected record 'stage stage2', found 'stage stage3'"),
    ("missing_record.txt", "record 'supply istack' is missing"),
    ("xmax_zero.txt", "xmax must be above zero"),
    ("vbat_negative.txt", "vbat must be above zero"),
    ("no_such_file.txt", "cannot open"),
])
def test_broken_coefficients_stop_the_sweep(build, name, message):
    result = run(build, "pa_sweep", f"+coeffs={CASES / name}")
    assert result.returncode != 0
    assert message in result.stdout
    assert "point" not in result.stdout


def test_sweep_refuses_bad_settings(build):
    assert run(build, "pa_sweep").returncode != 0
    assert run(build, "pa_sweep", f"+coeffs={KNOWN}", "+from=abc").returncode != 0
    assert run(build, "pa_sweep", f"+coeffs={KNOWN}", "+range=mid").returncode != 0


# SWEEP

def test_sweep_matches_equations(build):
    result = run(build, "pa_sweep", f"+coeffs={KNOWN}")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = table(result.stdout)
    assert len(rows) == 73
    assert rows[0][0] == -30.0 and rows[-1][0] == 6.0

    coefficients = read_coefficients(KNOWN)
    for row in rows:
        expected = reference_point(coefficients, row[0], high=True)
        assert row[:7] == pytest.approx(expected[:7], rel=0, abs=2e-6), row
        assert row[7] == expected[7], row
    assert rows[0][7] == 0 and rows[-1][7] == 1


@pytest.mark.parametrize("to", ["0.3", "0.35"])
def test_sweep_ends_on_the_grid(build, to):
    # 0.3 / 0.1 is 2.9999999999999996 in double precision
    result = run(build, "pa_sweep", f"+coeffs={KNOWN}", "+from=0", f"+to={to}", "+step=0.1")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = table(result.stdout)
    assert [row[0] for row in rows] == [0.0, 0.1, 0.2, 0.3]


def test_floating_range_reads_low(build):
    args = (f"+coeffs={KNOWN}", "+from=-10", "+to=0", "+step=1")
    low = run(build, "pa_sweep", *args, "+range=low")
    floating = run(build, "pa_sweep", *args, "+range=float")
    high = run(build, "pa_sweep", *args, "+range=high")
    assert low.returncode == floating.returncode == high.returncode == 0
    assert floating.stdout == low.stdout != high.stdout

    coefficients = read_coefficients(KNOWN)
    row = table(low.stdout)[-1]
    assert row[:7] == pytest.approx(reference_point(coefficients, 0.0, high=False)[:7], rel=0, abs=2e-6)


def test_unknown_range(build):
    result = run(build, "pa_sweep", f"+coeffs={KNOWN}", "+range=unknown")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["unknown known=0"]
