"""Transient record figures: tone gain by a least-squares sine fit, idle-window averages.

Conventions: t in s, voltages in V, idd in A (positive into the chip). Windows [t0, t1] take the
samples with t0 <= t <= t1 and must lie inside the record.

Sine fit: in the fit window, y(t) = c + sum over each tone f_k of a_k cos(2 pi f_k t)
+ b_k sin(2 pi f_k t), solved by least squares; the tone's amplitude is sqrt(a_k^2 + b_k^2).

    gain_db   = 20 log10(amp_vout(f1) / amp_vsrc(f1))
    cm_err_mv = 1e3 * max over k of |mean(cm_k) - mean(vref)|   (idle window)
    idd_ma    = 1e3 * mean(idd)                                (idle window)
"""

import numpy as np

from .io import MeasError

MIN_WINDOW_POINTS = 10
NO_TONE_V = 1e-9  # a fitted amplitude at or below this (V) is no tone: numerically zero


def window(t, t0, t1, what="window"):
    """Boolean mask of the samples in [t0, t1]; the window must lie inside the record."""
    t = np.asarray(t, dtype=float)
    if not t0 < t1:
        raise MeasError(f"{what} {t0:g} to {t1:g} s is empty")
    slack = 1e-6 * (t[1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasError(f"{what} {t0:g} to {t1:g} s is not inside the record "
                        f"{t[0]:g} to {t[-1]:g} s")
    mask = (t >= t0 - slack) & (t <= t1 + slack)
    if np.count_nonzero(mask) < MIN_WINDOW_POINTS:
        raise MeasError(f"{what} {t0:g} to {t1:g} s holds {np.count_nonzero(mask)} samples, "
                        f"at least {MIN_WINDOW_POINTS} needed")
    return mask


def fit_tones(t, y, freqs):
    """Least-squares fit of a constant and a sine at each frequency (Hz).

    Returns (amplitudes, offset): peak amplitude of each tone in y's unit, and the constant."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    cols = [np.ones_like(t)]
    for fk in freqs:
        w = 2.0 * np.pi * fk * (t - t[0])
        cols += [np.cos(w), np.sin(w)]
    a = np.column_stack(cols)
    # scale-free conditioning check: two tones that the window cannot tell apart fail
    if np.linalg.cond(a) > 1e6:
        raise MeasError(f"sine fit at {', '.join(f'{fk:g}' for fk in freqs)} Hz is "
                        "ill-conditioned in this window (tones too close, or too few samples)")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    amps = [float(np.hypot(coef[1 + 2 * k], coef[2 + 2 * k])) for k in range(len(freqs))]
    return amps, float(coef[0])


def tone_gain_db(t, vsrc, vout, f1, f2):
    """20 log10 of vout's f1 amplitude over vsrc's, both fitted with tones f1 and f2."""
    a_src = fit_tones(t, vsrc, (f1, f2))[0][0]
    a_out = fit_tones(t, vout, (f1, f2))[0][0]
    if a_src <= NO_TONE_V or a_out <= NO_TONE_V:
        raise MeasError(f"no tone at {f1:g} Hz (source {a_src:g} V, output {a_out:g} V)")
    return float(20.0 * np.log10(a_out / a_src))


def check_whole_periods(t0, t1, f, dt, what="fit window"):
    """The window length must be a whole number of periods of f, within 1% of a sample."""
    periods = (t1 - t0) * f
    m = round(periods)
    if m < 1 or abs(t1 - t0 - m / f) > 0.01 * dt:
        raise MeasError(f"{what} {t0:g} to {t1:g} s holds {periods:.4f} periods of {f:g} Hz, "
                        "not a whole number")


def tran_figures(t, vec, dt, f1, f2, idle, fit):
    """Figures of one range's record.

    vec: dict of arrays vsrc, vout, idd, cm1, cml, cm3, vref on t. idle = (T0, T1),
    fit = (T2, T3). Returns dict: gain_db, cm_err_mv, idd_ma."""
    check_whole_periods(fit[0], fit[1], f1, dt)
    wf = window(t, fit[0], fit[1], "fit window")
    gain = tone_gain_db(t[wf], vec["vsrc"][wf], vec["vout"][wf], f1, f2)
    wi = window(t, idle[0], idle[1], "idle window")
    vref = float(np.mean(vec["vref"][wi]))
    cm_err = max(abs(float(np.mean(vec[k][wi])) - vref) for k in ("cm1", "cml", "cm3"))
    return {"gain_db": gain, "cm_err_mv": 1e3 * cm_err,
            "idd_ma": 1e3 * float(np.mean(vec["idd"][wi]))}


def farthest(values, target):
    """(key, value) of the value farthest from target; the first in order on a tie."""
    if not values:
        raise MeasError("no figures to pick from")
    key = max(values, key=lambda k: abs(values[k] - target))
    return key, values[key]


def rising_edge(t, v, level, after=None, what="signal"):
    """Time (s) of the first upward crossing of level, at or after `after`, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = 0 if after is None else int(np.searchsorted(t, after))
    above = v[start:] >= level
    up = np.flatnonzero(~above[:-1] & above[1:])
    if up.size == 0:
        raise MeasError(f"{what} never rises through {level:g} V"
                        + ("" if after is None else f" after {after:g} s"))
    i = start + int(up[0])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def read_code(bits, vdd, what="code"):
    """Integer from bit levels (MSB first), each within 10% of VDD of a rail."""
    code = 0
    for k, v in enumerate(bits):
        v = float(v)
        if abs(v) <= 0.1 * vdd:
            bit = 0
        elif abs(v - vdd) <= 0.1 * vdd:
            bit = 1
        else:
            raise MeasError(f"{what} bit {len(bits) - 1 - k} at {v:.3f} V is at neither rail "
                            f"(VDD {vdd:g} V)")
        code = 2 * code + bit
    return code


def loop_figures(t, vec, vdd, settle=1e-6, before=20e-9):
    """Figures of the tuning loop in one range's record.

    vec holds rstn, done, code5 .. code0 (pin voltages) and cm1, cml, cm3. Returns dict:
    done_us (RSTN's rising edge to DONE's, both at VDD/2), t_done (DONE's edge, s), code (the
    CODE pins at the end of the record), and cm_step_mv, the largest move of any node's common mode within `settle`
    after DONE against its value `before` DONE."""
    half = 0.5 * vdd
    t = np.asarray(t, dtype=float)
    t_rstn = rising_edge(t, vec["rstn"], half, what="RSTN")
    t_done = rising_edge(t, vec["done"], half, after=t_rstn, what="DONE")
    if t_done + settle > t[-1]:
        raise MeasError(f"the record ends {t[-1] - t_done:g} s after DONE, "
                        f"{settle:g} s needed")
    code = read_code([vec[f"code{k}"][-1] for k in range(5, -1, -1)], vdd)
    i0 = int(np.searchsorted(t, t_done - before))
    after = (t >= t_done) & (t <= t_done + settle)
    step = max(float(np.max(np.abs(vec[k][after] - vec[k][i0]))) for k in ("cm1", "cml", "cm3"))
    return {"done_us": 1e6 * (t_done - t_rstn), "t_done": t_done, "code": code,
            "cm_step_mv": 1e3 * step}


def check_done_windows(t_done, idle, tones, settle=1e-6, idle_after=0.5e-6):
    """Fixed windows against DONE's edge (s), which moves with RSTN's phase and the corner.

    DONE's `settle` window must end before the tones start at `tones`, and the idle window
    (T0, T1) must start at least `idle_after` after DONE and end before the tones."""
    if t_done + settle > tones:
        raise MeasError(f"DONE at {t_done:g} s leaves less than {settle:g} s before the tones "
                        f"at {tones:g} s")
    if idle[0] < t_done + idle_after:
        raise MeasError(f"the idle window starts {idle[0] - t_done:g} s after DONE, "
                        f"{idle_after:g} s needed")
    if idle[1] > tones:
        raise MeasError(f"the idle window ends at {idle[1]:g} s, after the tones start at "
                        f"{tones:g} s")
