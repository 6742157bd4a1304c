import math
import re

import numpy as np

from measure import MeasureError
from measure.signal import PERIOD, check_time, phasor

AM_TERMS = 4    # odd orders 1, 3, 5 and 7
PM_TERMS = 4    # orders 0 to 3
SUPPLY_TERMS = 4


# DRIVE STEPS

def read_steps(path):
    """Flat levels of the envelope PWL in benches/model_steps.inc, as (start, end, level) in s."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    body = re.search(r"pwl\((.*?)\)", " ".join(line.lstrip("+") for line in text.splitlines()
                                              if not line.startswith("*")), re.S)
    if not body:
        raise MeasureError(f"{path}: no pwl( ... ) source")
    words = body.group(1).split()
    if len(words) < 4 or len(words) % 2:
        raise MeasureError(f"{path}: pwl needs time and value pairs, got {len(words)} words")
    points = [(spice_number(words[k]), spice_number(words[k + 1])) for k in range(0, len(words), 2)]

    steps = []
    for (start, level), (end, next_level) in zip(points, points[1:]):
        if end <= start:
            raise MeasureError(f"{path}: pwl time does not increase at {end:g} s")
        if level == next_level:
            steps.append((start, end, level))
    if not steps:
        raise MeasureError(f"{path}: pwl has no flat level")
    return steps


def spice_number(word):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?s?", word.lower())
    if not match:
        raise MeasureError(f"not a number: {word!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# STEPPED RECORDS

def step_phasors(time, values, steps, periods=8):
    """Fundamental phasor of `values` over the last `periods` periods of every step, and the change
    in dB from the first half of that window to the second, which shows whether the step had settled."""
    check_time(time)
    if len(values) != len(time):
        raise MeasureError(f"record has {len(values)} values for {len(time)} time points")
    if not np.all(np.isfinite(values)):
        raise MeasureError("record holds a value that is not finite")
    if time[-1] < steps[-1][1] - 1e-3 * PERIOD:
        raise MeasureError(f"record ends at {time[-1] * 1e9:.3f} ns, before the last step's {steps[-1][1] * 1e9:.3f} ns")

    span = periods * PERIOD
    result, change = [], []
    for start, end, _ in steps:
        if end - span < start:
            raise MeasureError(f"step from {start * 1e9:.2f} ns is shorter than {periods} periods")
        result.append(phasor(time, values, (end - span, end)))
        first = abs(phasor(time, values, (end - span, end - span / 2)))
        second = abs(phasor(time, values, (end - span / 2, end)))
        change.append(20 * math.log10(second / first) if first > 0 and second > 0 else math.inf)
    return np.array(result), np.array(change)


def largest(values):
    """The value of greatest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def stage_curve(vin, vout):
    """Amplitudes in and out, and the added phase in degrees, unwrapped from the smallest step up."""
    vin, vout = np.asarray(vin), np.asarray(vout)
    if np.any(np.abs(vin) == 0) or np.any(np.abs(vout) == 0):
        raise MeasureError("a step has no fundamental at the stage's input or output")
    phase = np.degrees(np.unwrap(np.angle(vout / vin)))
    return np.abs(vin), np.abs(vout), phase


# FITS

def odd_powers(u, terms):
    return np.column_stack([u ** (2 * k + 1) for k in range(terms)])


def powers(u, terms):
    return np.column_stack([u ** k for k in range(terms)])


def check_points(x, y, terms, what):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"{what}: inputs and outputs differ in shape")
    if len(x) < terms + 1:
        raise MeasureError(f"{what}: {len(x)} points for {terms} coefficients")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: a point is not finite")
    if np.any(x <= 0):
        raise MeasureError(f"{what}: an input amplitude is not positive")
    return x, y


def fit_am(x, y, terms=AM_TERMS):
    """Odd polynomial y = sum c_k u^(2k+1) of u = x / max(x), least relative error, so that the
    small-signal steps count as much in dB as the compressed ones."""
    x, y = check_points(x, y, terms, "AM-AM")
    if np.any(y <= 0):
        raise MeasureError("AM-AM: an output amplitude is not positive")
    xmax = float(x.max())
    u = x / xmax
    weight = 1 / y
    coefficients, *_ = np.linalg.lstsq(odd_powers(u, terms) * weight[:, None], y * weight, rcond=None)
    return xmax, coefficients


def fit_poly(x, y, terms, xmax=None):
    """Polynomial sum p_k u^k of u = x / xmax, least squares (AM-PM in degrees, supply in mA)."""
    x, y = check_points(x, y, terms, "polynomial")
    xmax = float(x.max()) if xmax is None else xmax
    coefficients, *_ = np.linalg.lstsq(powers(x / xmax, terms), y, rcond=None)
    return coefficients


def am(x, xmax, coefficients):
    u = np.minimum(np.asarray(x, float), xmax) / xmax
    return odd_powers(np.atleast_1d(u), len(coefficients)) @ coefficients


def poly(x, xmax, coefficients):
    u = np.minimum(np.asarray(x, float), xmax) / xmax
    return powers(np.atleast_1d(u), len(coefficients)) @ coefficients


class Stage:
    """One stage's AM-AM and AM-PM fits, and its residual in dB at each step."""

    def __init__(self, name, x, y, phase):
        self.name = name
        self.xmax, self.am = fit_am(x, y)
        self.pm = fit_poly(x, phase, PM_TERMS, self.xmax)
        self.x = np.asarray(x, float)
        self.residual_db = 20 * np.log10(am(self.x, self.xmax, self.am) / np.asarray(y, float))
        self.residual_deg = poly(self.x, self.xmax, self.pm) - np.asarray(phase, float)

    def record(self):
        numbers = [self.xmax, len(self.am), *self.am, len(self.pm), *self.pm]
        return "stage " + self.name + " " + " ".join(f"{value:.10g}" for value in numbers)


class Supply:
    def __init__(self, name, x, current_ma, xmax):
        self.name = name
        self.xmax = xmax
        self.k = fit_poly(x, current_ma, SUPPLY_TERMS, xmax)

    def record(self):
        numbers = [self.xmax, len(self.k), *self.k]
        return "supply " + self.name + " " + " ".join(f"{value:.10g}" for value in numbers)


STAGES = ["drv_high", "drv_low", "stage1", "stage2", "stage3", "match"]
SUPPLIES = ["idrv_high", "idrv_low", "istack"]


def write_coefficients(path, vbat, stages, supplies, comment):
    names = [stage.name for stage in stages]
    if names != STAGES:
        raise MeasureError(f"stages {names} are not {STAGES}")
    if [supply.name for supply in supplies] != SUPPLIES:
        raise MeasureError(f"supplies are not {SUPPLIES}")
    lines = [f"# Generated by model/bench.py from the model bench's block runs ({comment}). Do not edit.",
             f"vbat {vbat:.10g}"]
    lines += [stage.record() for stage in stages] + [supply.record() for supply in supplies]
    text = "\n".join(lines) + "\n"
    if re.search(r"nan|inf", text.split("\n", 1)[1], re.I):
        raise MeasureError("a coefficient is not finite")
    with open(path, "w") as out:
        out.write(text)


# SWEEP FIGURES

def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Input power where the gain has fallen `drop_db` below its value at the smallest input,
    interpolated between points."""
    pin, gain = np.asarray(pin_dbm, float), np.asarray(gain_db, float)
    if len(pin) < 2 or np.any(np.diff(pin) <= 0):
        raise MeasureError("sweep needs at least two points of rising input power")
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"gain never falls {drop_db:g} dB below its small-signal {gain[0]:.2f} dB")
    k = below[0]
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1]))


def ampm_deg(pin_dbm, phase_deg, up_to_dbm):
    """Largest phase departure from the smallest input's, over inputs up to `up_to_dbm`."""
    pin, phase = np.asarray(pin_dbm, float), np.asarray(phase_deg, float)
    if up_to_dbm < pin[0] or up_to_dbm > pin[-1]:
        raise MeasureError(f"{up_to_dbm:.2f} dBm lies outside the sweep")
    inside = pin <= up_to_dbm
    edge = np.interp(up_to_dbm, pin, phase)
    departure = np.concatenate((phase[inside], [edge])) - phase[0]
    return float(np.max(np.abs(departure)))
