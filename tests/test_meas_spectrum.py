"""HD2/HD3 from a synthetic coherent tone with known harmonics."""

import numpy as np
import pytest

from vireo_meas import spectrum
from vireo_meas.io import MeasError

F0, DT = 2e6, 1e-9


def tone(n, hd2_dbc=-50.0, hd3_dbc=-40.0, amp=0.15, t0=3e-6):
    t = t0 + np.arange(n) * DT
    w = 2 * np.pi * F0 * t
    v = (0.02 + amp * np.sin(w + 0.3)
         + amp * 10 ** (hd2_dbc / 20) * np.cos(2 * w + 1.1)
         + amp * 10 ** (hd3_dbc / 20) * np.sin(3 * w - 0.7))
    return t, v


@pytest.mark.parametrize("n", [2500, 2501])   # 5 periods; with or without the repeated end
def test_known_harmonics(n):
    t, v = tone(n)
    fig = spectrum.hd_figures(t, v, F0)
    assert fig["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert fig["hd2_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert fig["fund_v"] == pytest.approx(0.15, rel=1e-3)


def test_harmonics_not_swapped():
    t, v = tone(2501, hd2_dbc=-37.0, hd3_dbc=-61.0)
    fig = spectrum.hd_figures(t, v, F0)
    assert fig["hd3_dbc"] == pytest.approx(-61.0, abs=0.1)
    assert fig["hd2_dbc"] == pytest.approx(-37.0, abs=0.1)


@pytest.mark.parametrize("n", [2250, 2502, 2503])   # 4.5 periods; one or two samples over
def test_not_coherent_fails(n):
    t, v = tone(n)
    with pytest.raises(MeasError, match="not coherent"):
        spectrum.hd_figures(t, v, F0)


def test_coherence_tolerance_is_one_percent_of_a_sample():
    t, v = tone(2501)
    span = t - t[0]
    spectrum.hd_figures(t[0] + span * (1 + 0.005 / 2500), v, F0)   # 0.5% of a sample long
    with pytest.raises(MeasError, match="not coherent"):
        spectrum.hd_figures(t[0] + span * (1 + 0.02 / 2500), v, F0)  # 2% of a sample long


def test_third_harmonic_above_nyquist_fails():
    t = np.arange(11) * 100e-9                        # 10 MHz sampling, 2 periods of 2 MHz
    with pytest.raises(MeasError, match="Nyquist"):
        spectrum.hd_figures(t, np.sin(2 * np.pi * F0 * t), F0)
