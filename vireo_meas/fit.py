"""The model's parameters from a cell's DC sweeps and admittances (model bench).

Conventions: currents in A are positive out of the cell's pins, voltages in V, f in Hz and
admittances complex in S. Every function raises MeasError on a sweep that it cannot fit: too
few points, an axis that is not increasing, NaN, or a result that contradicts the cell.
"""

import math

import numpy as np

from .io import MeasError

MIN_POINTS = 11
DC_AC_TOLERANCE = 0.02  # gm from the DC sweep against |Y21| at the lowest ac frequency


def check_dc(x, y, name):
    """A DC sweep as two float arrays: finite, enough points, x strictly increasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasError(f"{name}: sweep and values differ in length")
    if len(x) < MIN_POINTS:
        raise MeasError(f"{name}: {len(x)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError(f"{name}: NaN or inf in the sweep")
    if np.any(np.diff(x) <= 0):
        raise MeasError(f"{name}: swept voltage not increasing")
    return x, y


def window(x, y, center, half_width, name):
    """The points with |x - center| <= half_width; the sweep must cover the whole window."""
    if x[0] > center - half_width or x[-1] < center + half_width:
        raise MeasError(f"{name}: the sweep {x[0]:g} to {x[-1]:g} V does not cover "
                        f"{center:g} +-{half_width:g} V")
    keep = np.abs(x - center) <= half_width * (1 + 1e-9)
    if np.count_nonzero(keep) < MIN_POINTS:
        raise MeasError(f"{name}: {np.count_nonzero(keep)} points within +-{half_width:g} V")
    return x[keep], y[keep]


def transfer(vd, i, span, name="differential sweep"):
    """gm and gm3 of i(vd) = i0 + gm vd + a2 vd^2 + gm3 vd^3 + a4 vd^4 + a5 vd^5, |vd| <= span.

    The fifth-order term keeps the large-signal bend out of gm3, so gm3 is the small-signal
    third-order coefficient. Returns (gm, gm3); gm must be positive, since a cell whose outputs
    are crossed would enter the filter with the wrong sign."""
    vd, i = check_dc(vd, i, name)
    v, y = window(vd, i, 0.0, span, name)
    coef = np.polynomial.polynomial.polyfit(v, y, 5)
    gm, gm3 = float(coef[1]), float(coef[3])
    if gm <= 0:
        raise MeasError(f"{name}: gm = {gm:g} S is not positive (outputs crossed?)")
    return gm, gm3


def slope(x, y, center, half_width, name):
    """dy/dx by a straight line through the points within half_width of center."""
    x, y = check_dc(x, y, name)
    xs, ys = window(x, y, center, half_width, name)
    return float(np.polyfit(xs - center, ys, 1)[0])


def crossing(x, y, name):
    """The one x where y changes sign, linear between points; none or several is an error."""
    x, y = check_dc(x, y, name)
    sign = np.sign(y)
    change = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    zeros = np.nonzero(y == 0)[0]
    if change.size + zeros.size == 0:
        raise MeasError(f"{name}: no zero crossing from {x[0]:g} to {x[-1]:g} V")
    if change.size + zeros.size > 1:
        raise MeasError(f"{name}: {change.size + zeros.size} zero crossings, one expected")
    if zeros.size:
        return float(x[zeros[0]])
    k = int(change[0])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def band(f, y, f_lo, f_hi, name):
    """The points of an admittance sweep within f_lo..f_hi (Hz)."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f[0] > f_lo or f[-1] < f_hi:
        raise MeasError(f"{name}: the sweep {f[0]:g} to {f[-1]:g} Hz does not cover "
                        f"{f_lo:g} to {f_hi:g} Hz")
    keep = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(keep) < 5:
        raise MeasError(f"{name}: fewer than 5 points from {f_lo:g} to {f_hi:g} Hz")
    if not np.all(np.isfinite(y[keep])):
        raise MeasError(f"{name}: NaN or inf in the admittance")
    return f[keep], y[keep]


def capacitance(f, y, f_lo, f_hi, name="admittance"):
    """C of Y = G + j w C, least squares over f_lo..f_hi; must be positive."""
    fb, yb = band(f, y, f_lo, f_hi, name)
    w = 2 * np.pi * fb
    c = float(np.sum(w * yb.imag) / np.sum(w * w))
    if c <= 0:
        raise MeasError(f"{name}: capacitance {c:g} F is not positive")
    return c


def excess_delay(f, y21, f_lo, f_hi, name="transadmittance"):
    """tau of Y21 = gm exp(-j w tau): the phase's slope against w through the origin (s).

    Positive tau is a lag. A phase beyond 10 degrees in the band is not an excess phase but a
    wrong sign or a dominant pole, and is an error."""
    fb, yb = band(f, y21, f_lo, f_hi, name)
    phase = np.angle(yb)
    if np.max(np.abs(phase)) > math.radians(10):
        raise MeasError(f"{name}: phase {math.degrees(np.max(np.abs(phase))):.1f} deg, "
                        "beyond an excess phase")
    w = 2 * np.pi * fb
    return float(-np.sum(w * phase) / np.sum(w * w))


def agree(gm_dc, y21, name="gm"):
    """The DC sweep's gm against |Y21| at the lowest ac frequency: within DC_AC_TOLERANCE.

    Catches a drive amplitude or a current read twice in one of the two paths."""
    gm_ac = float(np.abs(np.asarray(y21)[0]))
    if not gm_ac > 0 or abs(gm_ac / gm_dc - 1) > DC_AC_TOLERANCE:
        raise MeasError(f"{name}: DC sweep gives {gm_dc:g} S, the ac run {gm_ac:g} S")
    return gm_ac


def corner_error_pct(fc_model, fc_reference):
    """Error of the model's corner against the transistors', percent (signed)."""
    if not (fc_model > 0 and fc_reference > 0):
        raise MeasError("corner frequencies must be positive")
    return 100.0 * (fc_model / fc_reference - 1.0)
