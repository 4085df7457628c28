"""Node-equation model of the gm-C ladder, and a fit of its effective node capacitances.

Per side, in units of the cells' gm (each node's capacitance C_k becomes the time constant
tau_k = C_k / gm, its conductance G_k the loss eps_k = G_k / gm):

    tau_1 s V1 = Vin - V1 - VL - eps_1 V1
    tau_L s VL = V1  - V3      - eps_L VL
    tau_3 s V3 = VL  - V3      - eps_3 V3          H = a V3 / Vin

(R. Schaumann, "Realization Methods", section 4.2.2: the signal-flow graph of the doubly
terminated third-order ladder.) With eps = 0 and tau = (20, 30, 20) ns the corner is 9.56 MHz
and the DC gain 1/2.

fit() finds tau and eps of each node, the output gain a and the output stage's time constant from a measured response: the
effective capacitance of each node, its bank plus every parasitic on it, is tau_k gm. That is
what the predistortion of the banks needs (section 4.2.3: each node capacitor is its nominal
value less the parasitics on that node).
"""

import numpy as np
from scipy.optimize import least_squares

from .io import MeasError
from .response import corner

TAU_LOW_NS = (20.0, 30.0, 20.0)   # C / gm at 10 / 15 / 10 pF and 0.5 mS


def response(f, tau_ns, eps=(0.0, 0.0, 0.0), a=1.0, tau_out_ns=0.0):
    """H(f) of the node equations; tau in ns, eps dimensionless, a the output gain, tau_out the
    time constant of the output stage (the followers into their loads), ns."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f * 1e-9          # tau in ns
    t1, tl, t3 = tau_ns
    e1, el, e3 = eps
    d1 = t1 * s + 1 + e1
    dl = tl * s + el
    d3 = t3 * s + 1 + e3
    # V3 / Vin from the 3x3 system by elimination: V1 = (Vin - VL)/d1, V3 = VL/d3,
    # dl VL = V1 - V3  =>  VL (dl + 1/d1 + 1/d3) = Vin / d1
    vl = (1.0 / d1) / (dl + 1.0 / d1 + 1.0 / d3)
    return a * vl / d3 / (1 + tau_out_ns * s)


def fit(f, h, f_max=None):
    """Fit tau (ns), eps and a to a measured response h(f) (complex, output/source).

    Uses the points up to f_max (default twice the measured corner). Returns a dict with tau_ns,
    eps, a and the rms fit error in dB. Raises MeasError when the fit does not converge or
    leaves more than 0.2 dB rms error.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    fc = corner(f, h)
    if f_max is None:
        f_max = 2.0 * fc
    keep = f <= f_max
    if np.count_nonzero(keep) < 20:
        raise MeasError("fewer than 20 points below the fit's upper frequency")
    fk, hk = f[keep], h[keep]
    scale = 9.557e6 / fc                # start from the ideal ladder moved to the corner

    def resid(p):
        model = response(fk, p[0:3], p[3:6], p[6], p[7])
        r = np.log(model / hk)            # log error: gain in nepers, phase in radians
        return np.concatenate([r.real, r.imag])

    p0 = np.array([t * scale for t in TAU_LOW_NS] + [0.05, 0.05, 0.05] + [abs(hk[0]) * 2, 0.5])
    sol = least_squares(resid, p0, bounds=([0.1] * 3 + [0.0] * 3 + [0.01, 0.0],
                                           [1e4] * 3 + [1.0] * 3 + [10.0, 100.0]))
    if not sol.success:
        raise MeasError(f"ladder fit did not converge: {sol.message}")
    r = resid(sol.x)
    rms_db = float(np.sqrt(np.mean(r[: len(fk)] ** 2)) * 20 / np.log(10))
    if rms_db > 0.2:
        raise MeasError(f"ladder fit leaves {rms_db:.3f} dB rms: the response is not this ladder")
    return {"tau_ns": tuple(sol.x[0:3]), "eps": tuple(sol.x[3:6]), "a": float(sol.x[6]),
            "tau_out_ns": float(sol.x[7]), "rms_db": rms_db}


def tau_for_corner(fc_hz, eps, ratios=TAU_LOW_NS):
    """Time constants in the ratios 2:3:2 that give the corner fc_hz with these losses (ns)."""
    f = np.logspace(np.log10(fc_hz) - 1.5, np.log10(fc_hz) + 0.5, 801)
    k = 1.0
    for _ in range(30):                 # the corner scales almost exactly as 1/k
        got = corner(f, response(f, [k * t for t in ratios], eps))
        k *= got / fc_hz
        if abs(got / fc_hz - 1) < 1e-6:
            break
    return tuple(k * t for t in ratios)
