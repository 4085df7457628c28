import math

import numpy as np
import pytest

from vireo_meas import fit, io
from vireo_meas.io import MeasError

GM, GM3, A5 = 0.506e-3, -0.195e-3, -0.45e-3


def cell_sweep(gm=GM, gm3=GM3, a5=A5, offset=1e-7):
    vd = np.arange(-0.3, 0.3001, 0.002)
    return vd, offset + gm * vd + 2e-6 * vd ** 2 + gm3 * vd ** 3 + a5 * vd ** 5


def test_known_polynomial_recovered():
    gm, gm3 = fit.transfer(*cell_sweep(), 0.2)
    assert gm == pytest.approx(GM, rel=1e-9)
    assert gm3 == pytest.approx(GM3, rel=1e-6)


def test_swapped_sign_caught():
    vd, i = cell_sweep()
    with pytest.raises(MeasError, match="not positive"):
        fit.transfer(vd, -i, 0.2)


def test_factor_of_two_caught():
    f = np.logspace(6, 8, 41)
    y21 = GM * np.exp(-2j * np.pi * f * 20e-12)
    assert fit.agree(GM, y21) == pytest.approx(GM, rel=1e-6)
    with pytest.raises(MeasError, match="ac run"):
        fit.agree(GM, 2 * y21)
    # the cubic term is not confused with a doubled one
    gm, gm3 = fit.transfer(*cell_sweep(gm3=2 * GM3), 0.2)
    assert gm3 == pytest.approx(2 * GM3, rel=1e-6)


def test_garbled_sweep_fails():
    vd, i = cell_sweep()
    bad = i.copy()
    bad[40] = math.nan
    with pytest.raises(MeasError, match="NaN"):
        fit.transfer(vd, bad, 0.2)
    with pytest.raises(MeasError, match="not increasing"):
        fit.transfer(vd[::-1], i, 0.2)
    with pytest.raises(MeasError, match="does not cover"):
        fit.transfer(vd[vd > -0.1], i[vd > -0.1], 0.2)
    with pytest.raises(MeasError, match="points"):
        fit.transfer(vd[:5], i[:5], 0.2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cell_vd.txt"
    vd, i = cell_sweep()
    rows = [f"{v:.9e} {c:.9e}" for v, c in zip(vd, i)]
    rows[100] = rows[100][:12]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasError, match="columns"):
        io.read_wrdata(path, 1, False, fit.MIN_POINTS)


def test_slope_and_crossing():
    x = np.arange(0.3, 1.4001, 0.005)
    y = -130e-6 * (x - 0.92)
    assert fit.slope(x, y, 0.92, 0.05, "vctl") == pytest.approx(-130e-6, rel=1e-9)
    assert fit.crossing(x, y, "vctl") == pytest.approx(0.92, abs=1e-9)
    with pytest.raises(MeasError, match="no zero crossing"):
        fit.crossing(x, y + 1e-3, "vctl")
    with pytest.raises(MeasError, match="crossings"):
        fit.crossing(x, np.sin(20 * x), "vctl")


def test_capacitance_and_excess_phase():
    f = np.logspace(6, 8, 41)
    w = 2 * np.pi * f
    assert fit.capacitance(f, 11.6e-6 + 1j * w * 57e-15, 2e6, 40e6) == pytest.approx(57e-15)
    tau = fit.excess_delay(f, GM * np.exp(-1j * w * 25e-12), 2e6, 40e6)
    assert tau == pytest.approx(25e-12, rel=1e-9)
    lead = fit.excess_delay(f, GM * np.exp(1j * w * 25e-12), 2e6, 40e6)
    assert lead == pytest.approx(-25e-12, rel=1e-9)
    with pytest.raises(MeasError, match="beyond"):
        fit.excess_delay(f, -GM * np.exp(-1j * w * 25e-12), 2e6, 40e6)
    with pytest.raises(MeasError, match="not positive"):
        fit.capacitance(f, 11.6e-6 - 1j * w * 57e-15, 2e6, 40e6)


def test_corner_error():
    assert fit.corner_error_pct(19.251e6, 19.18e6) == pytest.approx(0.3702, abs=1e-4)
    assert fit.corner_error_pct(9.0e6, 10.0e6) == pytest.approx(-10.0)
