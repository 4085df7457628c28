"""Noise integration of known flat and 1/f densities, and input referral through |H|."""

import numpy as np
import pytest

from vireo_meas import noise
from vireo_meas.io import MeasError


def grid(f_lo, f_hi, per_decade):
    n = int(np.ceil(np.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def test_flat_density():
    f = grid(1e3, 1e8, 40)
    vn = noise.integrate_band(f, np.full(f.size, 10e-9), 1e4, 5.3e6)   # 5.3 MHz: off grid
    assert vn == pytest.approx(10e-9 * np.sqrt(5.3e6 - 1e4), rel=1e-9)


def test_one_over_f_density():
    # density^2 = K / f: integral K ln(f_hi / f_lo)
    f = grid(1e3, 1e8, 40)
    k = (100e-9) ** 2 * 1e4
    vn = noise.integrate_band(f, np.sqrt(k / f), 1e4, 9.6e6)
    assert vn == pytest.approx(np.sqrt(k * np.log(9.6e6 / 1e4)), rel=1e-3)


def test_input_referred_through_gain():
    # flat 20 nV/rtHz at the input, H a one-pole at 2 MHz with gain 0.5, on its own grid
    f_n = grid(1e3, 1e9, 40)
    f_h = grid(1e4, 1e9, 50)
    h = 0.5 / (1 + 1j * f_h / 2e6)
    onoise = 20e-9 * 0.5 / np.sqrt(1 + (f_n / 2e6) ** 2)
    fig = noise.noise_figures(f_n, onoise, f_h, h, 1e4)
    assert fig["fc_hz"] == pytest.approx(2e6, rel=2e-3)
    assert fig["vn_v"] == pytest.approx(20e-9 * np.sqrt(fig["fc_hz"] - 1e4), rel=1e-3)
    assert fig["vn_v"] == pytest.approx(20e-9 * np.sqrt(2e6 - 1e4), rel=2e-3)


def test_band_outside_noise_grid_fails():
    f = grid(2e4, 1e8, 40)
    with pytest.raises(MeasError, match="not inside"):
        noise.integrate_band(f, np.full(f.size, 1e-8), 1e4, 1e6)


def test_gain_grid_must_cover_band():
    f_n = grid(1e3, 1e9, 40)
    f_h = grid(1e5, 1e9, 40)                    # starts above 10 kHz
    h = 1 / (1 + 1j * f_h / 2e6)
    with pytest.raises(MeasError, match="does not cover"):
        noise.noise_figures(f_n, np.full(f_n.size, 1e-8), f_h, h, 1e4)


def test_no_corner_fails():
    f = grid(1e3, 1e8, 40)
    with pytest.raises(MeasError, match="no crossing"):
        noise.noise_figures(f, np.full(f.size, 1e-8), f, 1 / (1 + 1j * f / 1e9), 1e4)


def test_zero_density_fails():
    f = grid(1e3, 1e8, 40)
    d = np.full(f.size, 1e-8)
    d[50] = 0.0
    with pytest.raises(MeasError, match="zero"):
        noise.integrate_band(f, d, 1e4, 1e7)
