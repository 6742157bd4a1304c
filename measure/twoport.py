import numpy as np

from . import MeasureError

MIN_POINTS = 10


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| at every point."""
    delta = s11 * s22 - s12 * s21
    loop = 2 * np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12*S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / loop
    return k, np.abs(delta)


def stability(plot, fmin, fmax):
    """Least K with its frequency, and the greatest |delta|, over fmin..fmax."""
    if not plot.complex:
        raise MeasureError(f"{plot.path}: S-parameters must be complex")
    frequency = plot.scale()
    if frequency.min() > fmin * 1.01 or frequency.max() < fmax * 0.99:
        raise MeasureError(
            f"{plot.path}: sweep {frequency.min():.4g} to {frequency.max():.4g} Hz "
            f"does not span {fmin:.4g} to {fmax:.4g} Hz"
        )
    band = (frequency >= fmin * (1 - 1e-9)) & (frequency <= fmax * (1 + 1e-9))
    if np.count_nonzero(band) < MIN_POINTS:
        raise MeasureError(f"{plot.path}: {np.count_nonzero(band)} points in band, at least {MIN_POINTS} needed")
    s = [plot.vector(name)[band] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")]
    k, delta = rollett(*s)
    worst = int(np.argmin(k))
    return float(k[worst]), float(frequency[band][worst]), float(delta.max())
