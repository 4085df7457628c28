"""Tone gain by sine fit, CM error and idle current from a known record."""

import numpy as np
import pytest

from vireo_meas import tran
from vireo_meas.io import MeasError

F1, F2, DT = 1e6, 28.8e6, 2e-9
IDLE, FIT = (2e-6, 4e-6), (5e-6, 9e-6)      # fit window: 4 periods of 1 MHz


def record(gain_db=-6.5, vref=1.08, cm_offsets=(3e-3, -7e-3, 5e-3), idd=1.9e-3):
    t = np.arange(5001) * DT                 # 0 to 10 us
    on = t >= 4.5e-6
    w1, w2 = 2 * np.pi * F1 * t, 2 * np.pi * F2 * t
    vsrc = on * (0.1 * np.sin(w1) + 0.1 * np.sin(w2 + 0.4))
    g = 10 ** (gain_db / 20)
    vout = on * (g * 0.1 * np.sin(w1 - 0.35) + 0.004 * np.sin(w2 - 1.0)
                 + 0.001 * np.sin(3 * w1)) + 0.002
    ripple = 1e-3 * np.sin(2 * np.pi * 7.3e6 * t)
    vec = {"vsrc": vsrc, "vout": vout, "idd": idd + 1e-5 * ripple / 1e-3,
           "vref": vref + 0.5 * ripple}
    for name, off in zip(("cm1", "cml", "cm3"), cm_offsets):
        vec[name] = vref + off + ripple
    return t, vec


def test_known_record():
    t, vec = record()
    fig = tran.tran_figures(t, vec, DT, F1, F2, IDLE, FIT)
    assert fig["gain_db"] == pytest.approx(-6.5, abs=0.01)
    assert fig["cm_err_mv"] == pytest.approx(7.0, abs=0.05)
    assert fig["idd_ma"] == pytest.approx(1.9, abs=0.005)


def test_fit_separates_the_second_tone():
    t, vec = record(gain_db=-20.0)
    vec["vout"] = vec["vout"] + 0.05 * np.sin(2 * np.pi * F2 * t)   # large f2 at the output
    fig = tran.tran_figures(t, vec, DT, F1, F2, IDLE, FIT)
    assert fig["gain_db"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_farthest_from_minus_six(order):
    gains = {"low": -6.5, "high": -5.2}
    assert tran.farthest({k: gains[k] for k in order}, -6.0) == ("high", -5.2)


def test_windows_must_be_inside_the_record():
    t, vec = record()
    with pytest.raises(MeasError, match="not inside"):
        tran.tran_figures(t, vec, DT, F1, F2, (9e-6, 11e-6), FIT)
    with pytest.raises(MeasError, match="empty"):
        tran.tran_figures(t, vec, DT, F1, F2, (4e-6, 2e-6), FIT)


def test_fit_window_not_whole_periods_fails():
    t, vec = record()
    with pytest.raises(MeasError, match="not a whole number"):
        tran.tran_figures(t, vec, DT, F1, F2, IDLE, (5e-6, 8.5e-6))


def test_same_tone_twice_fails():
    t, vec = record()
    with pytest.raises(MeasError, match="ill-conditioned"):
        tran.tran_figures(t, vec, DT, F1, F1, IDLE, FIT)


def test_no_source_tone_fails():
    t, vec = record()
    vec["vsrc"] = np.zeros_like(t)
    with pytest.raises(MeasError, match="no tone"):
        tran.tran_figures(t, vec, DT, F1, F2, IDLE, FIT)


def loop_record(vdd=1.8, t_rstn=4e-6, t_done=6.083e-6, code=37, step=6e-3):
    t = np.arange(6001) * DT                 # 0 to 12 us
    ramp = lambda t0: vdd * np.clip((t - t0) / 0.2e-9 + 0.5, 0, 1)
    vec = {"rstn": ramp(t_rstn), "done": ramp(t_done)}
    for k in range(6):
        vec[f"code{k}"] = np.full_like(t, vdd * ((code >> k) & 1))
    for n, name in enumerate(("cm1", "cml", "cm3")):
        kick = (n == 1) * step * (t >= t_done)
        vec[name] = 1.08 + kick
    return t, vec


def test_loop_known_record():
    fig = tran.loop_figures(*loop_record(), 1.8)
    assert fig["done_us"] == pytest.approx(2.083, abs=0.002)
    assert fig["code"] == 37
    assert fig["cm_step_mv"] == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("code", [1, 32, 62])
def test_loop_code_bit_order(code):
    assert tran.loop_figures(*loop_record(code=code), 1.8)["code"] == code


def test_loop_needs_done_after_rstn():
    t, vec = loop_record()
    vec["done"] = np.zeros_like(t)
    with pytest.raises(MeasError, match="DONE never rises"):
        tran.loop_figures(t, vec, 1.8)
    t, vec = loop_record(t_done=3e-6)        # DONE before RSTN: not a loop that ran
    with pytest.raises(MeasError, match="DONE never rises"):
        tran.loop_figures(t, vec, 1.8)


def test_loop_bit_between_rails_fails():
    t, vec = loop_record()
    vec["code3"][-1] = 0.9
    with pytest.raises(MeasError, match="neither rail"):
        tran.loop_figures(t, vec, 1.8)


def test_loop_gives_done_time():
    fig = tran.loop_figures(*loop_record(t_done=5.043e-6), 1.8)
    assert fig["t_done"] == pytest.approx(5.043e-6, abs=2e-9)


def test_done_windows_hold():
    tran.check_done_windows(5.085e-6, (5.6e-6, 6.1208e-6), 6.2e-6)


@pytest.mark.parametrize("t_done, idle, match", [
    (5.25e-6, (5.6e-6, 6.1e-6), "less than"),          # DONE late: its 1 us runs into the tones
    (5.15e-6, (5.6e-6, 6.1e-6), "starts"),             # idle window too soon after DONE
    (5.0e-6, (5.6e-6, 6.3e-6), "ends"),                # idle window runs into the tones
])
def test_done_windows_fail(t_done, idle, match):
    with pytest.raises(MeasError, match=match):
        tran.check_done_windows(t_done, idle, 6.2e-6)
