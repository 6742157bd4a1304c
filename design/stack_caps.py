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


class RootError(ValueError):
    pass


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
def input_admittance(c_gate, f, gm, cgs, cgd, g_load, gmb=0.0, gds=0.0, csb=0.0, cdb=0.0, cds=0.0):
    # Source driven at 1 V, bulk and gate return at AC ground, channel current gm*vgs + gmb*vbs.
    # csb and cdb go from source and drain to AC ground, cds from drain to source.
    s = 2j * math.pi * f
    gate = (s * (c_gate + cgs + cgd), -s * cgd, s * cgs)
    drain = (gm - s * cgd, g_load + gds + s * (cgd + cdb + cds), gm + gmb + gds + s * cds)
    det = gate[0] * drain[1] - gate[1] * drain[0]
    vg = (gate[2] * drain[1] - gate[1] * drain[2]) / det
    vd = (gate[0] * drain[2] - gate[2] * drain[0]) / det
    return s * cgs * (1 - vg) + s * csb + (gds + s * cds) * (1 - vd) + gm * (1 - vg) + gmb


def solve_gate_cap(f, r_opt, n, gm, cgs, cgd, gmb=0.0, gds=0.0, csb=0.0, cdb=0.0, cds=0.0):
    _loop_gain(gm, r_opt, n)
    terms = {"cgs": cgs, "cgd": cgd, "gmb": gmb, "gds": gds, "csb": csb, "cdb": cdb, "cds": cds}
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
        raise RootError(f"{found} roots of Re{{Y_in}} = 1/((n-1)*Ropt) for n = {n} at {f:.3g} Hz")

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


def isolated_gate_cap(f, r_opt, n, gm, cgs, cgd, gds, c_across, c_substrate):
    # Bulk at source, so no gmb and no Csb. The p-well diode, the drain junction and any external
    # compensation lie from drain to source, and the n-region to substrate diode from drain to ground.
    return solve_gate_cap(f, r_opt, n, gm, cgs, cgd, gds=gds, cdb=c_substrate, cds=c_across)


# DRAIN-SOURCE COMPENSATION
def equation_19(n, gm, cgs, cgd, r_opt):
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"stage count n must be a whole number of at least 1, got {n!r}")
    gm_r = _require(gm, "gm", True) * _require(r_opt, "Ropt", True)
    return n * ((_require(cgs, "cgs") + _require(cgd, "cgd")) / gm_r + cgd)


def compensation_step(lower, upper, r_opt):
    # Equation (18): what the drain-source capacitance of the upper device must exceed that of the
    # lower one by. Cgs and gm of the upper device, Cgd and gm of the lower one.
    r_opt = _require(r_opt, "Ropt", True)
    return (_require(upper["cgs"], "cgs") / (_require(upper["gm"], "gm", True) * r_opt)
            + _require(lower["cgd"], "cgd") / (_require(lower["gm"], "gm", True) * r_opt)
            + lower["cgd"])


def drain_source_compensation(devices, r_opt):
    """Devices listed from M1 up; one row per stacked device with the external capacitor it needs.

    M1 carries no compensation and no drain-source junction (its drain junction goes to ground),
    so the stack starts from zero. Each stacked device's total is then the one below it, as built,
    plus the step of equation (18); for equal devices and no clamp this is equation (19).
    """
    rows = []
    below = 0.0
    for n in range(1, len(devices)):
        lower, upper = devices[n - 1], devices[n]
        required = below + compensation_step(lower, upper, r_opt)
        present = _require(upper["cpw"], "cpw") + _require(upper["cdb"], "cdb")
        external = required - present
        rows.append({
            "n": n,
            "equation_19": equation_19(n, upper["gm"], upper["cgs"], upper["cgd"], r_opt),
            "required": required,
            "cpw": upper["cpw"],
            "cdb": upper["cdb"],
            "external": max(external, 0.0),
            "clamped": external < 0,
        })
        below = max(required, present)
    return rows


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


def _femto(value, allow_zero=False):
    if not (math.isfinite(value) and (value > 0 or (allow_zero and value == 0))):
        raise ValueError(f"capacitance {value!r} is not physical")
    return f"{value * 1e15:.1f}"


STACKED_KEYS = ["gm", "gds", "cgs", "cgd", "cdb", "cpw", "cns"]


def datasheet_rows(point):
    f0 = _require(point.get("f0"), "f0", True)
    r_opt = _require(point.get("r_load"), "r_load", True) / STACK_HEIGHT
    chosen = _table(point, "capacitors", ["c2", "c3", "cds2", "cds3"])
    devices = [_table(point, "M1", ["gm", "cgs", "cgd"])]
    devices += [_table(point, name, STACKED_KEYS) for name in ("M2", "M3")]

    f_t = transit_frequency(**{key: devices[0][key] for key in ("gm", "cgs", "cgd")})
    unsolved = []
    gates = [("M1", "driven", "-", "-", "-", "-", f"{f_t / 1e9:.2f}", f"{f0 / f_t:.3f}")]
    for n, device in ((2, devices[1]), (3, devices[2])):
        intrinsic = {key: device[key] for key in ("gm", "cgs", "cgd")}
        across = device["cpw"] + device["cdb"] + chosen[f"cds{n}"]
        # A device whose gm cannot reach the wanted conductance leaves its row printed and the run failed
        try:
            solved = _femto(isolated_gate_cap(f0, r_opt, n, gds=device["gds"], c_across=across,
                                              c_substrate=device["cns"], **intrinsic))
        except RootError as error:
            solved = "no root"
            unsolved.append(f"C{n}: {error}")
        f_t = transit_frequency(**intrinsic)
        gates.append((f"M{n}", f"C{n}",
                      _femto(low_frequency_rule(r_opt=r_opt, n=n, **intrinsic)),
                      _femto(published_rule(r_opt=r_opt, n=n, f=f0, **intrinsic)),
                      solved,
                      _femto(chosen[f"c{n}"]),
                      f"{f_t / 1e9:.2f}", f"{f0 / f_t:.3f}"))

    compensation = []
    for row in drain_source_compensation(devices, r_opt):
        index = row["n"] + 1
        compensation.append((f"M{index}", str(row["n"]),
                             _femto(row["equation_19"]), _femto(row["required"]),
                             _femto(row["cpw"]), _femto(row["cdb"]),
                             _femto(row["external"], allow_zero=True),
                             _femto(chosen[f"cds{index}"], allow_zero=True),
                             "junctions exceed the rule, none needed" if row["clamped"] else ""))
    return gates, compensation, unsolved


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else DEFAULT_POINT
    try:
        with open(path, "rb") as handle:
            point = tomllib.load(handle)
        gates, compensation, unsolved = datasheet_rows(point)
    except (OSError, tomllib.TOMLDecodeError, ValueError, TypeError) as error:
        print(f"stack_caps: {path}: {error}", file=sys.stderr)
        return 1

    f0 = point["f0"]
    print(f"| Device | Gate | Low-frequency rule (fF) | Published rule at {f0 / 1e9:g} GHz (fF) "
          f"| Solved for this stack (fF) | Chosen (fF) | fT (GHz) | f/fT |")
    print("|---|---|---|---|---|---|---|---|")
    for row in gates:
        print("| " + " | ".join(row) + " |")
    print()
    print("| Device | n | Equation (19) (fF) | Stagewise (18) (fF) | P-well (fF) | Drain junction (fF) "
          "| External needed (fF) | In circuit (fF) | Note |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in compensation:
        print("| " + " | ".join(row) + " |")
    for message in unsolved:
        print(f"stack_caps: {path}: {message}", file=sys.stderr)
    return 1 if unsolved else 0


if __name__ == "__main__":
    sys.exit(main())
