"""Harmonic distortion of a coherent record by a rectangular-window FFT.

The record (t, v) is uniformly sampled and holds a whole number M of periods of f0: either its
N samples span N dt = M / f0 (the record repeats after its last sample), or its span from first
to last sample is M / f0 (the last sample repeats the first, as ngspice `linearize` gives from
tstart to tstop; it is then dropped). "Whole" means within 1% of a sample step. With coherent
sampling the tone n f0 falls exactly on FFT bin n M, and its peak amplitude is 2 |X[n M]| / N.

    hd_n_dbc = 20 log10(|X(n f0)| / |X(f0)|)
"""

import numpy as np

from .io import MeasError

COHERENCE_TOL = 0.01  # of a sample step


def coherent_length(t, f0):
    """(N, M): number of samples to use and whole periods of f0 that they hold."""
    t = np.asarray(t, dtype=float)
    n = len(t)
    dt = (t[-1] - t[0]) / (n - 1)
    period = 1.0 / f0
    for use in (n, n - 1):          # all samples, or drop a last sample that repeats the first
        length = use * dt
        m = int(round(length / period))
        if m >= 1 and abs(length - m * period) <= COHERENCE_TOL * dt:
            return use, m
    raise MeasError(f"record not coherent: {n} samples of {dt:g} s hold "
                    f"{n * dt * f0:.4f} periods of {f0:g} Hz (span {(n - 1) * dt * f0:.4f}), "
                    "not a whole number within 1% of a sample")


def harmonic_amplitudes(t, v, f0, orders=(1, 2, 3)):
    """Peak amplitude (same unit as v) of each harmonic order n of f0."""
    n_use, m = coherent_length(t, f0)
    top = max(orders) * m
    if top >= n_use // 2:
        raise MeasError(f"harmonic {max(orders)} of {f0:g} Hz is at or above Nyquist "
                        f"({n_use} samples, {m} periods)")
    x = np.fft.rfft(np.asarray(v, dtype=float)[:n_use])
    return {k: 2.0 * abs(x[k * m]) / n_use for k in orders}


def hd_figures(t, v, f0):
    """dict: hd2_dbc, hd3_dbc (dB relative to the fundamental), fund_v (peak, V)."""
    amp = harmonic_amplitudes(t, v, f0, (1, 2, 3))
    if amp[1] <= 0:
        raise MeasError(f"no fundamental at {f0:g} Hz")
    out = {"fund_v": amp[1]}
    for k in (2, 3):
        if amp[k] <= 0:
            raise MeasError(f"harmonic {k} is exactly zero: log of 0")
        out[f"hd{k}_dbc"] = float(20.0 * np.log10(amp[k] / amp[1]))
    return out
