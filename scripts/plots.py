#!/usr/bin/env python3
"""Generator of doc/plots/*.png from the run folders of `signoff sim` (make plots)."""

import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from vireo_meas import io, loop, response, spectrum  # noqa: E402
from vireo_meas.post import LOOP_NODES, LOOP_VECTORS, RANGES, TRAN_VECTORS  # noqa: E402

BUILD = os.path.join(ROOT, "build/signoff")
LIMITS = os.path.join(ROOT, "signoff/vireo_ladder.limits.toml")
OUT = os.path.join(ROOT, "doc/plots")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
RANGE_LABEL = {"low": "RANGE = 0", "high": "RANGE = 1"}
NODE_LABEL = {"v1": "V1", "vl": "VL", "v3": "V3"}
HD3_F0 = 2e6
STARTUP_END = 12e-6
DPI = 90


def corner_conditions():
    with open(LIMITS, "rb") as fh:
        limits = tomllib.load(fh)
    return ({c["name"]: f"{c['vdd']:g} V, {c['temp']:g} C" for c in limits["corner"]},
            {c["name"]: float(c["vdd"]) for c in limits["corner"]})


CONDITIONS, CONDITIONS_VDD = corner_conditions()


def run_dir(bench, corner):
    return os.path.join(BUILD, f"vireo_ladder.sim.{bench}", "spec", bench, corner)


def run_name(bench, corner):
    return f"extracted core, {corner} ({CONDITIONS[corner]}), signoff sim, bench {bench}"


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=DPI)
    plt.close(fig)


def frequency_axes(ax, ylabel):
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel(ylabel)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)


def plot_response_tt():
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    for r in RANGES:
        f, (h,) = io.read_sweep(os.path.join(run_dir("ac", "tt"), f"ac_{r}.txt"))
        fc = response.corner(f, h)
        ax.semilogx(f / 1e6, response.db(h), label=f"{RANGE_LABEL[r]}: fc = {fc / 1e6:.2f} MHz")
    ax.set_xlim(0.1, 300)
    ax.set_ylim(-70, 0)
    frequency_axes(ax, "OUT / source, differential (dB)")
    ax.set_title(f"vireo-ladder response\n({run_name('ac', 'tt')})", fontsize=9)
    save(fig, "response_tt.png")


def plot_response_corners():
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for ax, r in zip(axes, RANGES):
        for corner in CORNERS:
            f, (h,) = io.read_sweep(os.path.join(run_dir("ac", corner), f"ac_{r}.txt"))
            fc = response.corner(f, h)
            ax.semilogx(f / 1e6, response.db(h), lw=1,
                        label=f"{corner} ({CONDITIONS[corner]}): fc = {fc / 1e6:.2f} MHz")
        ax.set_ylim(-70, 0)
        ax.set_xlim(0.1, 300)
        frequency_axes(ax, "OUT / source (dB)")
        ax.set_title(RANGE_LABEL[r], fontsize=8)
    axes[0].set_xlabel("")
    fig.suptitle("vireo-ladder response over corners\n"
                 "(extracted core, signoff sim, bench ac)", fontsize=9)
    save(fig, "response_corners.png")


def plot_noise():
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    folder = run_dir("noise", "tt")
    for r in RANGES:
        fn, (on,) = io.read_sweep(os.path.join(folder, f"noise_{r}.txt"), is_complex=False)
        fh, (h,) = io.read_sweep(os.path.join(folder, f"nac_{r}.txt"))
        mag = np.interp(np.log10(fn), np.log10(fh), np.abs(h))
        ax.loglog(fn / 1e6, on / mag * 1e9, label=RANGE_LABEL[r])
    frequency_axes(ax, "input-referred noise (nV/rtHz)")
    ax.set_title(f"vireo-ladder noise, .noise estimate\n({run_name('noise', 'tt')})", fontsize=9)
    save(fig, "noise_tt.png")


def plot_hd3_spectrum():
    t, (v,), _ = io.read_record(os.path.join(run_dir("hd3", "tt"), "hd3.txt"))
    n_use, periods = spectrum.coherent_length(t, HD3_F0)
    spec = np.abs(np.fft.rfft(v[:n_use]))
    freq = np.fft.rfftfreq(n_use, (t[-1] - t[0]) / (len(t) - 1))
    dbc = 20 * np.log10(np.maximum(spec, 1e-30) / spec[periods])
    hd = spectrum.hd_figures(t, v, HD3_F0)
    floor = -160

    # skip the DC bin: the record's offset is not a harmonic
    shown = (freq > 0) & (freq <= 20e6)
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    ax.vlines(freq[shown] / 1e6, floor, dbc[shown], lw=0.8)
    ax.plot(freq[shown] / 1e6, dbc[shown], ".", ms=3)
    levels = {order: hd[f"hd{order}_dbc"] for order in (2, 3)}
    levels.update({order: dbc[order * periods] for order in (4, 5, 6, 7)})
    for order, level in levels.items():
        if level > floor + 10:
            ax.annotate(f"HD{order} = {level:.1f} dBc", (order * HD3_F0 / 1e6, level),
                        xytext=(6, 4), textcoords="offset points", fontsize=8)
    ax.set_xlim(0, 20)
    ax.set_ylim(floor, 10)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("differential output (dBc)")
    ax.grid(True, lw=0.3)
    ax.set_title(f"vireo-ladder output spectrum, 300 mVppd at 2 MHz, RANGE = 0, "
                 f"fundamental {1e3 * hd['fund_v']:.0f} mV peak\n({run_name('hd3', 'tt')})",
                 fontsize=9)
    save(fig, "hd3_spectrum_tt.png")


def loop_gain(folder, node, r):
    f, (v_drv, v_load) = io.read_sweep(os.path.join(folder, f"lgv_{node}_{r}.txt"), nvec=2)
    f_i, (i_load,) = io.read_sweep(os.path.join(folder, f"lgi_{node}_{r}.txt"))
    if len(f_i) != len(f) or np.any(np.abs(f_i / f - 1) > 1e-9):
        raise io.MeasError(f"lgv_{node}_{r}.txt and lgi_{node}_{r}.txt have different "
                           "frequency axes")
    return f, loop.middlebrook(v_drv, v_load, i_load)


def plot_cmfb_loops():
    corner = "ff_cold"
    folder = run_dir("cmfb", corner)
    fig, (mag_ax, phase_ax) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    styles = {"low": "-", "high": "--"}
    colors = {"v1": "C0", "vl": "C1", "v3": "C2"}
    for r in RANGES:
        for node in LOOP_NODES:
            f, gain = loop_gain(folder, node, r)
            pm, fu = loop.phase_margin(f, gain)
            label = (f"{NODE_LABEL[node]}, {RANGE_LABEL[r]}: fu = {fu / 1e6:.1f} MHz, "
                     f"PM = {pm:.1f} deg")
            mag_ax.semilogx(f / 1e6, response.db(gain), styles[r], color=colors[node], lw=1,
                            label=label)
            phase_ax.semilogx(f / 1e6, np.degrees(np.unwrap(np.angle(gain))), styles[r],
                              color=colors[node], lw=1)
            mag_ax.plot(fu / 1e6, 0, "o", color=colors[node], ms=3)
    mag_ax.axhline(0, color="k", lw=0.5)
    phase_ax.axhline(-180, color="k", lw=0.5)
    mag_ax.set_ylabel("|T| (dB)")
    phase_ax.set_ylabel("angle of T (deg)")
    phase_ax.set_xlabel("frequency (MHz)")
    phase_ax.set_ylim(-270, 30)
    phase_ax.set_yticks(range(-270, 31, 45))
    for ax in (mag_ax, phase_ax):
        ax.grid(True, which="both", lw=0.3)
    mag_ax.legend(fontsize=7)
    fig.suptitle(f"vireo-ladder CMFB loop gains, Middlebrook injection\n"
                 f"({run_name('cmfb', corner)})", fontsize=9)
    save(fig, f"cmfb_loops_{corner}.png")


def plot_startup():
    fig, axes = plt.subplots(2, 2, figsize=(6.4, 5.2), sharex=True, sharey="row")
    for column, r in enumerate(RANGES):
        path = os.path.join(run_dir("tran", "tt"), f"tran_{r}.txt")
        t, values, _ = io.read_record(path, len(TRAN_VECTORS))
        vec = dict(zip(TRAN_VECTORS, values))
        shown = t <= STARTUP_END
        us = t[shown] * 1e6
        cm_ax, out_ax = axes[0, column], axes[1, column]
        cm_ax.plot(us, vec["vref"][shown], "k", lw=1.6, label="VREF")
        for key, node in (("cm1", "V1"), ("cml", "VL"), ("cm3", "V3")):
            cm_ax.plot(us, vec[key][shown], lw=0.9, label=f"{node} common mode")
        out_ax.plot(us, 1e3 * vec["vout"][shown], lw=0.9)
        cm_ax.set_title(RANGE_LABEL[r], fontsize=8)
        out_ax.set_xlabel("time (us)")
        for ax in (cm_ax, out_ax):
            ax.grid(True, lw=0.3)
            ax.set_xlim(0, STARTUP_END * 1e6)
    axes[0, 0].set_ylabel("common mode (V)")
    axes[1, 0].set_ylabel("OUTP - OUTN (mV)")
    axes[0, 0].legend(fontsize=7, loc="center right")
    fig.suptitle(f"vireo-ladder start-up from the supply ramp\n({run_name('tran', 'tt')})",
                 fontsize=9)
    save(fig, "startup_tt.png")


def plot_tuning():
    folder = os.path.join(run_dir("tune", "tt"), "loop")
    t, values, _ = io.read_record(os.path.join(folder, "loop.txt"), len(LOOP_VECTORS))
    vec = dict(zip(LOOP_VECTORS, values))
    vdd = CONDITIONS_VDD["tt"]
    half = 0.5 * vdd
    trial = sum((vec[f"m{k}"] > half) * 2 ** k for k in range(6))
    code = sum((vec[f"code{k}"] > half) * 2 ** k for k in range(6))
    strobe = np.flatnonzero((vec["strobe"][:-1] < half) & (vec["strobe"][1:] >= half))
    us = t * 1e6
    fig, (node_ax, code_ax) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    node_ax.plot(us, 1e3 * vec["vd"], lw=0.9, label="master node V_d")
    node_ax.plot(us[strobe], 1e3 * vec["vd"][strobe], "o", ms=4, mfc="none", color="C3",
                 label="V_d at the strobe")
    node_ax.set_ylabel("V_d (mV)")
    code_ax.step(us, trial, where="post", lw=0.9, label="trial code (master)")
    code_ax.step(us, code, where="post", lw=1.4, label="CODE pins (filter)")
    code_ax.set_ylabel("code")
    code_ax.set_xlabel("time (us)")
    for ax in (node_ax, code_ax):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="upper left")
    fig.suptitle(f"vireo-ladder tuning loop, from a long power-down, TRACK high for two passes\n"
                 f"({run_name('tune', 'tt')})", fontsize=9)
    save(fig, "tuning_tt.png")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    plot_response_tt()
    plot_response_corners()
    plot_noise()
    plot_hd3_spectrum()
    plot_cmfb_loops()
    plot_startup()
    plot_tuning()
