"""Frequency response figures: -3 dB corner, gain at a frequency, attenuation at 3 fc.

Conventions: f in Hz, H complex (output / source, both differential), gains in dB = 20 log10|H|.
The reference gain is |H| at the lowest swept frequency (about 100 kHz in the ac bench), called
the DC gain. Between sweep points the gain in dB is interpolated linearly in log10 f. Nothing is
extrapolated: a frequency outside the sweep raises MeasError.
"""

import numpy as np

from .io import MeasError

DROP_3DB = 3.0103  # 10 log10(2): half power


def db(h):
    """20 log10 |h|; raises MeasError on a zero magnitude."""
    mag = np.abs(np.asarray(h))
    if np.any(mag <= 0):
        raise MeasError("zero magnitude in a response (log of 0)")
    return 20.0 * np.log10(mag)


def interp_logf(f, y, fx, what="value"):
    """y at fx, linear in log10 f between sweep points; fx must lie inside the sweep."""
    f = np.asarray(f, dtype=float)
    if not (f[0] <= fx <= f[-1]):
        raise MeasError(f"{what} needed at {fx:g} Hz, outside the sweep "
                        f"{f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(np.log10(fx), np.log10(f), np.asarray(y, dtype=float)))


def falls_below(f, y, level, what="response"):
    """First frequency where y (dB) falls below `level` (dB), interpolated in log10 f.

    y[0] must be at or above the level; raises MeasError when y never falls below it."""
    y = np.asarray(y, dtype=float)
    if y[0] < level:
        raise MeasError(f"{what}: already {y[0]:.3f} dB at the first point {f[0]:g} Hz, "
                        f"below the {level:.3f} dB level")
    below = np.nonzero(y < level)[0]
    if below.size == 0:
        raise MeasError(f"{what}: never falls below {level:.3f} dB up to {f[-1]:g} Hz "
                        "(no crossing)")
    i = int(below[0])
    lf0, lf1 = np.log10(f[i - 1]), np.log10(f[i])
    frac = (y[i - 1] - level) / (y[i - 1] - y[i])
    return float(10.0 ** (lf0 + frac * (lf1 - lf0)))


def corner(f, h, drop_db=DROP_3DB):
    """-3 dB corner (Hz): first frequency where |H| is drop_db below |H(f[0])|."""
    g = db(h)
    return falls_below(f, g, g[0] - drop_db, "-3 dB corner")


def gain_db_at(f, h, fx):
    """Gain in dB at fx (Hz), interpolated in log10 f and dB."""
    return interp_logf(f, db(h), fx, "gain")


def ac_figures(f, h, factor=3.0):
    """Figures of one range's response.

    Returns dict: fc_hz (-3 dB corner), dc_gain_db = 20 log10|H(f[0])|,
    att_db = dc_gain_db - gain_db(factor * fc), a positive number for a low-pass.
    """
    g = db(h)
    fc = corner(f, h)
    att = float(g[0]) - interp_logf(f, g, factor * fc, f"gain at {factor:g} x corner")
    return {"fc_hz": fc, "dc_gain_db": float(g[0]), "att_db": att}
