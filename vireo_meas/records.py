"""Two-tone, multitone and sweep figures for the long records on the model (scripts/records.py).

Records follow vireo_meas.spectrum: uniformly sampled, rectangular window, and every frequency
asked for must lie on the record's bin grid (a whole number of periods within 1% of a sample).
Amplitudes are peak volts, levels in dBc are 20 log10 of an amplitude ratio.
"""

import numpy as np

from .io import MeasError
from .spectrum import coherent_length


def grid(t, freqs):
    """(n, bins): the samples to use and the FFT bin of each frequency, one n for all."""
    uses, bins = set(), []
    for f in freqs:
        n, m = coherent_length(t, f)
        uses.add(n)
        bins.append(m)
    if len(uses) != 1:
        raise MeasError("the frequencies do not share one record length: "
                        f"{sorted(uses)} samples")
    n = uses.pop()
    if max(bins) >= n // 2:
        raise MeasError(f"{max(freqs):g} Hz is at or above Nyquist ({n} samples)")
    return n, bins


def line_spectrum(v, n):
    """Peak amplitude of every bin of the first n samples."""
    return 2.0 * np.abs(np.fft.rfft(np.asarray(v, dtype=float)[:n])) / n


def products(tone_bins, order):
    """Bins of every product |sum c_k b_k| with sum |c_k| from 1 to order (tones and DC too)."""
    step = {s * b for b in tone_bins for s in (1, -1)}
    level, found = {0}, set()
    for _ in range(order):
        level = {a + b for a in level for b in step}
        found |= {abs(x) for x in level}
    return found


def floor_levels(amps, tone_bins, order, top_bin, ref):
    """(largest, median) in dB re ref of the bins 1 to top_bin that hold no product up to order.

    Any level here is numerical (solver, interpolation) or a higher-order product."""
    taken = products(tone_bins, order)
    free = [k for k in range(1, min(top_bin, len(amps) - 1) + 1) if k not in taken]
    if len(free) < 10:
        raise MeasError(f"only {len(free)} free bins up to bin {top_bin} to read a floor from")
    level = amps[free]
    if np.any(level <= 0):
        level = np.maximum(level, 1e-300)
    return (float(20 * np.log10(level.max() / ref)),
            float(20 * np.log10(np.median(level) / ref)))


def two_tone(t, v, f1, f2, floor_order=7):
    """Figures of a two-tone record (f1 < f2), every level at the output.

    dict: a1_v, a2_v (tones), im3_low_dbc (2 f1 - f2 re a1), im3_high_dbc (2 f2 - f1 re a2),
    im3_dbc (the larger), floor_dbc and floor_median_dbc (bins up to 5 f2 free of products up
    to floor_order, re the mean tone)."""
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasError(f"tones {f1:g} and {f2:g} Hz: need 0 < f1 < f2 < 2 f1")
    n, (b1, b2, bl, bh) = grid(t, (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    amps = line_spectrum(v, n)
    a1, a2 = amps[b1], amps[b2]
    if a1 <= 0 or a2 <= 0:
        raise MeasError("a tone is missing from the record")
    low = 20 * np.log10(max(amps[bl], 1e-300) / a1)
    high = 20 * np.log10(max(amps[bh], 1e-300) / a2)
    largest, median = floor_levels(amps, (b1, b2), floor_order, 5 * b2, (a1 + a2) / 2)
    return {"a1_v": float(a1), "a2_v": float(a2), "im3_low_dbc": float(low),
            "im3_high_dbc": float(high), "im3_dbc": float(max(low, high)),
            "floor_dbc": largest, "floor_median_dbc": median}


def harmonic_floor(t, v, f0, order=9):
    """(largest, median) in dBc of the bins up to (order + 1) f0 that hold no harmonic."""
    n, (b0,) = grid(t, (f0,))
    amps = line_spectrum(v, n)
    return floor_levels(amps, (b0,), order, (order + 1) * b0, amps[b0])


def intercept(amp_in, im3_dbc, amp_out, slope=2.0, tol=0.05):
    """Third-order intercept from an amplitude sweep (amp_in increasing).

    The small-signal region is the run of points from the smallest amplitude up in which IM3
    (dBc) rises slope +- tol dB per dB. Lines of slope 1 (tone) and 3 (IM3 product) are fitted
    to it in dB with their slopes fixed, and meet at the intercept:
        IIP3 = mean(20 log10 amp_in - im3_dbc / 2), OIP3 likewise with amp_out.
    Returns (iip3, oip3, points used), in the units of amp_in and amp_out."""
    x = 20 * np.log10(np.asarray(amp_in, dtype=float))
    y = np.asarray(im3_dbc, dtype=float)
    out = 20 * np.log10(np.asarray(amp_out, dtype=float))
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasError("the sweep needs two or more increasing amplitudes")
    steps = np.diff(y) / np.diff(x)
    used = 1
    while used < len(x) and abs(steps[used - 1] - slope) <= tol:
        used += 1
    if used < 2:
        raise MeasError(f"IM3 rises {steps[0]:.2f} dB per dB between the two smallest "
                        f"amplitudes, not {slope:g}: no small-signal region (floor reached?)")
    iip3_db = float(np.mean(x[:used] - y[:used] / 2))
    oip3_db = float(np.mean(out[:used] - y[:used] / 2))
    return 10 ** (iip3_db / 20), 10 ** (oip3_db / 20), used


def level_crossing(amps, dbc, level=-40.0):
    """Smallest amplitude at which dbc rises through level, linear in dB against log amplitude.

    None when dbc stays below level over the sweep. The first point must lie below it."""
    x = np.log10(np.asarray(amps, dtype=float))
    y = np.asarray(dbc, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise MeasError("amplitudes must increase")
    if y[0] >= level:
        raise MeasError(f"already {y[0]:.2f} dBc at the smallest amplitude, not below "
                        f"{level:g} dBc")
    above = np.nonzero(y >= level)[0]
    if above.size == 0:
        return None
    i = int(above[0])
    frac = (level - y[i - 1]) / (y[i] - y[i - 1])
    return float(10 ** (x[i - 1] + frac * (x[i] - x[i - 1])))


def tone_plan(count, f_lo, f_hi, bin_hz, seed):
    """(freqs, phases): count tones on odd bins spaced evenly in log f from f_lo to f_hi, and
    phases (rad) drawn uniformly from numpy's default generator with this seed.

    Odd bins keep every second-order product (fi +- fj) on even bins, off the tones."""
    target = np.geomspace(f_lo / bin_hz, f_hi / bin_hz, count)
    bins = 2 * np.round((target - 1) / 2) + 1
    if len(set(bins)) != count or bins[0] < 1:
        raise MeasError(f"{count} tones do not fit on distinct odd bins from {f_lo:g} to "
                        f"{f_hi:g} Hz at {bin_hz:g} Hz")
    phases = np.random.default_rng(seed).uniform(0.0, 2 * np.pi, count)
    return bins * bin_hz, phases


def multitone_wave(freqs, phases, bin_hz, points=1 << 17):
    """(t, s): one record (1 / bin_hz) of sum sin(2 pi f t + phase), unit amplitude each."""
    t = np.arange(points) / (points * bin_hz)
    s = np.zeros(points)
    for f, p in zip(freqs, phases):
        s += np.sin(2 * np.pi * f * t + p)
    return t, s


def crest_factor(freqs, phases, bin_hz):
    """Peak over rms of the multitone with unit amplitude per tone."""
    _, s = multitone_wave(freqs, phases, bin_hz)
    return float(np.max(np.abs(s)) / np.sqrt(len(freqs) / 2))


def multitone(t, v, freqs, band_hz):
    """Figures of a multitone record.

    dict: amps_v (output amplitude of each tone), band_bins (bins from the lowest tone to
    band_hz), im_max_dbc (largest bin in that band that holds no tone), im_rms_dbc (rms of
    those bins), both re the rms of the in-band tones' amplitudes."""
    freqs = np.asarray(freqs, dtype=float)
    n, bins = grid(t, list(freqs))
    amps = line_spectrum(v, n)
    top = int(np.floor(band_hz / (freqs[0] / bins[0])))
    inside = [b for b in bins if b <= top]
    if len(inside) < 2:
        raise MeasError(f"fewer than two tones below {band_hz:g} Hz")
    others = [k for k in range(bins[0], top + 1) if k not in set(bins)]
    if not others:
        raise MeasError("no free bin between the in-band tones")
    ref = float(np.sqrt(np.mean(amps[inside] ** 2)))
    rest = np.maximum(amps[others], 1e-300)
    return {"amps_v": amps[bins], "band_bins": (bins[0], top),
            "im_max_dbc": float(20 * np.log10(rest.max() / ref)),
            "im_rms_dbc": float(20 * np.log10(np.sqrt(np.mean(rest ** 2)) / ref))}


def dynamic_range_db(signal_rms, noise_rms):
    return float(20 * np.log10(signal_rms / noise_rms))


def fom_joule(power_w, order, fc_hz, dr_db):
    """P / (N fc DR) with DR as a linear power ratio."""
    return float(power_w / (order * fc_hz * 10 ** (dr_db / 10)))
