import math

import numpy as np

from . import MeasureError

F0 = 2.45e9
PERIOD = 1 / F0
LOAD_OHM = 50.0


def check_time(time):
    if len(time) < 2:
        raise MeasureError("record has fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")


def window(time, periods, back=0):
    """Span of `periods` whole periods of F0, `back` windows before the last time point."""
    if periods < 1:
        raise MeasureError("at least one period is needed")
    check_time(time)
    end = time[-1] - back * periods * PERIOD
    start = end - periods * PERIOD
    if start < time[0] - 1e-6 * PERIOD:
        needed = (back + 1) * periods
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:.3f} ns is shorter than {needed} periods")
    return start, end


def clip(time, values, span):
    start, end = span
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def mean(time, values, span):
    t, v = clip(time, values, span)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (span[1] - span[0]))


def phasor(time, values, span, frequency=F0):
    """Complex amplitude V1 of v(t) = Re(V1 exp(j w t)), exact for a piecewise-linear record."""
    t, v = clip(time, values, span)
    w = 2 * math.pi * frequency
    step = np.diff(t)
    x = w * step

    # Segment weights g0 = int_0^1 exp(-jxu) du and g1 = int_0^1 u exp(-jxu) du. Short segments
    # use the series, because the closed forms cancel badly there.
    small = x < 1e-3
    xs = np.where(small, 1.0, x)
    rotate = np.exp(-1j * xs)
    g0 = np.where(small, 1 - 0.5j * x - x**2 / 6, (1 - rotate) / (1j * xs))
    g1 = np.where(small, 0.5 - 1j * x / 3 - x**2 / 8, (rotate * (1 + 1j * xs) - 1) / xs**2)

    phase = np.exp(-1j * w * (t[:-1] - span[0]))
    total = np.sum(step * phase * (v[:-1] * (g0 - g1) + v[1:] * g1))
    return complex(2 * total * np.exp(-1j * w * span[0]) / (span[1] - span[0]))


def pout_dbm(time, vout, span):
    watts = abs(phasor(time, vout, span)) ** 2 / (2 * LOAD_OHM)
    if not watts > 0:
        raise MeasureError("output has no fundamental")
    return 10 * math.log10(watts / 1e-3)


def settling(time, vout, periods):
    """Output power over the last window and its change from the window before, in dB."""
    last = pout_dbm(time, vout, window(time, periods))
    return last, last - pout_dbm(time, vout, window(time, periods, back=1))


def crossing(time, values, level):
    """First time the record reaches `level` from below, interpolated."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"record never reaches {level:.4g}")
    k = above[0]
    if k == 0:
        return float(time[0])
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def settle_time(time, values, final, start, tolerance=0.05):
    """Time from `start` until `values` stays within `tolerance` of `final` to the end."""
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so the settling band is empty")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(values) - 1:
        return float(time[-1] - start)

    # entry into the band between samples k and k+1
    edge = final + math.copysign(band, values[k] - final)
    fraction = (edge - values[k]) / (values[k + 1] - values[k])
    leave = time[k] + fraction * (time[k + 1] - time[k])
    return float(max(leave - start, 0.0))


def period_bounds(time, start, end=None):
    """Sample indices that split the record into periods of F0 counted back from `end`, the first
    period cut short at `start`, and the time each period ends."""
    end = time[-1] if end is None else end
    count = int(math.floor((end - start) / PERIOD + 1e-6))
    edges = end - PERIOD * np.arange(count, -1, -1)
    if edges[0] - start > 1e-3 * PERIOD:
        edges = np.concatenate(([start], edges))
    index = np.searchsorted(time, edges[:-1], side="left")
    if len(index) == 0 or np.any(np.diff(index) < 1) or index[-1] >= len(time):
        raise MeasureError("a period of the record holds no time point")
    return index, edges[1:]


def period_peaks(values, index):
    """Greatest value of each period, from the indices of period_bounds, along the last axis."""
    return np.maximum.reduceat(values, index, axis=-1)


def fundamental_watts(time, voltage, current, span):
    """Power at F0 delivered by a voltage with the current flowing into the load, in W."""
    return float((phasor(time, voltage, span) * phasor(time, current, span).conjugate()).real / 2)
