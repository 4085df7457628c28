"""The node-equation ladder model and the fit that the bank predistortion uses."""

import numpy as np
import pytest

from vireo_meas import ladder, response


def grid(f_lo=1e5, f_hi=3e8, per_decade=50):
    n = int(np.ceil(np.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def test_ideal_ladder_corner_and_gain():
    # tau = C/gm = 20/30/20 ns (10/15/10 pF at 0.5 mS): DC gain 1/2, corner 9.56 MHz
    f = grid()
    h = ladder.response(f, ladder.TAU_LOW_NS)
    assert abs(h[0]) == pytest.approx(0.5, rel=1e-4)
    assert response.corner(f, h) == pytest.approx(9.560e6, rel=2e-3)
    # halving every time constant doubles the corner (the high range)
    h2 = ladder.response(f, [t / 2 for t in ladder.TAU_LOW_NS])
    assert response.corner(f, h2) / response.corner(f, h) == pytest.approx(2.0, rel=2e-3)


def test_a_response_does_not_fix_the_nodes():
    # why predistort.py measures the nodes (bench node_cap) instead of fitting a response:
    # V1 and V3 exchanged, with their losses, give the same response to the last digit
    f = grid()
    h13 = ladder.response(f, (21.0, 28.5, 19.4), (0.06, 0.03, 0.045))
    h31 = ladder.response(f, (19.4, 28.5, 21.0), (0.045, 0.03, 0.06))
    assert np.allclose(h13, h31, rtol=1e-12)


def test_tau_for_corner_lands_on_the_corner():
    eps = (0.05, 0.05, 0.05)
    tau = ladder.tau_for_corner(19.2e6, eps, [t / 2 for t in ladder.TAU_LOW_NS])
    f = grid()
    assert response.corner(f, ladder.response(f, tau, eps)) == pytest.approx(19.2e6, rel=2e-3)
    assert tau[1] / tau[0] == pytest.approx(1.5) and tau[2] == pytest.approx(tau[0])
