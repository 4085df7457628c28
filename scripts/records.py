#!/usr/bin/env python3
"""Long records on the model filter at tt, written to doc/records.md (make records)."""

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import time
from types import SimpleNamespace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from vireo_meas import io, records, response, spectrum  # noqa: E402
from vireo_meas.io import MeasError  # noqa: E402

CONFIG = "signoff/vireo_ladder.toml"
CORNER = "tt"
BUILD = os.path.join(ROOT, "build", "records")
RUNS = os.path.join(BUILD, CORNER)
DECKS = os.path.join(ROOT, "benches", "records")
PLOT = os.path.join("doc", "plots", "records_multitone_tt.png")

RANGES = ("low", "high")
RNG = {"low": 0, "high": 1}
NETLISTS = {
    "model": ("cells_model.spice", "model filter: fitted vireo_gm cells, the rest transistors "
              "with the extracted CMFB amplifier"),
    "transistors": ("cells_transistors.spice", "transistors, extracted core"),
}
# signoff's own ngspice settings, so that the kit reads as in the benches; ngspice runs two
# threads unless num_threads says otherwise
SPINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
          "set ngbehavior=hsa\n")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation interrupted|"
                        r"no such vector|not found|singular matrix|timestep too small|"
                        r"unrecognized parameter|model issue",
                        re.IGNORECASE)
NGSPICE_TIMEOUT = 1200  # s
# bounds of the record's own checks: solver floor, step halving, records deck against bench hd3
FLOOR_MARGIN_DB = 20
STEP_SHIFT_DB = 0.1
DECK_AGAINST_BENCH_DB = 0.05

# stimulus plan, amplitudes in mVppd at the source (each tone for the two-tone test)
STEP = 0.5e-9
F1, F2 = 1.9e6, 2.1e6
F0 = 2e6
SPEC_VPPD = 300
TWO_TONE = {"low": (25, 50, 100, 150, 200, 300, 400, 600, 800, 1000),
            "high": (25, 50, 100, 150, 300, 600, 1000)}
HD3_MODEL = (50, 100, 200, 300, 400, 500, 600, 700, 800, 1000, 1400, 2000)
HD3_TRANSISTORS = (300, 500, 600, 700, 900)
HD3_LIMIT_DBC = -40.0
SLOPE_TOL = 0.05            # dB per dB, IM3's departure from slope 2 that ends the fit
MULTI_COUNT, MULTI_LO, MULTI_HI = 20, 0.5e6, 60e6
MULTI_BIN = 25e3            # Hz, the 40 us record
MULTI_STEP = 0.25e-9        # 67 points a period at 60 MHz
MULTI_SEED = 7
MULTI_PEAK_VPPD = 0.3       # composite peak to peak at the source
ORDER = 3                   # ladder order, for the figure of merit
SUPPLY_V = 1.8


class Run:
    """One simulation: a signoff bench or one ngspice deck."""

    def __init__(self, name, deck, netlist, what):
        self.name, self.deck, self.netlist, self.what = name, deck, netlist, what
        self.ok, self.reason, self.seconds, self.figures = None, "", 0.0, {}

    def fail(self, reason):
        self.ok, self.reason = False, str(reason)


# signoff benches

def signoff_bench(bench):
    netlist = "transistors and model" if bench == "model" else "transistors"
    run = Run(f"signoff_{bench}", f"bench {bench} ({CONFIG})", netlist,
              f"signoff sim {CONFIG} {bench} --corner {CORNER} -j 1 --samples 0")
    out = os.path.join(BUILD, "signoff", bench)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", "--samples", "0",
           "--out", out]
    start = time.time()
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.time() - start
    line = next((text for text in proc.stdout.splitlines()
                 if text.startswith(f"{bench} {CORNER}: ")), None)
    if line:
        for item in line.split(": ", 1)[1].split(", "):
            name, _, value = item.partition("=")
            try:
                run.figures[name] = float(value)
            except ValueError:
                pass
    if proc.returncode != 0:
        tail = (proc.stderr.strip().splitlines() or ["no message"])[-1]
        run.fail(f"signoff exit {proc.returncode}: {tail}")
    elif not run.figures:
        run.fail("no figure line in signoff's output")
    else:
        run.ok = True
    run.folder = os.path.join(out, "spec", bench, CORNER)
    return run


def stage(model):
    """Copy the model bench's files into the records folder."""
    if os.path.isdir(RUNS):
        shutil.rmtree(RUNS)
    os.makedirs(RUNS)
    src = model.folder
    for name in ("header.spice", "vireo_filter.sp", "vireo_gm.osdi"):
        shutil.copy(os.path.join(src, name), RUNS)
    shutil.copy(os.path.join(src, "model", "cells.spice"),
                os.path.join(RUNS, NETLISTS["model"][0]))
    shutil.copy(os.path.join(src, "cells.spice"), os.path.join(RUNS, NETLISTS["transistors"][0]))


# ngspice runs

def deck_run(name, deck, netlist, params, what, lines=()):
    run = Run(name, f"benches/records/{deck}", netlist, what)
    folder = os.path.join(RUNS, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(DECKS, deck), folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(SPINIT)
    with open(os.path.join(folder, "run.spice"), "w") as fh:
        fh.write(f"* {name}: {what}\n.include ../{NETLISTS[netlist][0]}\n")
        fh.write(".param " + " ".join(f"{k}={v:.10g}" for k, v in params.items()) + "\n")
        fh.writelines(f"{text}\n" for text in lines)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    start = time.time()
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        code = proc.returncode
    except subprocess.TimeoutExpired:
        code = f"killed after {NGSPICE_TIMEOUT} s"
    run.seconds = time.time() - start
    with open(log, errors="replace") as fh:
        bad = [text.strip() for text in fh if ERROR_LINE.search(text)]
    if code != 0 or bad:
        run.fail(f"ngspice exit {code}" + (f", {bad[0]}" if bad else ""))
    else:
        run.ok = True
    run.folder = folder
    print(f"{name}: {'ok' if run.ok else 'FAILED ' + run.reason} ({run.seconds:.0f} s)",
          flush=True)
    return run


def measure(run, body):
    """Take a run's figures; a measurement that cannot be taken fails the run."""
    if not run.ok:
        return
    try:
        run.figures.update(body(run))
    except (MeasError, OSError) as err:
        run.fail(f"measurement: {err}")


def hd3_figures(run):
    t, (v,), _ = io.read_record(os.path.join(run.folder, "hd3.txt"))
    fig = spectrum.hd_figures(t, v, F0)
    fig["floor_dbc"], fig["floor_median_dbc"] = records.harmonic_floor(t, v, F0)
    return fig


def two_tone_figures(run):
    t, (v,), _ = io.read_record(os.path.join(run.folder, "two_tone.txt"))
    return records.two_tone(t, v, F1, F2)


def ac_figures(run):
    f, (h,) = io.read_sweep(os.path.join(run.folder, "ac.txt"))
    run.response = (f, h)
    return {"fc_hz": response.corner(f, h), "dc_gain_db": float(response.db(h)[0])}


def multitone_plan():
    freqs, phases = records.tone_plan(MULTI_COUNT, MULTI_LO, MULTI_HI, MULTI_BIN, MULTI_SEED)
    crest = records.crest_factor(freqs, phases, MULTI_BIN)
    # each tone's differential peak, so that the composite swings MULTI_PEAK_VPPD
    _, wave = records.multitone_wave(freqs, phases, MULTI_BIN)
    amp = MULTI_PEAK_VPPD / (np.max(wave) - np.min(wave))
    return freqs, phases, crest, amp


def multitone_figures(run, freqs, fc):
    t, (vout, vsrc), _ = io.read_record(os.path.join(run.folder, "multitone.txt"), 2)
    fig = records.multitone(t, vout, freqs, fc)
    n, bins = records.grid(t, list(freqs))
    fig["in_v"] = records.line_spectrum(vsrc, n)[bins]
    fig["spectrum"] = (np.arange(n // 2 + 1) * MULTI_BIN, records.line_spectrum(vout, n))
    return fig


# the record

def fmt(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def figure_of(run, key):
    return run.figures.get(key) if run is not None and run.ok else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "records.md"))
    args = parser.parse_args()
    began = time.time()
    log = []

    # transistor benches and the fitted model
    bench = {}
    for name in ("model", "hd3", "noise", "tran"):
        bench[name] = signoff_bench(name)
        log.append(bench[name])
        print(f"{bench[name].name}: {'ok' if bench[name].ok else 'FAILED ' + bench[name].reason}"
              f" ({bench[name].seconds:.0f} s)", flush=True)

    sim = {}
    if bench["model"].ok:
        stage(bench["model"])

        # two-tone sweeps, and the smallest amplitude again at half the step
        for r in RANGES:
            for mv in TWO_TONE[r]:
                name = f"two_tone_{r}_{mv:04d}"
                sim[name] = deck_run(name, "two_tone.sp", "model",
                                     {"rng": RNG[r], "vppd": mv / 1e3, "tstep": STEP},
                                     f"two tones of {mv} mVppd each, {r} range")
                measure(sim[name], two_tone_figures)
        mv = TWO_TONE["low"][0]
        name = f"two_tone_low_{mv:04d}_half_step"
        sim[name] = deck_run(name, "two_tone.sp", "model",
                             {"rng": 0, "vppd": mv / 1e3, "tstep": STEP / 2},
                             f"two tones of {mv} mVppd each, low range, step {STEP / 2e-9:g} ns")
        measure(sim[name], two_tone_figures)

        # HD3 sweeps: the model in both ranges, the transistors around -40 dBc
        for netlist, amps in (("model", HD3_MODEL), ("transistors", HD3_TRANSISTORS)):
            for r in RANGES:
                for mv in amps:
                    name = f"hd3_{netlist}_{r}_{mv:04d}"
                    sim[name] = deck_run(name, "hd3.sp", netlist,
                                         {"rng": RNG[r], "vppd": mv / 1e3, "tstep": STEP},
                                         f"one tone of {mv} mVppd, {r} range")
                    measure(sim[name], hd3_figures)
        mv = HD3_MODEL[0]
        name = f"hd3_model_low_{mv:04d}_half_step"
        sim[name] = deck_run(name, "hd3.sp", "model", {"rng": 0, "vppd": mv / 1e3,
                                                      "tstep": STEP / 2},
                             f"one tone of {mv} mVppd, low range, step {STEP / 2e-9:g} ns")
        measure(sim[name], hd3_figures)

        # multitone against the ac response
        freqs, phases, crest, amp = multitone_plan()
        tones = [f"f{k + 1}={f:.10g}" for k, f in enumerate(freqs)]
        tones += [f"p{k + 1}={p:.10g}" for k, p in enumerate(phases)]
        for r in RANGES:
            name = f"ac_{r}"
            sim[name] = deck_run(name, "ac.sp", "model", {"rng": RNG[r]},
                                 f"small-signal response, {r} range")
            measure(sim[name], ac_figures)
            name = f"multitone_{r}"
            sim[name] = deck_run(name, "multitone.sp", "model",
                                 {"rng": RNG[r], "tstep": MULTI_STEP, "amp": amp / 2},
                                 f"{MULTI_COUNT} tones, {r} range",
                                 [".param " + " ".join(tones[i:i + 5])
                                  for i in range(0, len(tones), 5)])
            fc = figure_of(sim[f"ac_{r}"], "fc_hz") or 0.0
            if fc > 0:
                measure(sim[name], lambda run, fc=fc: multitone_figures(run, freqs, fc))
            elif sim[name].ok:
                sim[name].fail(f"no corner: run ac_{r} failed")
    else:
        freqs, phases, crest, amp = multitone_plan()
    log += list(sim.values())

    text, failed = write_record(bench, sim, (freqs, phases, crest, amp), log,
                                time.time() - began)
    with open(args.out, "w") as fh:
        fh.write(text)
    print(f"wrote {os.path.relpath(args.out, ROOT)}")
    bad = [run.name for run in log if not run.ok] + failed
    if bad:
        print("failed: " + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


def write_record(bench, sim, plan, log, seconds):
    """(markdown, names of figures that could not be taken)."""
    rec = analyse(bench, sim, plan)
    rec.log, rec.seconds = log, seconds
    out = []
    for section in (intro_text, summary_text, two_tone_text, floor_text, hd3_text,
                    multitone_text, dr_text, runs_text):
        out += section(rec)
    return "\n".join(out) + "\n", rec.failed


def analyse(bench, sim, plan):
    """Every figure of the record from the runs, and the names of those that failed."""
    freqs, phases, crest, amp = plan
    failed = []
    two = two_tone_results(sim, failed)
    hd3 = hd3_results(sim, failed)
    dr = dynamic_range(bench, hd3)
    multi = multitone_results(sim, freqs)
    if multi.get("low") is not None:
        draw_multitone(multi, freqs, amp)
    model_300 = {r: figure_of(sim.get(f"hd3_model_{r}_{SPEC_VPPD:04d}"), "hd3_dbc")
                 for r in RANGES}
    tr_300 = {r: figure_of(sim.get(f"hd3_transistors_{r}_{SPEC_VPPD:04d}"), "hd3_dbc")
              for r in RANGES}
    bench_300 = figure_of(bench["hd3"], "hd3_dbc")
    return SimpleNamespace(bench=bench, sim=sim, freqs=freqs, crest=crest, amp=amp, two=two,
                           hd3=hd3, dr=dr, multi=multi, model_300=model_300, tr_300=tr_300,
                           bench_300=bench_300, failed=failed)


def runs_for(sim, prefix, values):
    return [sim.get(f"{prefix}_{mv:04d}") for mv in values]


def two_tone_results(sim, failed):
    """Per range: (rows of (mVppd, run), (IIP3, OIP3, points used) or the reason for none)."""
    two = {}
    for r in RANGES:
        rows = list(zip(TWO_TONE[r], runs_for(sim, f"two_tone_{r}", TWO_TONE[r])))
        good = [(mv, run) for mv, run in rows if run is not None and run.ok]
        result = None
        if len(good) >= 2:
            try:
                iip3, oip3, used = records.intercept(
                    [mv / 2e3 for mv, _ in good], [run.figures["im3_dbc"] for _, run in good],
                    [(run.figures["a1_v"] + run.figures["a2_v"]) / 2 for _, run in good],
                    tol=SLOPE_TOL)
                result = (2 * iip3, 2 * oip3, [mv for mv, _ in good[:used]])
            except MeasError as err:
                failed.append(f"iip3_{r}")
                result = str(err)
        else:
            failed.append(f"iip3_{r}")
            result = "fewer than two two-tone runs succeeded"
        two[r] = (rows, result)
    return two


def hd3_results(sim, failed):
    """Per (netlist, range): (rows of (mVppd, run), amplitude at the HD3 limit or None, note)."""
    hd3 = {}
    for netlist, amps in (("model", HD3_MODEL), ("transistors", HD3_TRANSISTORS)):
        for r in RANGES:
            rows = list(zip(amps, runs_for(sim, f"hd3_{netlist}_{r}", amps)))
            good = [(mv, run) for mv, run in rows if run is not None and run.ok]
            cross, note = None, ""
            if len(rows) != len(good):
                note = "A run of the sweep failed"
                failed.append(f"hd3_limit_{netlist}_{r}")
            else:
                try:
                    cross = records.level_crossing([mv for mv, _ in good],
                                                   [run.figures["hd3_dbc"] for _, run in good],
                                                   HD3_LIMIT_DBC)
                    if cross is None:
                        note = (f"HD3 stays below {HD3_LIMIT_DBC:g} dBc up to the largest "
                                f"amplitude run, {good[-1][0]} mVppd")
                except MeasError as err:
                    note = str(err)
                    failed.append(f"hd3_limit_{netlist}_{r}")
            hd3[(netlist, r)] = (rows, cross, note)
    return hd3


def dynamic_range(bench, hd3):
    """Per (netlist, range): (input at the limit, rms, noise, fc, idd, DR, FOM) or None."""
    noise, tran = bench["noise"], bench["tran"]
    dr = {}
    for r in RANGES:
        vn = figure_of(noise, f"vn_{r}_uv")
        fc = figure_of(noise, f"fc_{r}_mhz_noise")
        idd = figure_of(tran, f"idd_{r}_ma")
        for netlist in ("model", "transistors"):
            cross = hd3[(netlist, r)][1]
            if None in (vn, fc, idd) or cross is None:
                dr[(netlist, r)] = None
                continue
            signal = cross / 1e3 / (2 * np.sqrt(2))
            db = records.dynamic_range_db(signal, vn * 1e-6)
            fom = records.fom_joule(idd * 1e-3 * SUPPLY_V, ORDER, fc * 1e6, db)
            dr[(netlist, r)] = (cross, signal, vn, fc, idd, db, fom)
    return dr


def multitone_results(sim, freqs):
    """Per range: (tone gains, ac gains, corner, the run's figures) or None."""
    multi = {}
    for r in RANGES:
        run, ac = sim.get(f"multitone_{r}"), sim.get(f"ac_{r}")
        if run is None or not run.ok or ac is None or not ac.ok:
            multi[r] = None
            continue
        f_ac, h_ac = ac.response
        gain = 20 * np.log10(run.figures["amps_v"] / run.figures["in_v"])
        ref = np.array([response.gain_db_at(f_ac, h_ac, f) for f in freqs])
        multi[r] = (gain, ref, ac.figures["fc_hz"], run.figures)

    return multi


def intro_text(rec):
    model = rec.bench["model"]
    fit = model.figures
    seconds = rec.seconds
    out = []
    date = datetime.date.today().isoformat()
    model_net = NETLISTS["model"][1]
    out.append("# Records on the model filter\n")
    out.append(
        "This file is written by scripts/records.py via `make records`; rerun it to renew the "
        f"file. It was last written on {date}, and the whole run took {seconds / 60:.1f} min. "
        f"The records hold the filter's distortion and multitone response at {CORNER} on the "
        "fitted Verilog-A model of gm_cell, with the other blocks as transistors, and compare "
        "them with the transistor filter where a bench gives the same figure. They are not "
        "part of CI and gate nothing.\n")
    out.append(
        "The model carries gm3 as its only nonlinearity. The followers, the CMFB amplifiers, the "
        "banks and the bias tree stay transistors, so their distortion is in every model "
        "figure too. Every run uses the kit's models at tt (1.8 V, 27 C) from the model bench's "
        "run folder.\n")
    out.append("| netlist | what it contains |\n|---|---|")
    out.append(f"| model | {model_net}. gm_cell is replaced by vireo_gm with the parameters "
               f"that `signoff sim {CONFIG} model --corner {CORNER}` fitted (run signoff_model) |")
    out.append(f"| transistors | {NETLISTS['transistors'][1]} (cmfb_amp and gm_cell extracted, "
               "the other blocks schematics), as the signoff benches simulate it |\n")
    if model.ok:
        out.append(
            f"The fit at {CORNER}: gm {fmt(fit.get('gm_ms'))} mS, gm3 {fmt(fit.get('gm3_ma_v3'))} "
            f"mA/V^3, output conductance {fmt(fit.get('go_us'))} uS, excess delay "
            f"{fmt(fit.get('tau_ps'))} ps. The model filter's corners are "
            f"{fmt(fit.get('fc_low_model_mhz'))} and {fmt(fit.get('fc_high_model_mhz'))} MHz "
            f"against {fmt(fit.get('fc_low_mhz'))} and {fmt(fit.get('fc_high_mhz'))} MHz on "
            "transistors (run signoff_model).\n")
    else:
        out.append(f"The model bench failed ({model.reason}), so no model run was made.\n")
    return out


def summary_text(rec):
    two, hd3, dr, multi, sim = rec.two, rec.hd3, rec.dr, rec.multi, rec.sim
    model_300, tr_300, bench_300 = rec.model_300, rec.tr_300, rec.bench_300
    out = []
    out.append("## Summary\n")
    out.append("Amplitudes are differential peak to peak at the source (mVppd), as in bench hd3. "
               "The source is 500 Ohm per side into gate inputs, so, as bench hd3 notes, the pins "
               "see the same amplitude within 0.01 dB at 2 MHz.\n")
    out.append("| figure | low range | high range | unit | runs | netlist |\n"
               "|---|---|---|---|---|---|")

    def im3_at(r, mv):
        return figure_of(dict(two[r][0]).get(mv), "im3_dbc")

    for mv, label in ((SPEC_VPPD, f"{SPEC_VPPD} mVppd per tone"),
                      (SPEC_VPPD // 2, f"{SPEC_VPPD // 2} mVppd per tone, "
                                       f"{SPEC_VPPD} mVppd for both")):
        out.append(f"| IM3 at {label} (1.9 and 2.1 MHz) | {fmt(im3_at('low', mv))} | "
                   f"{fmt(im3_at('high', mv))} | dBc | two_tone_low_{mv:04d}, "
                   f"two_tone_high_{mv:04d} | model |")
    for key, label in ((0, "IIP3, per tone"), (1, "OIP3, per tone")):
        cells = []
        for r in RANGES:
            result = two[r][1]
            cells.append(fmt(result[key]) if isinstance(result, tuple) else "failed")
        out.append(f"| {label} | {cells[0]} | {cells[1]} | Vppd | two_tone_low_*, "
                   "two_tone_high_* | model |")
    for netlist in ("model", "transistors"):
        cells = []
        for r in RANGES:
            rows, cross, note = hd3[(netlist, r)]
            cells.append(fmt(cross) if cross is not None else
                         ("not reached" if "stays below" in note else "failed"))
        out.append(f"| largest input at HD3 = {HD3_LIMIT_DBC:g} dBc, 2 MHz | {cells[0]} | "
                   f"{cells[1]} | mVppd | hd3_{netlist}_low_*, hd3_{netlist}_high_* | "
                   f"{netlist} |")
    out.append(f"| HD3 at {SPEC_VPPD} mVppd, 2 MHz | {fmt(model_300['low'])} | "
               f"{fmt(model_300['high'])} | dBc | hd3_model_low_{SPEC_VPPD:04d}, "
               f"hd3_model_high_{SPEC_VPPD:04d} | model |")
    out.append(f"| HD3 at {SPEC_VPPD} mVppd, 2 MHz | {fmt(tr_300['low'])} | "
               f"{fmt(tr_300['high'])} | dBc | hd3_transistors_low_{SPEC_VPPD:04d}, "
               f"hd3_transistors_high_{SPEC_VPPD:04d} | transistors |")
    out.append(f"| HD3 at {SPEC_VPPD} mVppd, 2 MHz (bench hd3, hd3_dbc) | {fmt(bench_300)} | "
               "not run | dBc | signoff_hd3 | transistors |")
    cells = []
    for r in RANGES:
        m = multi.get(r)
        cells.append(fmt(m[3]["im_max_dbc"]) if m else "failed")
    out.append(f"| multitone: largest in-band intermodulation bin | {cells[0]} | {cells[1]} | "
               "dBc | multitone_low, multitone_high | model |")
    for key, label in ((5, "dynamic range"), (6, "figure of merit P / (N fc DR)")):
        for netlist in ("model", "transistors"):
            cells = []
            for r in RANGES:
                d = dr[(netlist, r)]
                if d is None:
                    cells.append("-")
                else:
                    cells.append(fmt(d[key] * 1e18 if key == 6 else d[key]))
            unit = "aJ" if key == 6 else "dB"
            out.append(f"| {label}, HD3 from the {netlist} | {cells[0]} | {cells[1]} | {unit} | "
                       f"hd3_{netlist}_*, signoff_noise, signoff_tran | {netlist} HD3, "
                       "transistor noise and power |")
    out.append("")
    return out


def two_tone_text(rec):
    out = []
    out.append("## Two-tone test\n")
    out.append(
        f"Two tones of equal amplitude at {F1 / 1e6:g} and {F2 / 1e6:g} MHz drive the filter "
        "from the source of bench ac (deck benches/records/two_tone.sp). The operating point is "
        "found with the model bench's .nodeset, the response settles for 2 us, and the next "
        f"10 us are resampled at {STEP * 1e9:g} ns for a rectangular-window FFT. With 100 kHz "
        "bins both tones and both third-order products (1.7 and 2.3 MHz) lie exactly on the "
        "grid, so the record is coherent. IM3 is the larger of the two products, each against "
        "its nearer tone at the output. The floor column is the largest bin up to 10.5 MHz that "
        "holds no product up to the seventh order, against the mean tone.\n")
    out.append(
        "The intercept is extrapolated from the small-signal region, the run of points from the "
        "smallest amplitude up in which IM3 rises 2 +- 0.05 dB per dB of input. A line of "
        "slope 1 through the output tone and one of slope 3 through the output IM3 product are "
        "fitted there in dB with their slopes fixed, and they meet at the intercept. Input-"
        "referred means the amplitude of each tone at the source, output-referred the "
        "amplitude of each tone at the output (the filter's gain is about -6.9 dB at 2 MHz).\n")
    for r in RANGES:
        rows, result = rec.two[r]
        out.append(f"{'Low' if r == 'low' else 'High'} range (RANGE = {RNG[r]}), model filter:\n")
        out.append("| each tone (mVppd) | output tone (mVppd) | IM3 at 1.7 MHz (dBc) | "
                   "IM3 at 2.3 MHz (dBc) | floor (dBc) | run |\n|---|---|---|---|---|---|")
        for mv, run in rows:
            if run is None:
                continue
            if run.ok:
                f = run.figures
                out.append(f"| {mv} | {fmt(1e3 * (f['a1_v'] + f['a2_v']), 4)} | "
                           f"{f['im3_low_dbc']:.2f} | {f['im3_high_dbc']:.2f} | "
                           f"{f['floor_dbc']:.1f} | {run.name} |")
            else:
                out.append(f"| {mv} | failed | | | | {run.name} |")
        if isinstance(result, tuple):
            used = result[2]
            out.append(
                f"\nIIP3 = {result[0]:.3g} Vppd per tone and OIP3 = {result[1]:.3g} Vppd per "
                f"tone, from the points at {', '.join(str(u) for u in used)} mVppd.\n")
        else:
            out.append(f"\nNo intercept: {result}.\n")
    return out


def floor_text(rec):
    sim, failed = rec.sim, rec.failed
    out = []
    out.append("## Numerical floor\n")
    small = sim.get(f"two_tone_low_{TWO_TONE['low'][0]:04d}")
    half = sim.get(f"two_tone_low_{TWO_TONE['low'][0]:04d}_half_step")
    hsmall = sim.get(f"hd3_model_low_{HD3_MODEL[0]:04d}")
    hhalf = sim.get(f"hd3_model_low_{HD3_MODEL[0]:04d}_half_step")
    rows = [("two-tone, IM3", small, half, "im3_dbc"), ("one tone, HD3", hsmall, hhalf, "hd3_dbc")]
    out.append(
        "Every transient uses reltol 1e-4, vntol 1e-7, abstol 1e-13 and a largest step equal to "
        f"the sampling step, {STEP * 1e9:g} ns as in bench hd3 ({MULTI_STEP * 1e9:g} ns for the "
        "multitone). The smallest amplitude of the low range's two-tone and model HD3 sweeps "
        "was run again at half the step. The floor is the largest bin that holds no "
        "product (up to the seventh order for two tones, the ninth harmonic for one tone), and "
        "its median shows the solver's own level.\n")
    out.append("| record | figure at the step (dBc) | at half the step (dBc) | largest free bin "
               "(dBc) | median free bin (dBc) | runs |\n|---|---|---|---|---|---|")
    for label, a, b, key in rows:
        fa, fb = figure_of(a, key), figure_of(b, key)
        fl, fm = figure_of(a, "floor_dbc"), figure_of(a, "floor_median_dbc")
        out.append(f"| {label} | {fmt(fa)} | {fmt(fb)} | {fmt(fl)} | {fmt(fm)} | "
                   f"{a.name if a else '-'}, {b.name if b else '-'} |")
    checks = [(figure_of(a, key), figure_of(b, key), figure_of(a, "floor_dbc"))
              for _, a, b, key in rows]
    if all(None not in c for c in checks):
        margin = min(c[0] - c[2] for c in checks)
        shift = max(abs(c[0] - c[1]) for c in checks)
        text = (f"\nThe smallest IM3 and HD3 lie {checks[0][0] - checks[0][2]:.0f} and "
                f"{checks[1][0] - checks[1][2]:.0f} dB above the largest free bin, and halving "
                f"the step moves them by at most {shift:.3f} dB")
        if margin >= FLOOR_MARGIN_DB and shift <= STEP_SHIFT_DB:
            out.append(text + ", so every figure here is well clear of the numerical floor.")
        else:
            out.append(text + f". That misses the record's own bounds ({FLOOR_MARGIN_DB:g} dB "
                       f"above the floor, {STEP_SHIFT_DB:g} dB for half the step).")
            failed.append("numerical_floor")
    else:
        failed.append("numerical_floor")
    out.append("")
    return out


def hd3_text(rec):
    sim, hd3, failed = rec.sim, rec.hd3, rec.failed
    model_300, tr_300, bench_300 = rec.model_300, rec.tr_300, rec.bench_300
    out = []
    out.append("## HD3 against amplitude\n")
    out.append(
        f"One tone at {F0 / 1e6:g} MHz, as bench hd3 (deck benches/records/hd3.sp): 1 us to "
        f"settle, then 8 periods (4 us) resampled at {STEP * 1e9:g} ns. HD3 is taken by "
        "vireo_meas.spectrum.hd_figures. The transistor runs repeat the sweep on the transistor "
        f"netlist around {HD3_LIMIT_DBC:g} dBc. Their {SPEC_VPPD} mVppd point in the low range "
        "is the configuration of bench hd3, so it checks this deck against the bench.\n")
    out.append("| amplitude (mVppd) | model, low (dBc) | model, high (dBc) | transistors, low "
               "(dBc) | transistors, high (dBc) |\n|---|---|---|---|---|")
    every = sorted(set(HD3_MODEL) | set(HD3_TRANSISTORS))
    for mv in every:
        cells = []
        for netlist in ("model", "transistors"):
            for r in RANGES:
                run = sim.get(f"hd3_{netlist}_{r}_{mv:04d}")
                cells.append("" if run is None else
                             (f"{run.figures['hd3_dbc']:.2f}" if run.ok else "failed"))
        out.append(f"| {mv} | " + " | ".join(cells) + " |")
    out.append("\nRuns hd3_<netlist>_<range>_<mVppd>.\n")
    for (netlist, r), (rows, cross, note) in hd3.items():
        if cross is not None:
            out.append(f"- {netlist}, {r} range: HD3 reaches {HD3_LIMIT_DBC:g} dBc at "
                       f"{cross:.0f} mVppd (interpolated linearly in dB against log amplitude).")
        else:
            out.append(f"- {netlist}, {r} range: no {HD3_LIMIT_DBC:g} dBc point. {note}.")
    if model_300["low"] is not None and bench_300 is not None:
        out.append(
            f"\nAt {SPEC_VPPD} mVppd in the low range the model gives {model_300['low']:.2f} dBc "
            f"and the transistors {bench_300:.2f} dBc (bench hd3), "
            f"{abs(model_300['low'] - bench_300):.1f} dB apart.")
    if tr_300["low"] is not None and bench_300 is not None:
        if abs(tr_300["low"] - bench_300) <= DECK_AGAINST_BENCH_DB:
            out.append(f"The records deck on the transistor netlist gives {tr_300['low']:.2f} "
                       "dBc there, the bench's figure.")
        else:
            out.append(f"The records deck on the transistor netlist gives {tr_300['low']:.2f} "
                       f"dBc there, more than {DECK_AGAINST_BENCH_DB:g} dB from the bench.")
            failed.append("deck_against_bench")
    apart = []
    for r in RANGES:
        for mv in HD3_TRANSISTORS:
            m = figure_of(sim.get(f"hd3_model_{r}_{mv:04d}"), "hd3_dbc")
            t = figure_of(sim.get(f"hd3_transistors_{r}_{mv:04d}"), "hd3_dbc")
            if m is not None and t is not None:
                apart.append(m - t)
    if apart:
        out.append(
            f"Over the transistor runs the model's HD3 less the transistors' at the same "
            f"amplitude and range is {min(apart):+.1f} to {max(apart):+.1f} dB. "
            "The model's only nonlinearity is gm3, fitted on one cell over +-0.2 V of "
            "differential input, while the followers and CMFB amplifiers in both netlists "
            "are transistors.")
    out.append("")
    return out


def multitone_text(rec):
    multi, sim, freqs, crest, amp = rec.multi, rec.sim, rec.freqs, rec.crest, rec.amp
    out = []
    out.append("## Multitone\n")
    out.append(
        f"{MULTI_COUNT} tones on odd bins of a {MULTI_BIN / 1e3:g} kHz grid, spaced evenly in "
        f"log f from {freqs[0] / 1e6:.3f} to {freqs[-1] / 1e6:.3f} MHz, with phases drawn "
        f"uniformly from numpy's default generator with seed {MULTI_SEED} "
        "(vireo_meas.records.tone_plan). Each tone is "
        f"{2 * amp * 1e3:.2f} mVppd, so the composite swings {MULTI_PEAK_VPPD * 1e3:g} mVppd at "
        f"the source and its crest factor is {crest:.2f}. Deck benches/records/multitone.sp "
        "lets the response settle for 2 us and records 40 us at "
        f"{MULTI_STEP * 1e9:g} ns. Each tone's gain is its output amplitude over its source amplitude "
        "in the same record, and the reference is the model filter's ac response (deck "
        "benches/records/ac.sp, runs ac_low and ac_high). Odd bins put every second-order "
        "product on an even bin. The intermodulation floor is read on the bins between the "
        "lowest tone and the corner that hold no tone, against the rms of the in-band tones.\n")
    out.append("| tone (MHz) | low: gain (dB) | low: ac (dB) | high: gain (dB) | high: ac (dB) |"
               "\n|---|---|---|---|---|")
    for k, f in enumerate(freqs):
        cells = []
        for r in RANGES:
            m = multi.get(r)
            cells += ([f"{m[0][k]:.3f}", f"{m[1][k]:.3f}"] if m else ["-", "-"])
        out.append(f"| {f / 1e6:.3f} | " + " | ".join(cells) + " |")
    out.append("")
    out.append("| range | corner (MHz) | passband spread (dB) | largest deviation from ac, "
               "below / above the corner (dB) | top tone below the lowest, tones / ac (dB) | "
               "in-band IM, largest bin (dBc) | in-band IM, rms (dBc) | run |\n"
               "|---|---|---|---|---|---|---|---|")
    monotonic = True
    for r in RANGES:
        m = multi.get(r)
        if m is None:
            run = sim.get(f"multitone_{r}")
            out.append(f"| {r} | failed: {run.reason if run else 'not run'} | | | | | | |")
            continue
        gain, ref, fc, fig = m
        passband = freqs <= fc
        error = np.abs(gain - ref)
        monotonic &= bool(np.all(np.diff(gain[passband]) <= 0))
        out.append(
            f"| {r} | {fc / 1e6:.3f} | {np.ptp(gain[passband]):.2f} | "
            f"{error[passband].max():.3f} / {error[~passband].max():.3f} | "
            f"{gain[0] - gain[-1]:.2f} / {ref[0] - ref[-1]:.2f} | {fig['im_max_dbc']:.1f} | "
            f"{fig['im_rms_dbc']:.1f} | multitone_{r}, ac_{r} |")
    if any(multi.values()):
        out.append(
            "\nThe corner is the model filter's, from its ac run. The passband spread is the "
            "largest less the smallest gain of the tones below the corner"
            + (", and as the gain falls monotonically over those tones it is the droop "
               "towards the corner, not ripple." if monotonic else "."))
    if multi.get("low") is not None:
        out.append(f"\n![multitone spectrum]({os.path.relpath(PLOT, 'doc')})\n")
    else:
        out.append("")
    return out


def dr_text(rec):
    dr, hd3 = rec.dr, rec.hd3
    out = []
    out.append("## Dynamic range and figure of merit\n")
    out.append(
        "DR = 20 log10(largest input at HD3 = -40 dBc, rms / integrated input noise, rms). The "
        "noise is bench noise's vn_low_uv and vn_high_uv: the filter's own noise from .noise on "
        "the transistors, with the source resistors noiseless, referred to the differential "
        "source and integrated from 10 kHz to the corner of the same run. The figure of merit "
        "is P / (N fc DR) with N = 3, fc that corner, P the supply current idd_<range>_ma of "
        f"bench tran times {SUPPLY_V:g} V, and DR as a linear power ratio, so it is in joules. "
        "The model row uses the model's HD3 with the transistors' noise and power, the "
        "transistor row the transistors' throughout.\n")
    out.append("| HD3 from | range | input at -40 dBc (mVppd) | rms (mV) | noise (uVrms) | "
               "fc (MHz) | idd (mA) | DR (dB) | FOM (aJ) |\n|---|---|---|---|---|---|---|---|---|")
    for netlist in ("model", "transistors"):
        for r in RANGES:
            d = dr[(netlist, r)]
            if d is None:
                note = hd3[(netlist, r)][2] or "a bench failed"
                out.append(f"| {netlist} | {r} | not available: {note} | | | | | | |")
                continue
            cross, signal, vn, fc, idd, db, fom = d
            out.append(f"| {netlist} | {r} | {cross:.0f} | {signal * 1e3:.1f} | {vn:.1f} | "
                       f"{fc:.3f} | {idd:.3f} | {db:.1f} | {fom * 1e18:.2f} |")
    out.append("\nRuns: hd3_<netlist>_<range>_*, signoff_noise, signoff_tran.\n")
    return out


def runs_text(rec):
    out = []
    out.append("## Runs\n")
    out.append(f"Run folders are under {os.path.relpath(BUILD, ROOT)}/ (not committed). The "
               "ngspice runs were made one at a time, each on one thread.\n")
    out.append("| run | deck | netlist | what | time (s) | result |\n|---|---|---|---|---|---|")
    for run in rec.log:
        result = "pass" if run.ok else f"failed: {run.reason}"
        out.append(f"| {run.name} | {run.deck} | {run.netlist} | {run.what} | "
                   f"{run.seconds:.0f} | {result} |")
    if rec.failed:
        out.append(f"\nFigures that could not be taken: {', '.join(rec.failed)}.")
    return out


def draw_multitone(multi, freqs, amp):
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for ax, r in zip(axes, RANGES):
        m = multi.get(r)
        if m is None:
            continue
        gain, ref, fc, fig_r = m
        f, spec = fig_r["spectrum"]
        level = 20 * np.log10(np.maximum(spec, 1e-12))
        bins = np.arange(len(f))
        tones = np.isin(bins, np.round(freqs / MULTI_BIN).astype(int))
        keep = (f >= 0.1e6) & (f <= 200e6) & ~tones
        odd, even = keep & (bins % 2 == 1), keep & (bins % 2 == 0)
        ax.semilogx(f[even] / 1e6, level[even], ".", ms=1, color="0.75", label="even bins")
        ax.semilogx(f[odd] / 1e6, level[odd], lw=0.4, color="0.35", label="odd bins (IM3)")
        ax.semilogx(freqs / 1e6, 20 * np.log10(fig_r["amps_v"]), "o", ms=6, mfc="none",
                    color="C3", label="tones")
        ax.semilogx(freqs / 1e6, 20 * np.log10(amp * 10 ** (ref / 20)), "x", ms=4,
                    color="C0", label="tones by the ac response")
        ax.axvline(fc / 1e6, color="C0", lw=0.6, ls="--")
        ax.set_title(f"{r} range (RANGE = {RNG[r]}), corner {fc / 1e6:.2f} MHz", fontsize=9)
        ax.set_xlabel("frequency (MHz)")
        ax.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("output amplitude (dBV peak)")
    axes[0].set_ylim(-200, 0)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle("model filter at tt: 20-tone output spectrum, 40 us record", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, PLOT), dpi=90)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
