"""Phase margin of a loop gain T(f).

T is Middlebrook's loop gain: closed loop = A / (1 + T), so a negative-feedback loop has T large
and positive at low frequency, angle near 0 deg. Then

    PM = 180 + angle(T(fu))  [deg],   fu = first frequency where |T| falls through 1,

with |T| in dB and the unwrapped angle both interpolated linearly in log10 f, and the angle
unwrapped from the low-frequency end. A one-pole loop T = A / (1 + s/p) (A >> 1) has
angle(T(fu)) near -90 deg, so PM near 90 deg; a two-pole loop with its second pole at fu has
PM near 45 deg.

Raises MeasError when |T| is not above 1 at the first point, never falls through 1 (no unity-gain
crossing), or when the angle at the first point is beyond +-90 deg, i.e. Re T(f[0]) <= 0: not
negative feedback in this convention (a sign slip in the deck would otherwise read as a large
margin), or a sweep that starts above two of the loop's poles.
"""

import numpy as np

from .io import MeasError
from .response import db, falls_below


def phase_margin(f, t):
    """(pm_deg, fu_hz) of the loop gain t (complex) on the sweep f (Hz)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    g = db(t)
    if g[0] <= 0:
        raise MeasError(f"|T| = {10 ** (g[0] / 20):.3g} at {f[0]:g} Hz, not above 1: "
                        "no unity-gain crossing to measure")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90.0:
        raise MeasError(f"angle of T at {f[0]:g} Hz is {phase[0]:.1f} deg, not near 0: "
                        "not negative feedback with T as Middlebrook's loop gain (a sign "
                        "slip?), or the sweep starts above the loop's low poles")
    fu = falls_below(f, g, 0.0, "|T|")
    ph_u = float(np.interp(np.log10(fu), np.log10(f), phase))
    return 180.0 + ph_u, fu


def middlebrook(v_drv, v_load, i_load):
    """Loop gain T from Middlebrook's double injection at one break (complex arrays).

    Voltage injection (a series source, load side = driver side + 1 V): v_drv and v_load are the
    voltages on the driver's and the load's side of the break, so Tv = -v_drv / v_load.
    Current injection (1 A into the driver's side, the series source shorted): i_load is the
    current that flows on into the load; the driver's current is i_load - 1, so
    Ti = -(i_load - 1) / i_load. Then

        T = (Tv Ti - 1) / (Tv + Ti + 2).

    For a driver of Thevenin gain -A and impedance Zs into a load Zl, this is A Zl / (Zs + Zl).
    """
    v_drv = np.asarray(v_drv, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_load = np.asarray(i_load, dtype=complex)
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasError("a zero load-side voltage or current: the injection did not reach "
                        "the break")
    tv = -v_drv / v_load
    ti = -(i_load - 1.0) / i_load
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise MeasError("Tv + Ti + 2 is zero: the two injections disagree")
    return (tv * ti - 1.0) / den


def least(figures):
    """(key, value) of the smallest value in a dict; the first in order on a tie."""
    if not figures:
        raise MeasError("no figures to pick the least from")
    key = min(figures, key=lambda k: figures[k])
    return key, figures[key]
