import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stack_caps"
sys.path.insert(0, str(ROOT / "design"))

import stack_caps as sc  # noqa: E402

R_OPT = 100.0 / 3
STACKED = dict(gm=45e-3, cgs=430e-15, cgd=130e-15)
BODY = dict(gmb=9e-3, gds=1.5e-3, csb=180e-15, cdb=160e-15)
REFERENCE_EXAMPLE = dict(gm=0.6, cgs=450e-15, cgd=50e-15)   # stacked-PA article of the stack design note, figures 3 and 4


def close(expected, rel):
    # pytest.approx adds an absolute 1e-12 by default, which would pass any capacitance in farads
    return pytest.approx(expected, rel=rel, abs=0)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "design" / "stack_caps.py"), *map(str, args)],
                          capture_output=True, text=True, check=False)


# LIMITS IN FREQUENCY
@pytest.mark.parametrize("device, r_opt, n", [(STACKED, R_OPT, 2), (STACKED, R_OPT, 3),
                                              (REFERENCE_EXAMPLE, 5.0, 2), (REFERENCE_EXAMPLE, 10.0, 4)])
def test_published_rule_spans_low_and_high_limits(device, r_opt, n):
    low = sc.low_frequency_rule(r_opt=r_opt, n=n, **device)
    high = sc.high_frequency_bound(device["gm"], device["cgs"], r_opt, n)
    assert sc.published_rule(r_opt=r_opt, n=n, f=1e6, **device) == close(low, 1e-3)
    assert sc.published_rule(r_opt=r_opt, n=n, f=1e13, **device) == close(high, 1e-2)

    sweep = [sc.published_rule(r_opt=r_opt, n=n, f=f, **device) for f in (1e8, 1e9, 1e10, 1e11, 1e12)]
    assert all(low <= c <= high for c in sweep)
    assert sweep == sorted(sweep)


@pytest.mark.parametrize("f", [1e6, 2.45e9, 2e10, 3e11])
@pytest.mark.parametrize("n", [2, 3])
def test_closed_form_matches_root_solve(f, n):
    assert sc.published_rule(r_opt=R_OPT, n=n, f=f, **STACKED) == close(
        sc.solve_gate_cap(f, R_OPT, n, **STACKED), rel=1e-6)


# HAND-WORKED CASES
def test_zero_cgd_gives_divider_rule():
    # Cgd = 0 leaves the gate a divider, Re{Y} = gm*C/(C + Cgs) at every f.
    # n = 3: 1/(2*Ropt) = 15 mS, so C/(C + Cgs) = 1/3 and C = Cgs/2 = 215 fF.
    device = dict(STACKED, cgd=0.0)
    assert sc.published_rule(r_opt=R_OPT, n=3, f=2.45e9, **device) == close(215e-15, 1e-2)
    assert sc.solve_gate_cap(2.45e9, R_OPT, 3, **device) == close(215e-15, 1e-2)


def test_zero_cgd_with_gmb_only():
    # Same divider plus the back gate: Re{Y} = gm*C/(C + Cgs) + gmb, and neither Csb (across the
    # port) nor Cdb (drain cut off from gate and source) enters. 45 mS*C/(C + Cgs) = 15 - 9 = 6 mS
    # gives C/(C + Cgs) = 2/15, so C = 2*Cgs/13 = 66.15 fF.
    c = sc.solve_gate_cap(2.45e9, R_OPT, 3, gm=45e-3, cgs=430e-15, cgd=0.0,
                          gmb=9e-3, csb=180e-15, cdb=160e-15)
    assert c == close(66.15e-15, 1e-2)


def test_nodal_model_matches_equation_4():
    # C = 400 fF, G = 10 mS, f = 10 GHz (w = 6.2832e10), units 1e-15:
    # a = (C + Cgd)*G = 5.300, b = w*Cgd*C = 3.267, c = (Cgs + C + Cgd)*G + gm*Cgd = 15.45,
    # d = w*Cgd*(Cgs + C) = 6.780, w*Cgs = 27.02 mS.
    # Re{Y} = (45m*(81.89 + 22.15) + 27.02m*(35.93 - 50.48)) / (238.7 + 45.96) = 15.07 mS.
    y = sc.input_admittance(400e-15, 1e10, g_load=10e-3, **STACKED)
    assert y.real == close(15.07e-3, 1e-2)

    # Csb hangs across the port: j*w*Csb = j*11.31 mS for 180 fF
    step = sc.input_admittance(400e-15, 1e10, g_load=10e-3, csb=180e-15, **STACKED) - y
    assert step.imag == close(11.31e-3, 1e-2)
    assert abs(step.real) < 1e-9


# BODY TERMS
@pytest.mark.parametrize("f", [1e8, 2.45e9, 5e10])
@pytest.mark.parametrize("n", [2, 3])
def test_body_rule_without_body_terms_is_published_rule(f, n):
    zero = dict(gmb=0.0, gds=0.0, csb=0.0, cdb=0.0)
    assert sc.solve_gate_cap(f, R_OPT, n, **STACKED, **zero) == close(
        sc.published_rule(r_opt=R_OPT, n=n, f=f, **STACKED), rel=1e-6)


@pytest.mark.parametrize("n", [2, 3])
def test_body_terms_move_capacitor_as_expected(n):
    # gmb: the back gate sees the whole source swing, undivided by C, so Re{Y} rises and C must fall.
    # gds: the drain swings in phase and n/(n-1) times as far, so gds feeds current back into the
    # source, Re{Y} falls and C must rise. Csb sits across the port and adds only susceptance.
    published = sc.published_rule(r_opt=R_OPT, n=n, f=2.45e9, **STACKED)
    assert sc.solve_gate_cap(2.45e9, R_OPT, n, gmb=9e-3, **STACKED) < 0.7 * published
    assert sc.solve_gate_cap(2.45e9, R_OPT, n, gds=1.5e-3, **STACKED) > 1.05 * published
    assert sc.solve_gate_cap(2.45e9, R_OPT, n, csb=180e-15, **STACKED) == close(published, 1e-6)
    assert sc.solve_gate_cap(2.45e9, R_OPT, n, **STACKED, **BODY) < 0.7 * published


# BAD INPUTS
@pytest.mark.parametrize("call", [
    lambda: sc.low_frequency_rule(45e-3, -430e-15, 130e-15, R_OPT, 3),
    lambda: sc.published_rule(45e-3, 430e-15, -130e-15, R_OPT, 3, 2.45e9),
    lambda: sc.published_rule(27e-3, 430e-15, 130e-15, R_OPT, 2, 2.45e9),
    lambda: sc.high_frequency_bound(0.5, 430e-15, 2.0, 2),   # gm*Ropt*(n-1) exactly 1
    lambda: sc.published_rule(45e-3, 430e-15, 130e-15, R_OPT, 3, 0.0),
    lambda: sc.solve_gate_cap(2.45e9, R_OPT, 3, 45e-3, float("nan"), 130e-15),
    lambda: sc.solve_gate_cap(2.45e9, R_OPT, 3, 45e-3, 430e-15, 130e-15, gmb=30e-3, **{
        k: v for k, v in BODY.items() if k != "gmb"}),
    lambda: sc.transit_frequency(0.0, 430e-15, 130e-15),
])
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


# ISOLATED CONNECTION
F_ACROSS = 1 / (2 * math.pi * 500e-15 * 100.0)   # w*500 fF = G = 10 mS at n = 3
DIVIDER = dict(gm=45e-3, cgs=430e-15, cgd=0.0)


def test_isolated_rule_drain_source_cap_raises_c():
    # Cgd = 0 and gds = 0, k = C/(C + Cgs), B = w*Cds = G = 10 mS, units mS:
    # Re{Y} = gm*k + B*(B*G - gm*k*B)/(G^2 + B^2) = 22.5*k + 5 = 15, so k = 4/9 and C = 0.8*Cgs = 344 fF.
    # Added with the wrong sign it would fall under the 215 fF of the plain divider.
    c = sc.isolated_gate_cap(F_ACROSS, R_OPT, 3, gds=0.0, c_across=500e-15, c_substrate=0.0, **DIVIDER)
    assert c * 1e15 == pytest.approx(344.0, rel=1e-3)


def test_isolated_rule_substrate_cap_at_drain():
    # As above with w*Cns = 10 mS more at the drain: the denominator becomes 100 + 400,
    # 45*k*(1 - 200/500) = 15 - 1000/500 gives k = 13/27 and C = 13/14 * Cgs = 399.29 fF.
    c = sc.isolated_gate_cap(F_ACROSS, R_OPT, 3, gds=0.0, c_across=500e-15, c_substrate=500e-15,
                             **DIVIDER)
    assert c * 1e15 == pytest.approx(399.29, rel=1e-3)


def test_isolated_rule_output_conductance():
    # gds = G = 10 mS alone: vd = (gm*k + gds)/(G + gds), Re{Y} = gm*k + gds*(G - gm*k)/(G + gds)
    # = 22.5*k + 5 = 15, so again C = 0.8*Cgs = 344 fF.
    c = sc.isolated_gate_cap(2.45e9, R_OPT, 3, gds=10e-3, c_across=0.0, c_substrate=0.0, **DIVIDER)
    assert c * 1e15 == pytest.approx(344.0, rel=1e-3)


def test_isolated_rule_without_parasitics_is_published_rule():
    c = sc.isolated_gate_cap(2.45e9, R_OPT, 3, gds=0.0, c_across=0.0, c_substrate=0.0, **STACKED)
    assert c == close(sc.published_rule(r_opt=R_OPT, n=3, f=2.45e9, **STACKED), rel=1e-6)


# DRAIN-SOURCE COMPENSATION
EQUAL = dict(gm=40e-3, cgs=400e-15, cgd=100e-15)    # gm*Ropt = 2 at Ropt = 50 ohm


def stack(m2_junctions, m3_junctions):
    return [dict(EQUAL), dict(EQUAL, cpw=m2_junctions[0], cdb=m2_junctions[1]),
            dict(EQUAL, cpw=m3_junctions[0], cdb=m3_junctions[1])]


def femto(rows, key):
    return [round(row[key] * 1e15, 6) for row in rows]


def test_equation_19_by_hand():
    # (400 + 100)/2 + 100 = 350 fF a stage
    assert sc.equation_19(1, r_opt=50.0, **EQUAL) * 1e15 == pytest.approx(350.0, rel=1e-9)
    assert sc.equation_19(2, r_opt=50.0, **EQUAL) * 1e15 == pytest.approx(700.0, rel=1e-9)


def test_compensation_subtracts_junctions():
    rows = sc.drain_source_compensation(stack((250e-15, 50e-15), (400e-15, 50e-15)), 50.0)
    assert femto(rows, "equation_19") == [350.0, 700.0]
    assert femto(rows, "required") == [350.0, 700.0]
    assert femto(rows, "external") == [50.0, 250.0]
    assert [row["clamped"] for row in rows] == [False, False]


def test_compensation_clamped_when_junctions_exceed_rule():
    # M2 already holds 490 fF against 350: no capacitor, and M3 must then exceed 490 fF by 350.
    rows = sc.drain_source_compensation(stack((430e-15, 60e-15), (430e-15, 60e-15)), 50.0)
    assert femto(rows, "external") == [0.0, 350.0]
    assert femto(rows, "required") == [350.0, 840.0]
    assert [row["clamped"] for row in rows] == [True, False]


@pytest.mark.parametrize("lower, upper, step", [
    # Cgs/(gm*Ropt) of the upper device, Cgd/(gm*Ropt) + Cgd of the lower one, Ropt = 50 ohm
    (dict(gm=40e-3, cgs=999e-15, cgd=100e-15), dict(gm=20e-3, cgs=400e-15, cgd=200e-15), 550.0),
    (dict(gm=20e-3, cgs=400e-15, cgd=200e-15), dict(gm=40e-3, cgs=999e-15, cgd=100e-15), 999.0 / 2 + 200 + 200),
])
def test_compensation_step_unequal_devices(lower, upper, step):
    assert sc.compensation_step(lower, upper, 50.0) * 1e15 == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: sc.equation_19(0, 40e-3, 400e-15, 100e-15, 50.0),
    lambda: sc.equation_19(1, 40e-3, 400e-15, -100e-15, 50.0),
    lambda: sc.equation_19(1, 0.0, 400e-15, 100e-15, 50.0),
    lambda: sc.drain_source_compensation(stack((-250e-15, 50e-15), (400e-15, 50e-15)), 50.0),
    lambda: sc.drain_source_compensation(stack((250e-15, float("nan")), (400e-15, 50e-15)), 50.0),
    lambda: sc.isolated_gate_cap(2.45e9, R_OPT, 3, gds=1e-3, c_across=-1e-15, c_substrate=0.0, **STACKED),
])
def test_bad_compensation_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


# DATASHEET TABLE
def rows_of(stdout):
    return {line.split("|")[1].strip() + line.split("|")[2].strip():
            [cell.strip() for cell in line.split("|")[3:-1]]
            for line in stdout.splitlines() if line.startswith("| M")}


def test_table_from_frozen_point():
    result = run(CASES / "typical.toml")
    assert result.returncode == 0, result.stderr
    rows = rows_of(result.stdout)
    assert rows["M1driven"] == ["-", "-", "-", "-", "15.92", "0.154"]
    assert rows["M2C2"] == ["1510.0", "1513.6", "2974.1", "2000.0", "12.79", "0.192"]
    assert rows["M3C3"] == ["377.5", "378.8", "631.7", "1000.0", "12.79", "0.192"]

    # Equation (19) is 560/1.5 + 130 = 503.3 fF a stage; (18) uses M1's Cgd/(gm*Ropt) of 65 fF for M2
    # and starts M3 from M2's 490 fF of junctions.
    assert rows["M21"] == ["503.3", "481.7", "430.0", "60.0", "0.0", "0.0",
                           "junctions exceed the rule, none needed"]
    assert rows["M32"] == ["1006.7", "993.3", "430.0", "60.0", "503.3", "300.0", ""]


@pytest.mark.xfail(strict=True, reason="first-cut point: M2's gm of 30 mS leaves no C2 at 2.45 GHz "
                                      "once its 0.5 pF from drain to source is counted")
def test_design_point_prints_three_rows():
    result = run(ROOT / "design" / "operating_point.toml")
    assert result.returncode == 0, result.stderr
    assert [line.split("|")[1].strip() for line in result.stdout.splitlines()
            if line.startswith("| M")] == ["M1", "M2", "M3", "M2", "M3"]
    assert "nan" not in result.stdout.lower()


@pytest.mark.parametrize("case, message", [
    ("missing_cdb.toml", "lacks cdb"),
    ("missing_cpw.toml", "lacks cpw"),
    ("missing_c3.toml", "lacks c3"),
    ("missing_cds3.toml", "lacks cds3"),
    ("negative_cgs.toml", "M2.cgs must be non-negative"),
    ("negative_cpw.toml", "M3.cpw must be non-negative"),
    ("low_gm.toml", "no positive gate capacitance"),
    ("text_gm.toml", "M1.gm must be a finite number"),
    ("text_cns.toml", "M3.cns must be a finite number"),
    ("garbled.toml", "Invalid value"),
    ("absent.toml", "No such file"),
])
def test_bad_point_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_point_without_root_prints_and_fails():
    result = run(CASES / "no_root.toml")
    assert result.returncode != 0
    assert "C3: no roots" in result.stderr
    assert rows_of(result.stdout)["M3C3"][2] == "no root"
