#!/usr/bin/env python3
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

DEFAULT_POINT = Path(__file__).with_name("operating_point.toml")
STACK_HEIGHT = 3
SCAN_POINTS = 281         # log grid from 1e-3 to 1e4 times Cgs, 40 a decade
BISECTIONS = 80


# INPUT CHECKS
def _require(value, name, positive=False):
    if value is None:
        raise ValueError(f"{name} missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'non-negative'}, got {value!r}")
    return float(value)


def _loop_gain(gm, r_opt, n):
    k = _require(gm, "gm", True) * _require(r_opt, "Ropt", True) * (n - 1) - 1
    if n < 2 or k <= 0:
        raise ValueError(f"gm*Ropt*(n-1) = {k + 1:.3g} for n = {n}: no positive gate capacitance exists")
    return k


# CLOSED-FORM RULES
def low_frequency_rule(gm, cgs, cgd, r_opt, n):
    k = _loop_gain(gm, r_opt, n)
    return (_require(cgs, "cgs") + _require(cgd, "cgd") * (gm * r_opt + 1)) / k


def high_frequency_bound(gm, cgs, r_opt, n):
    # Limit of the exact real part as f goes to infinity, for any Cgd > 0:
    # Re{Y} -> (gm*C^2 + G*Cgs^2) / (C + Cgs)^2 with G = 1/(n*Ropt), independent of Cgd.
    # Setting it to 1/((n-1)*Ropt) leaves n*(gm*Ropt*(n-1) - 1)*C^2 - 2*n*Cgs*C - Cgs^2 = 0, whose
    # positive root is the printed equation (7) once the square root lost in the extraction is restored.
    k = _loop_gain(gm, r_opt, n)
    return _require(cgs, "cgs") * (1 + math.sqrt((gm * r_opt + 1) * (n - 1) / n)) / k


def published_rule(gm, cgs, cgd, r_opt, n, f):
    # Equation (4) cleared of its denominator is a quadratic in C, because a, b, c and d are linear in C.
    # Its leading coefficient (gm - Gs)*(G^2 + (w*Cgd)^2) is positive and the condition is negative at
    # C = 0, so exactly one root should be positive.
    _loop_gain(gm, r_opt, n)
    cgs, cgd = _require(cgs, "cgs", True), _require(cgd, "cgd")
    w = 2 * math.pi * _require(f, "f", True)
    g_drain, g_source = 1 / (n * r_opt), 1 / ((n - 1) * r_opt)

    C = np.polynomial.Polynomial([0, 1])
    a = (C + cgd) * g_drain
    b = w * cgd * C
    c = (cgs + C + cgd) * g_drain + gm * cgd
    d = w * cgd * (cgs + C)
    condition = gm * (a * c + b * d) + w * cgs * (a * d - b * c) - g_source * (c * c + d * d)

    roots = [r.real for r in condition.roots() if abs(r.imag) <= 1e-9 * abs(r) and r.real > 0]
    if len(roots) != 1:
        raise ValueError(f"{len(roots)} positive roots of the published rule for n = {n} at {f:.3g} Hz")
    return roots[0]


# NODAL MODEL
def input_admittance(c_gate, f, gm, cgs, cgd, g_load, gmb=0.0, gds=0.0, csb=0.0, cdb=0.0):
    # Source driven at 1 V, bulk and gate return at AC ground, channel current gm*vgs + gmb*vbs.
    s = 2j * math.pi * f
    gate = (s * (c_gate + cgs + cgd), -s * cgd, s * cgs)
    drain = (gm - s * cgd, g_load + gds + s * (cgd + cdb), gm + gmb + gds)
    det = gate[0] * drain[1] - gate[1] * drain[0]
    vg = (gate[2] * drain[1] - gate[1] * drain[2]) / det
    vd = (gate[0] * drain[2] - gate[2] * drain[0]) / det
    return s * cgs * (1 - vg) + s * csb + gds * (1 - vd) + gm * (1 - vg) + gmb


def solve_gate_cap(f, r_opt, n, gm, cgs, cgd, gmb=0.0, gds=0.0, csb=0.0, cdb=0.0):
    _loop_gain(gm, r_opt, n)
    terms = {"cgs": cgs, "cgd": cgd, "gmb": gmb, "gds": gds, "csb": csb, "cdb": cdb}
    terms = {name: _require(value, name, name == "cgs") for name, value in terms.items()}
    f = _require(f, "f", True)
    g_source = 1 / ((n - 1) * r_opt)
    load = 1 / (n * r_opt)

    def excess(c_gate):
        return input_admittance(c_gate, f, gm, g_load=load, **terms).real - g_source

    # BRACKET
    grid = terms["cgs"] * np.logspace(-3, 4, SCAN_POINTS)
    values = [excess(c) for c in grid]
    brackets = [i for i in range(len(grid) - 1) if values[i] * values[i + 1] <= 0]
    if len(brackets) != 1:
        found = "no" if not brackets else f"{len(brackets)}"
        raise ValueError(f"{found} roots of Re{{Y_in}} = 1/((n-1)*Ropt) for n = {n} at {f:.3g} Hz")

    # BISECT IN LOG C
    low, high = grid[brackets[0]], grid[brackets[0] + 1]
    low_sign = math.copysign(1, values[brackets[0]])
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if math.copysign(1, excess(middle)) == low_sign:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def transit_frequency(gm, cgs, cgd):
    return _require(gm, "gm", True) / (2 * math.pi * (_require(cgs, "cgs") + _require(cgd, "cgd")))


# DATASHEET TABLE
def _table(point, name, keys):
    if name not in point or not isinstance(point[name], dict):
        raise ValueError(f"[{name}] missing from the operating point")
    missing = [key for key in keys if key not in point[name]]
    if missing:
        raise ValueError(f"[{name}] lacks {', '.join(missing)}")
    return {key: _require(point[name][key], f"{name}.{key}") for key in keys}


def _femto(value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"capacitance {value!r} is not physical")
    return f"{value * 1e15:.1f}"


def datasheet_rows(point):
    f0 = _require(point.get("f0"), "f0", True)
    r_opt = _require(point.get("r_load"), "r_load", True) / STACK_HEIGHT
    chosen = _table(point, "capacitors", ["c2", "c3"])
    driven = _table(point, "M1", ["gm", "cgs", "cgd"])
    f_t = transit_frequency(**driven)
    rows = [("M1", "driven", "-", "-", "-", "-", f"{f_t / 1e9:.2f}", f"{f0 / f_t:.3f}")]

    for n, name, cap in ((2, "M2", "c2"), (3, "M3", "c3")):
        device = _table(point, name, ["gm", "gmb", "gds", "cgs", "cgd", "csb", "cdb"])
        intrinsic = {key: device[key] for key in ("gm", "cgs", "cgd")}
        f_t = transit_frequency(**intrinsic)
        rows.append((name, f"C{n}",
                     _femto(low_frequency_rule(r_opt=r_opt, n=n, **intrinsic)),
                     _femto(published_rule(r_opt=r_opt, n=n, f=f0, **intrinsic)),
                     _femto(solve_gate_cap(f0, r_opt, n, **device)),
                     _femto(_require(chosen[cap], f"capacitors.{cap}", True)),
                     f"{f_t / 1e9:.2f}", f"{f0 / f_t:.3f}"))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else DEFAULT_POINT
    try:
        with open(path, "rb") as handle:
            point = tomllib.load(handle)
        rows = datasheet_rows(point)
    except (OSError, tomllib.TOMLDecodeError, ValueError, TypeError) as error:
        print(f"stack_caps: {path}: {error}", file=sys.stderr)
        return 1

    f0 = point["f0"]
    print(f"| Device | Gate | Low-frequency rule (fF) | Published rule at {f0 / 1e9:g} GHz (fF) "
          f"| With body terms (fF) | Chosen (fF) | fT (GHz) | f/fT |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
