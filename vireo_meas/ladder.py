"""Node-equation model of the gm-C ladder, and the time constants that give a corner.

Per side, in units of the cells' gm (each node's capacitance C_k becomes the time constant
tau_k = C_k / gm, its conductance G_k the loss eps_k = G_k / gm):

    tau_1 s V1 = Vin - V1 - VL - eps_1 V1
    tau_L s VL = V1  - V3      - eps_L VL
    tau_3 s V3 = VL  - V3      - eps_3 V3          H = a V3 / Vin

(R. Schaumann, "Realization Methods", section 4.2.2: the signal-flow graph of the doubly
terminated third-order ladder.) With eps = 0 and tau = (20, 30, 20) ns the corner is 9.56 MHz
and the DC gain 1/2.

The bank predistortion (scripts/predistort.py) measures each node's capacitance and conductance
directly (block bench node_cap) and uses tau_for_corner() to find the time constants that put a
range's corner where it belongs with those losses (section 4.2.3: each node capacitor is its
nominal value less the parasitics on that node). A response alone does not fix the nodes: H is
a / (d1 dL d3 + d1 + d3) with d1 = tau_1 s + 1 + eps_1, dL = tau_L s + eps_L,
d3 = tau_3 s + 1 + eps_3, a cubic with four coefficients against seven unknowns, and it is
symmetric in d1 and d3.
"""

import numpy as np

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
