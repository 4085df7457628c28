"""Corner, DC gain and attenuation on the ideal scaled ladder (scipy) and one-pole responses.

The ladder: doubly terminated third-order low-pass, Rs = RL = 1 kOhm, C1 = C3 = 20 nF,
L2 = 30 mH, scaled by 1000 in frequency (C1 = C3 = 20 pF, L2 = 30 uH), H(s) = V3/Vs.
The design's plan gives fc = 9.557 MHz, DC gain -6.02 dB, 30.7 dB attenuation at 3 fc.
"""

import numpy as np
import pytest
from numpy.polynomial import polynomial as P
from scipy import signal

from vireo_meas import response
from vireo_meas.io import MeasError


def ladder_ba(scale=1.0):
    """(b, a) of V3/Vs for the scaled ladder; scale multiplies every frequency."""
    rs = rl = 1e3
    c1 = c3 = 20e-12 / scale
    l2 = 30e-6 / scale

    def chain(m, n):  # product of two ABCD matrices of polynomials in s (ascending powers)
        return [[P.polyadd(P.polymul(m[i][0], n[0][j]), P.polymul(m[i][1], n[1][j]))
                 for j in range(2)] for i in range(2)]

    def series(z):
        return [[[1.0], z], [[0.0], [1.0]]]

    def shunt(y):
        return [[[1.0], [0.0]], [y, [1.0]]]

    m = series([rs])
    for stage in (shunt([0.0, c1]), series([0.0, l2]), shunt([0.0, c3])):
        m = chain(m, stage)
    den = P.polyadd(m[0][0], P.polymul(m[0][1], [1.0 / rl]))   # Vs/V3 = A + B/RL
    return [1.0], den[::-1]


def ladder(f, scale=1.0):
    b, a = ladder_ba(scale)
    return signal.freqs(b, a, 2 * np.pi * np.asarray(f))[1]


def sweep(f_lo=1e5, f_hi=3e8, per_decade=40):
    n = int(np.ceil(np.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def test_ladder_matches_the_plan():
    f = sweep()
    fig = response.ac_figures(f, ladder(f))
    assert fig["fc_hz"] == pytest.approx(9.557e6, rel=3e-3)
    assert fig["dc_gain_db"] == pytest.approx(-6.02, abs=0.02)
    assert fig["att_db"] == pytest.approx(30.7, abs=0.1)


def test_ladder_scaled_by_two():
    f = sweep()
    low = response.ac_figures(f, ladder(f))
    high = response.ac_figures(f, ladder(f, 2.0))
    assert high["fc_hz"] / low["fc_hz"] == pytest.approx(2.0, rel=2e-3)
    assert high["att_db"] == pytest.approx(low["att_db"], abs=0.05)


def test_one_pole_corner_and_attenuation():
    # |H| = 1/sqrt(1 + (f/fp)^2): corner fp (relative to DC), attenuation 10 log10(10) at 3 fp
    f = sweep(1e3, 1e8)
    fp = 2.2e6
    fig = response.ac_figures(f, 0.5 / (1 + 1j * f / fp))
    assert fig["fc_hz"] == pytest.approx(fp, rel=2e-3)
    assert fig["att_db"] == pytest.approx(10.0, abs=0.02)
    assert fig["dc_gain_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_corner_is_the_first_crossing():
    # a response that dips below -3 dB, recovers and falls again: the first crossing counts
    f = sweep(1e5, 1e8)
    g = np.where((f > 1e6) & (f < 2e6), -4.0, 0.0) + np.where(f > 2e7, -20.0, 0.0)
    fc = response.corner(f, 10 ** (g / 20))
    assert 9e5 < fc < 1.1e6


def test_no_crossing_fails():
    f = sweep(1e5, 1e8)
    with pytest.raises(MeasError, match="no crossing"):
        response.corner(f, 1 / (1 + 1j * f / 1e9))


def test_three_times_corner_beyond_sweep_fails():
    f = sweep(1e5, 2e7)
    with pytest.raises(MeasError, match="outside the sweep"):
        response.ac_figures(f, ladder(f))
