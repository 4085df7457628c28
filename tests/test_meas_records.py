"""Two-tone, sweep and multitone figures from synthetic records with known answers."""

import numpy as np
import pytest

from vireo_meas import records
from vireo_meas.io import MeasError

F1, F2, DT = 1.9e6, 2.1e6, 0.5e-9


def two_tone_record(im3_low=-60.0, im3_high=-62.0, amp=0.05, span=10e-6, extra=()):
    t = 2e-6 + np.arange(int(round(span / DT)) + 1) * DT
    w = 2 * np.pi * t
    v = (1e-3 + amp * np.sin(w * F1 + 0.2) + amp * np.sin(w * F2 - 0.9)
         + amp * 10 ** (im3_low / 20) * np.sin(w * (2 * F1 - F2) + 1.3)
         + amp * 10 ** (im3_high / 20) * np.cos(w * (2 * F2 - F1)))
    for f, a in extra:
        v = v + a * np.sin(w * f)
    return t, v


def test_two_tone_recovers_im3():
    t, v = two_tone_record()
    fig = records.two_tone(t, v, F1, F2)
    assert fig["im3_low_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert fig["im3_high_dbc"] == pytest.approx(-62.0, abs=0.01)
    assert fig["im3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert fig["a1_v"] == pytest.approx(0.05, rel=1e-4)
    assert fig["floor_dbc"] < -200


def test_two_tone_floor_sees_a_spur_off_the_products():
    t, v = two_tone_record(extra=[(8.8e6, 0.05e-4)])     # bin 88: no product up to order 7
    assert records.two_tone(t, v, F1, F2)["floor_dbc"] == pytest.approx(-80.0, abs=0.01)


def test_tone_off_the_grid_fails():
    t, v = two_tone_record()
    with pytest.raises(MeasError, match="not coherent"):
        records.two_tone(t, v, 1.95e6, F2)


def test_record_not_coherent_fails():
    t, v = two_tone_record(span=10.25e-6)
    with pytest.raises(MeasError, match="not coherent"):
        records.two_tone(t, v, F1, F2)


def cubic_sweep(iip3=2.0, floor_dbc=None):
    amps = np.array([0.01, 0.02, 0.05, 0.1, 0.2])
    im3 = 20 * np.log10((amps / iip3) ** 2)
    if floor_dbc is not None:
        im3 = np.maximum(im3, floor_dbc)
    return amps, im3, 0.45 * amps


def test_intercept_of_a_cubic():
    amps, im3, out = cubic_sweep()
    iip3, oip3, used = records.intercept(amps, im3, out)
    assert iip3 == pytest.approx(2.0, rel=1e-9)
    assert oip3 == pytest.approx(0.9, rel=1e-9)
    assert used == 5


def test_intercept_stops_where_the_slope_bends():
    amps, im3, out = cubic_sweep()
    im3[-1] += 3.0
    assert records.intercept(amps, im3, out)[2] == 4


def test_intercept_on_a_floor_fails():
    amps, im3, out = cubic_sweep(floor_dbc=-80.0)
    with pytest.raises(MeasError, match="small-signal"):
        records.intercept(amps, im3, out)


def test_level_crossing():
    amps = [100, 200, 400, 800]
    dbc = [-64.0, -52.0, -40.0 - 6.0, -34.0]
    assert records.level_crossing(amps, dbc) == pytest.approx(400 * 2 ** 0.5, rel=1e-9)
    assert records.level_crossing(amps, [-70, -60, -55, -50]) is None
    with pytest.raises(MeasError, match="already"):
        records.level_crossing(amps, [-35, -30, -25, -20])


def test_tone_plan_is_fixed_by_its_seed():
    freqs, phases = records.tone_plan(20, 0.5e6, 60e6, 25e3, 7)
    again = records.tone_plan(20, 0.5e6, 60e6, 25e3, 7)
    bins = np.round(freqs / 25e3).astype(int)
    assert np.all(bins % 2 == 1) and len(set(bins)) == 20
    assert np.array_equal(phases, again[1])
    assert records.crest_factor([1e6], [0.3], 25e3) == pytest.approx(np.sqrt(2), rel=1e-6)


def test_multitone_floor_and_gains():
    freqs, phases = records.tone_plan(8, 0.5e6, 20e6, 25e3, 3)
    t, s = records.multitone_wave(freqs, phases, 25e3, points=80000)
    v = 0.01 * s + 0.01 * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3.1e6 * t)
    fig = records.multitone(t, v, freqs, 9.6e6)
    assert fig["amps_v"] == pytest.approx(0.01, rel=1e-6)
    assert fig["im_max_dbc"] == pytest.approx(-70.0, abs=0.01)


def test_figure_of_merit():
    dr = records.dynamic_range_db(0.25, 250e-6)
    assert dr == pytest.approx(60.0)
    assert records.fom_joule(3.6e-3, 3, 10e6, dr) == pytest.approx(1.2e-16)
