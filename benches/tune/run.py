#!/usr/bin/env python3
"""Bench tune: one pass of the tuning loop, then the filter's corners at the code it set.

    python3 benches/tune/run.py          (signoff's command bench `tune`, from the root)

The loop deck holds vireo_ladder's tuning blocks and the filter's bias tree, the ac deck the
whole of vireo_ladder with tune_logic held static. vireo_ladder places the tuning blocks first
and the filter's bias tree is the filter's first instance, so in a mismatch sample every device
that the two decks share draws the same values in both.

The tuning blocks' powered-down levels and supply current are read from the loop deck just
before RSTN rises. A nominal run holds TRACK high for a second pass and prints the settling
figures: the references just before the first RESET against the same instant one pass later
(just before the second pass's first RESET), V_d - Vs at the first trial (code 32) of both
passes, both passes' codes, and VBN's step at the enable and at the power-down. A mismatch sample (SIGNOFF_SEED set, empty
at a nominal corner) runs one pass and prints err_pct alone, the only figure that a sample row
reads.
"""

import math
import os
import re
import shutil
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sim  # noqa: E402
from vireo_meas import io, post, settle, tran  # noqa: E402
from vireo_meas.io import MeasError  # noqa: E402

HERE = os.path.join(ROOT, "benches", "tune")
PD_VECTORS = ("vcm_m", "vmid", "vh", "vl", "idd_tune")
SEQ_VECTORS = ("reset_m", "en_m", "vbn")
BEFORE_RSTN = 2e-9
# loop.sp's CLK: rising edge k after RSTN at 0.05 us + k T
CLK_PERIOD = 52.08e-9
TRACK_LOW = 2.2e-6       # TRACK's fall, inside the second pass (edge 40 to 64)
STOP_SAMPLE = 2.2e-6
STOP_NOMINAL = 3.7e-6    # 0.3 us after the second pass's end at edge 64
VBN_WINDOW = 0.3e-6     # power-down; the enable's window runs to the first RESET

def loop_pass(run, vdd, second_pass):
    """Run the loop; returns (code, time from RSTN to DONE in s, powered-down figures, settling
    figures, empty unless second_pass)."""
    folder = os.path.join(run, "loop")
    os.makedirs(folder, exist_ok=True)
    sim.compile_rtl(folder)
    shutil.copy(os.path.join(HERE, "loop.sp"), folder)
    with open(os.path.join(folder, "mode.spice"), "w") as fh:
        if second_pass:
            fh.write(f"* TRACK high for a second pass, low from {TRACK_LOW:g} s\n"
                     f"Vtrack tracks 0 pwl(0 {{vdd}} {TRACK_LOW:g} {{vdd}} "
                     f"{TRACK_LOW + 0.2e-9:g} 0)\n.param tstop={STOP_NOMINAL:g}\n")
        else:
            fh.write(f"* TRACK low: one pass\nVtrack tracks 0 0\n.param tstop={STOP_SAMPLE:g}\n")
    sim.ngspice_all([(folder, "loop.sp")])
    t, vals, _ = io.read_record(os.path.join(folder, "loop.txt"), len(post.LOOP_VECTORS))
    vec = dict(zip(post.LOOP_VECTORS, vals))
    t_rstn = tran.rising_edge(t, vec["rstn"], 0.5 * vdd, what="RSTN")
    t_done = tran.rising_edge(t, vec["done"], 0.5 * vdd, after=t_rstn, what="DONE")
    code = tran.read_code([settle.at(t, vec[f"code{k}"], t_done + 20e-9, f"code{k}")
                           for k in range(5, -1, -1)], vdd)
    settling = passes(folder, t, vec, vdd, t_rstn, t_done, code) if second_pass else []
    return code, t_done - t_rstn, powered_down(folder, vdd, t_rstn), settling


def pass_code(t, vec, vdd, t_off):
    """The code that the second pass kept: with TRACK low by its end, the controller leaves the
    kept code on the trial lines when it powers the master down (EN_M falls at t_off). Read from
    the controller's own lines, it holds whatever the SAR's polarity."""
    when = t_off + 20e-9
    return tran.read_code([settle.at(t, vec[f"m{k}"], when, f"m{k}") for k in range(5, -1, -1)],
                          vdd, what="trial code")


def passes(folder, t, vec, vdd, t_rstn, t_done, code):
    """Settling figures of a run with two passes (TRACK high)."""
    ts, vals, _ = io.read_record(os.path.join(folder, "loop_pd.txt"), len(PD_VECTORS))
    refs = dict(zip(PD_VECTORS, vals))
    tq, vals, _ = io.read_record(os.path.join(folder, "loop_seq.txt"), len(SEQ_VECTORS))
    seq = dict(zip(SEQ_VECTORS, vals))
    half = 0.5 * vdd
    t_en = tran.rising_edge(tq, seq["en_m"], half, after=t_rstn, what="EN_M")
    t_first = tran.rising_edge(tq, seq["reset_m"], half, after=t_en, what="RESET_M")
    # DONE's pin, with its 1 pF load, crosses a few ns after RESET_M on the same edge
    t_second = tran.rising_edge(tq, seq["reset_m"], half, after=t_done - 0.5 * CLK_PERIOD,
                                what="the second pass's RESET_M")
    if abs(t_second - t_done) > 0.25 * CLK_PERIOD:
        raise MeasError(f"the second pass starts {t_second - t_done:g} s from DONE")
    t_off = settle.falling_edge(tq, seq["en_m"], half, after=t_second, what="EN_M")
    out = settle.reference_errors(ts, refs, t_first, t_second)

    strobes = []
    for start in (t_first, t_second):
        edges = [tran.rising_edge(t, vec["strobe"], half, after=start, what="STROBE")]
        for _ in range(5):
            edges.append(tran.rising_edge(t, vec["strobe"], half, after=edges[-1] + 1e-9,
                                          what="STROBE"))
        strobes.append(edges)
    margins = [settle.strobe_margin(t, vec["vd"], np.interp(t, ts, refs["vh"]),
                                    np.interp(t, ts, refs["vl"]), edges[0])
               for edges in strobes]
    # the first pass's code is the one that DONE wrote
    codes = [code, pass_code(t, vec, vdd, t_off)]
    out.append(("pass_diff_pct", 100.0 * (margins[0][0] - margins[1][0]) / (2.0 * margins[1][1])))
    out += [("code_pass1", codes[0]), ("code_pass2", codes[1])]

    out.append(("vbn_step_en_mv", settle.step_mv(tq, seq["vbn"], t_en, t_first - t_en, "EN_M")))
    out.append(("vbn_step_done_mv", settle.step_mv(tq, seq["vbn"], t_off, VBN_WINDOW,
                                                   "power-down")))
    return out


def powered_down(folder, vdd, t_rstn):
    """The tuning blocks' levels and supply current just before RSTN rises."""
    t, vals, _ = io.read_record(os.path.join(folder, "loop_pd.txt"), len(PD_VECTORS))
    at = t_rstn - BEFORE_RSTN
    if at < t[0]:
        raise ValueError(f"RSTN rises at {t_rstn:g} s, before the record starts")
    pd = {name: float(np.interp(at, t, v)) for name, v in zip(PD_VECTORS, vals)}
    return [("vcm_pd_mv", 1e3 * (pd["vcm_m"] - 0.6 * vdd)),
            ("vmid_pd_mv", 1e3 * (pd["vmid"] - pd["vcm_m"])),
            ("vs_pd_mv", 1e3 * (pd["vh"] - pd["vl"])),
            ("idd_pd_ua", 1e6 * pd["idd_tune"])]


TRIAL_LINE = re.compile(r"^trial (\S+) V code (\S+) vd (\S+) vs (\S+)\s*$", re.MULTILINE)
SUPPLIES = (1.62, 1.98)


def supply_move(run, vdd, code, fc):
    """The lock's move and the filter's right code's move from 1.62 to 1.98 V, in % of C.

    The lock is the crossing code of trials at codes 16 and 32 in the supply deck at each
    supply, as in bench tune_trial. The filter's right code moves by its corner's rise at the
    loop's code over the corner's step to the next code. Both moves are in codes over C/u at
    the 1.62 V crossing, and supply_err is the lock's move less the filter's."""
    folder = os.path.join(run, "supply")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(HERE, "supply.sp"), folder)
    sim.ngspice_all([(folder, "supply.sp")])
    with open(os.path.join(folder, "supply.log"), errors="replace") as fh:
        trials = {(round(float(v), 3), round(float(c))): (float(vd), float(vs))
                  for v, c, vd, vs in TRIAL_LINE.findall(fh.read())}
    lock, units = {}, {}
    for v in SUPPLIES:
        if (v, 16) not in trials or (v, 32) not in trials:
            raise ValueError(f"supply deck: no trial at codes 16 and 32 at {v} V")
        (vd16, vs16), (vd32, vs32) = trials[(v, 16)], trials[(v, 32)]
        y16, y32 = 1 / (vd16 + vs16), 1 / (vd32 + vs32)
        lock[v] = 16 + 16 * (1 / (vs16 + vs32) - y16) / (y32 - y16)
        units[v] = 16 * y16 / (y32 - y16) - 16 + lock[v]
    lock_move = 100 * (lock[1.98] - lock[1.62]) / units[1.62]

    # The corner's step per code is 5 to 25% larger than 1/(C/u) of the master over the
    # corners, so its rise alone would misstate the right code's move by up to 0.4% of C.
    fcs = {v: fc if abs(vdd - v) < 1e-3 else
           sim.corners_at(run, code, name=f"ac_{round(100 * v)}", supply=v) for v in SUPPLIES}
    other = code + 1 if code < 63 else code - 1
    fc_other = sim.corners_at(run, other, name="ac_step")
    rise, move, err = {}, {}, {}
    for r in post.RANGES:
        rise[r] = 100 * (fcs[1.98][r] / fcs[1.62][r] - 1)
        per_code = math.log(fc[r] / fc_other[r]) / (other - code)
        move[r] = 100 * math.log(fcs[1.98][r] / fcs[1.62][r]) / per_code / units[1.62]
        err[r] = lock_move - move[r]
    worst = max(post.RANGES, key=lambda r: abs(err[r]))
    out = [("lock_code_162", lock[1.62]), ("lock_code_198", lock[1.98]),
           ("lock_move_pct", lock_move)]
    out += [(f"filter_rise_{r}_pct", rise[r]) for r in post.RANGES]
    out += [(f"filter_move_{r}_pct", move[r]) for r in post.RANGES]
    out.append(("filter_move_pct", move[worst]))
    out += [(f"supply_err_{r}_pct", err[r]) for r in post.RANGES]
    out.append(("supply_err_pct", err[worst]))
    if not all(math.isfinite(value) for _, value in out):
        raise ValueError("supply move: a figure is not finite")
    return out


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    sim.stage(run)
    code, t_done, pd, settling = loop_pass(run, vdd, second_pass=not sample)
    fc = sim.corners_at(run, code)
    err = {r: 100.0 * (fc[r] / sim.TARGET_HZ[r] - 1.0) for r in post.RANGES}
    err_pct = max(abs(e) for e in err.values())
    if sample:
        return [("err_pct", err_pct)]
    out = [("code", code), ("done_us", 1e6 * t_done)] + pd + settling
    out += [(f"fc_{r}_mhz", fc[r] / 1e6) for r in post.RANGES]
    out += [(f"err_{r}_pct", err[r]) for r in post.RANGES]
    out.append(("err_pct", err_pct))
    out += supply_move(run, vdd, code, fc)
    return out


if __name__ == "__main__":
    sim.report("tune", main)
