"""The specification's transfer fit: weighted least-squares line and its nonlinearity.

f = a*I + b is fitted with weight 1/I on each squared residual, so that each
point counts by its share of the reading rather than by its size in Hz; the
nonlinearity is the worst |f - (a*I + b)| / (a*I), in %.
"""
import numpy as np

from . import MeasureError


def _check(currents, freqs):
    i = np.asarray(currents, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if i.shape != f.shape or i.ndim != 1:
        raise MeasureError("currents and frequencies differ in shape")
    if len(i) < 3:
        raise MeasureError(f"{len(i)} points: a line and its residual need at least three")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(f))):
        raise MeasureError("a point holds NaN or infinity (a failed measure?)")
    if np.any(i <= 0):
        raise MeasureError("currents must be positive")
    if np.any(f <= 0):
        raise MeasureError("frequencies must be positive")
    if len(np.unique(i)) != len(i):
        raise MeasureError("currents repeat")
    return i, f


def line_fit(currents, freqs):
    """(a, b) of f = a*I + b, weight 1/I on each squared residual."""
    i, f = _check(currents, freqs)
    w = 1.0 / i
    sw, swi, swii = w.sum(), (w * i).sum(), (w * i * i).sum()
    swf, swif = (w * f).sum(), (w * i * f).sum()
    det = sw * swii - swi * swi
    if det <= 0:
        raise MeasureError("degenerate fit")
    a = (sw * swif - swi * swf) / det
    b = (swii * swf - swi * swif) / det
    if a <= 0:
        raise MeasureError(f"fitted gain {a:g} is not positive")
    return a, b


def residuals_pct(currents, freqs):
    """Residual of each point from the fitted line, as % of a*I."""
    i, f = _check(currents, freqs)
    a, b = line_fit(i, f)
    return (f - (a * i + b)) / (a * i) * 100.0


def inl_pct(currents, freqs):
    """Worst |f - (a*I + b)| / (a*I) in % over the points."""
    return float(np.max(np.abs(residuals_pct(currents, freqs))))
