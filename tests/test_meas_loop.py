"""Phase margin of known loops, and the least of three picked in either order."""

import numpy as np
import pytest

from vireo_meas import loop
from vireo_meas.io import MeasError


def grid(f_lo=1e4, f_hi=3e9, per_decade=40):
    n = int(np.ceil(np.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def test_one_pole_loop_near_90():
    # T = A / (1 + s/p): fu = p sqrt(A^2 - 1), PM = 180 - atan(fu/p) = 90.06 deg at A = 1000
    f = grid()
    a, p = 1000.0, 50e3
    pm, fu = loop.phase_margin(f, a / (1 + 1j * f / p))
    assert fu == pytest.approx(p * np.sqrt(a * a - 1), rel=2e-3)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(a * a - 1))), abs=0.1)
    assert 89.9 < pm < 90.2


@pytest.mark.parametrize("ratio", [1.0, 2.0, 0.5])
def test_two_pole_loop(ratio):
    # T = A / ((1 + s/p1)(1 + s/p2)); exact fu found numerically on a dense grid
    a, p1 = 1000.0, 50e3
    p2 = ratio * 50e6
    t_of = lambda f: a / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    dense = np.logspace(6, 9, 300001)
    fu = dense[np.argmin(np.abs(np.abs(t_of(dense)) - 1))]
    expected = 180 + np.degrees(np.angle(t_of(fu)))
    f = grid()
    pm, fu_meas = loop.phase_margin(f, t_of(f))
    assert fu_meas == pytest.approx(fu, rel=3e-3)
    assert pm == pytest.approx(expected, abs=0.3)
    if ratio == 1.0:
        assert pm == pytest.approx(51.8, abs=0.3)   # second pole at 50 MHz, fu about 39 MHz


def test_three_pole_phase_unwraps_past_180():
    # angle falls below -180 before |T| crosses 1: unwrapped, the margin is negative
    a, p = 1000.0, 1e6
    f = grid()
    t = a / (1 + 1j * f / p) ** 3
    pm, _ = loop.phase_margin(f, t)
    assert pm < -50


def test_never_crosses_fails():
    f = grid()
    with pytest.raises(MeasError, match="no crossing"):
        loop.phase_margin(f, 1000 / (1 + 1j * f / 1e12))
    with pytest.raises(MeasError, match="not above 1"):
        loop.phase_margin(f, 0.5 / (1 + 1j * f / 1e6))


@pytest.mark.parametrize("a, pole", [(1e3, 50e3), (1e5, 100.0)])  # pole above, far below f[0]
def test_sign_slip_fails(a, pole):
    f = grid()
    pm, _ = loop.phase_margin(f, a / (1 + 1j * f / pole))    # right sign (angle down to -89.4)
    assert pm == pytest.approx(90.0, abs=0.5)
    with pytest.raises(MeasError, match="not negative feedback"):
        loop.phase_margin(f, -a / (1 + 1j * f / pole))


@pytest.mark.parametrize("order", [("v1", "vl", "v3"), ("v3", "vl", "v1"), ("vl", "v3", "v1")])
def test_least_in_any_order(order):
    values = {"v1": 71.5, "vl": 58.2, "v3": 64.0}
    assert loop.least({k: values[k] for k in order}) == ("vl", 58.2)


def test_middlebrook_recovers_the_return_ratio():
    # driver of Thevenin gain -A, impedance Zs, into a load Zl: T = A Zl / (Zs + Zl)
    f = grid()
    a = 300.0 / (1 + 1j * f / 1e6)
    zs = 5e3 * (1 + 1j * f / 200e6)
    zl = 1.0 / (1e-6 + 1j * 2 * np.pi * f * 0.5e-12)
    v_load = 1.0 / (1.0 + a + zs / zl)
    v_drv = v_load - 1.0
    i_load = (1.0 / ((a + 1.0) / zs + 1.0 / zl)) / zl
    t = loop.middlebrook(v_drv, v_load, i_load)
    assert np.allclose(t, a * zl / (zs + zl), rtol=1e-9)
    # the voltage ratio alone is wrong where the load is not much larger than the driver
    tv = -v_drv / v_load
    assert np.max(np.abs(tv / t - 1)) > 0.01


def test_middlebrook_sign_slip_fails_the_margin():
    # a swapped injection (driver and load sides exchanged) gives T near -1 at low frequency
    f = grid()
    a = 300.0 / (1 + 1j * f / 1e6)
    zs, zl = 5e3, 1e6
    v_load = 1.0 / (1.0 + a + zs / zl)
    v_drv = v_load - 1.0
    i_load = (1.0 / ((a + 1.0) / zs + 1.0 / zl)) / zl
    with pytest.raises(MeasError):
        loop.phase_margin(f, loop.middlebrook(v_load, v_drv, i_load))
