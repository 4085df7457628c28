"""Input-referred noise integrated over a band.

Conventions: f in Hz; onoise the output noise density in V/sqrt(Hz) (ngspice onoise_spectrum);
H the gain from the differential source to the differential output (complex or magnitude).

    vin(f)  = onoise(f) / |H(f)|            (|H| in dB interpolated onto the noise grid in log f)
    vn_rms  = sqrt( integral from f_lo to f_hi of vin(f)^2 df )

The integral is a trapezoid in linear f over the noise grid's points inside the band, with the
two end points added at f_lo and f_hi, their vin^2 interpolated linearly in log f and log vin^2
(exact for a flat or a 1/f density). The band must lie inside both grids.
"""

import numpy as np

from .io import MeasError
from .response import corner, db


def _loglog_at(f, p, fx):
    return float(10.0 ** np.interp(np.log10(fx), np.log10(f), np.log10(p)))


def integrate_band(f, density, f_lo, f_hi):
    """sqrt of the integral of density^2 from f_lo to f_hi (same unit as density * sqrt(Hz))."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(density, dtype=float) ** 2
    if not f_lo < f_hi:
        raise MeasError(f"noise band is empty: {f_lo:g} Hz to {f_hi:g} Hz")
    if f_lo < f[0] or f_hi > f[-1]:
        raise MeasError(f"noise band {f_lo:g} to {f_hi:g} Hz is not inside the grid "
                        f"{f[0]:g} to {f[-1]:g} Hz")
    if np.any(p <= 0):
        raise MeasError("noise density of zero or less")
    inside = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[inside], [f_hi]))
    pb = np.concatenate(([_loglog_at(f, p, f_lo)], p[inside], [_loglog_at(f, p, f_hi)]))
    return float(np.sqrt(np.sum(0.5 * (pb[1:] + pb[:-1]) * np.diff(fb))))


def input_density(f_noise, onoise, f_h, h, f_lo, f_hi):
    """(f, vin) on the noise grid restricted to [f_lo, f_hi] plus its neighbours;
    |H| is interpolated in dB and log f from its own grid, which must cover the band."""
    f_noise = np.asarray(f_noise, dtype=float)
    f_h = np.asarray(f_h, dtype=float)
    if f_lo < f_h[0] or f_hi > f_h[-1]:
        raise MeasError(f"gain grid {f_h[0]:g} to {f_h[-1]:g} Hz does not cover the noise "
                        f"band {f_lo:g} to {f_hi:g} Hz")
    # keep one grid point beyond each band end, inside the gain grid, for the end interpolation
    i0 = max(int(np.searchsorted(f_noise, f_lo, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(f_noise, f_hi, side="left")) + 1, len(f_noise))
    fs = f_noise[i0:i1]
    keep = (fs >= f_h[0]) & (fs <= f_h[-1])
    fs = fs[keep]
    on = np.asarray(onoise, dtype=float)[i0:i1][keep]
    if len(fs) < 2:
        raise MeasError("noise grid has fewer than 2 points in the band")
    gain_db = np.interp(np.log10(fs), np.log10(f_h), db(h))
    return fs, on / 10.0 ** (gain_db / 20.0)


def noise_figures(f_noise, onoise, f_h, h, f_lo=1e4):
    """dict: fc_hz (-3 dB corner of H, as in the ac bench), vn_v (input-referred rms noise,
    V, integrated from f_lo to fc)."""
    fc = corner(f_h, h)
    if fc <= f_lo:
        raise MeasError(f"corner {fc:g} Hz is not above the band start {f_lo:g} Hz")
    fs, vin = input_density(f_noise, onoise, f_h, h, f_lo, fc)
    return {"fc_hz": fc, "vn_v": integrate_band(fs, vin, f_lo, fc)}
