#!/usr/bin/env python3
"""The datasheet's plots, made from the runs of `signoff sim` (generator of doc/plots/*.png).

    make plots        (runs the benches at tt first, then this script)

Reads build/signoff/vireo_ladder.sim.ac/spec/ac/tt/ac_{low,high}.txt and
build/signoff/vireo_ladder.sim.noise/spec/noise/tt/{noise,nac}_{low,high}.txt and writes
doc/plots/response_tt.png and doc/plots/noise_tt.png. Each plot's title names the run.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from vireo_meas import io, response  # noqa: E402

AC = os.path.join(ROOT, "build/signoff/vireo_ladder.sim.ac/spec/ac/tt")
NOISE = os.path.join(ROOT, "build/signoff/vireo_ladder.sim.noise/spec/noise/tt")
OUT = os.path.join(ROOT, "doc/plots")
RUN = "extracted core, tt (1.8 V, 27 C), signoff sim"


def finish(fig, ax, ylabel, title, name):
    """Labels, grid and legend common to the plots; writes doc/plots/NAME."""
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name))


def plot_response():
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for r, label in (("low", "RANGE = 0"), ("high", "RANGE = 1")):
        f, (h,) = io.read_sweep(os.path.join(AC, f"ac_{r}.txt"))
        fc = response.corner(f, h)
        ax.semilogx(f / 1e6, response.db(h), label=f"{label}: fc = {fc / 1e6:.2f} MHz")
    ax.set_xlim(0.1, 300)
    ax.set_ylim(-70, 0)
    finish(fig, ax, "OUT / source, differential (dB)",
           f"vireo-ladder response ({RUN}, bench ac)", "response_tt.png")


def plot_noise():
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for r, label in (("low", "RANGE = 0"), ("high", "RANGE = 1")):
        fn, (on,) = io.read_sweep(os.path.join(NOISE, f"noise_{r}.txt"), is_complex=False)
        fh, (h,) = io.read_sweep(os.path.join(NOISE, f"nac_{r}.txt"))
        mag = np.interp(np.log10(fn), np.log10(fh), np.abs(h))
        ax.loglog(fn / 1e6, on / mag * 1e9, label=label)
    finish(fig, ax, "input-referred noise (nV/rtHz)",
           f"vireo-ladder noise, .noise estimate ({RUN}, bench noise)", "noise_tt.png")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    plot_response()
    plot_noise()
