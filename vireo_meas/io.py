"""Strict readers for ngspice `wrdata` files.

Format (ngspice default, no wr_singlescale, no wr_vecnames): whitespace-separated numbers, one
row per point; each vector written gives its own x column followed by its value, one column if
real, two (real, imaginary) if complex. Two complex vectors: x, re1, im1, x, re2, im2.

Lines starting with '#' at the top of a file are skipped (ngspice writes none; the project's
generated test cases carry their provenance there). Anything else that is not a row of numbers
of the expected width is an error: a missing or empty file, a line that does not parse, a blank
line inside the data (a second sweep in one file), NaN or inf, a repeated x column that differs
from the first, too few points, a frequency axis that is not positive and increasing, a time
axis that is not increasing with a uniform step. Every error raises MeasError.
"""

import math
import os

import numpy as np


class MeasError(ValueError):
    """A data file that cannot be read, or a figure that cannot be found."""


def read_wrdata(path, nvec=1, is_complex=False, min_points=2):
    """Read a wrdata file holding `nvec` vectors.

    Returns (x, values): x the first x column (float array), values a list of `nvec` arrays,
    complex if `is_complex` else float.
    """
    width = 3 if is_complex else 2
    ncol = nvec * width
    name = os.fspath(path)
    if not os.path.isfile(name):
        raise MeasError(f"{name}: missing file")
    rows = []
    blank_at = None
    with open(name, "r", encoding="ascii", errors="replace") as fh:
        for lineno, line in enumerate(fh, 1):
            text = line.strip()
            if not rows and blank_at is None and text.startswith("#"):
                continue
            if not text:
                if rows and blank_at is None:
                    blank_at = lineno
                continue
            if blank_at is not None:
                raise MeasError(f"{name}:{blank_at}: blank line inside the data "
                                "(more than one sweep in one file?)")
            tokens = text.split()
            if len(tokens) != ncol:
                raise MeasError(f"{name}:{lineno}: {len(tokens)} columns, expected {ncol} "
                                f"({nvec} {'complex' if is_complex else 'real'} vector(s))")
            try:
                row = [float(tok) for tok in tokens]
            except ValueError:
                raise MeasError(f"{name}:{lineno}: does not parse as numbers: {text[:60]!r}")
            if not all(math.isfinite(v) for v in row):
                raise MeasError(f"{name}:{lineno}: NaN or inf: {text[:60]!r}")
            rows.append(row)
    if not rows:
        raise MeasError(f"{name}: empty file (no data rows)")
    if len(rows) < min_points:
        raise MeasError(f"{name}: {len(rows)} points, at least {min_points} needed")
    data = np.asarray(rows, dtype=float)
    x = data[:, 0]
    values = []
    for k in range(nvec):
        xk = data[:, k * width]
        if not np.allclose(xk, x, rtol=1e-7, atol=0.0):
            raise MeasError(f"{name}: x column of vector {k + 1} differs from the first")
        if is_complex:
            values.append(data[:, k * width + 1] + 1j * data[:, k * width + 2])
        else:
            values.append(data[:, k * width + 1].copy())
    return x, values


def check_sweep(f, name="sweep", min_per_decade=20):
    """Check a frequency axis (Hz): positive, strictly increasing, at least
    `min_per_decade` points a decade on average (the benches sweep 40 or more)."""
    f = np.asarray(f, dtype=float)
    if f[0] <= 0:
        raise MeasError(f"{name}: frequency {f[0]:g} Hz is not positive")
    bad = np.nonzero(np.diff(f) <= 0)[0]
    if bad.size:
        i = int(bad[0])
        raise MeasError(f"{name}: frequency axis not increasing at point {i + 2} "
                        f"({f[i]:g} Hz then {f[i + 1]:g} Hz)")
    decades = math.log10(f[-1] / f[0])
    if decades > 0 and (len(f) - 1) / decades < min_per_decade - 1e-9:
        raise MeasError(f"{name}: {(len(f) - 1) / decades:.1f} points a decade, "
                        f"at least {min_per_decade} needed")
    return f


def check_uniform(t, name="record", rel_tol=1e-3):
    """Check a time axis (s): strictly increasing with a uniform step. Returns the step dt.

    Tolerance: rel_tol of a step, plus the 9-digit rounding of wrdata (2e-8 of the largest |t|).
    """
    t = np.asarray(t, dtype=float)
    steps = np.diff(t)
    if np.any(steps <= 0):
        i = int(np.nonzero(steps <= 0)[0][0])
        raise MeasError(f"{name}: time axis not increasing at point {i + 2}")
    dt = (t[-1] - t[0]) / (len(t) - 1)
    tol = rel_tol * dt + 2e-8 * float(np.max(np.abs(t)))
    worst = float(np.max(np.abs(steps - dt)))
    if worst > tol:
        raise MeasError(f"{name}: time step not uniform (step {dt:g} s, a step off by "
                        f"{worst:g} s): resample with linearize")
    return dt


def read_sweep(path, nvec=1, is_complex=True, min_points=10, min_per_decade=20):
    """Read a frequency sweep; returns (f, values) after read_wrdata and check_sweep."""
    f, values = read_wrdata(path, nvec, is_complex, min_points)
    check_sweep(f, os.fspath(path), min_per_decade)
    return f, values


def read_record(path, nvec=1, min_points=16):
    """Read a uniformly sampled real time record; returns (t, values, dt)."""
    t, values = read_wrdata(path, nvec, False, min_points)
    dt = check_uniform(t, os.fspath(path))
    return t, values, dt
