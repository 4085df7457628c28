#!/usr/bin/env python3
"""Bench tune: one pass of the tuning loop, then the filter's corners at the code it set.

    python3 benches/tune/run.py          (signoff's command bench `tune`, from the root)

The loop deck holds vireo_ladder's tuning blocks and the filter's bias tree, the ac deck the
whole of vireo_ladder with tune_logic held static. vireo_ladder places the tuning blocks first
and the filter's bias tree is the filter's first instance, so in a mismatch sample every device
that the two decks share draws the same values in both.

The tuning blocks' powered-down levels and supply current are read from the loop deck just
before RSTN rises. A mismatch sample (SIGNOFF_SEED set, empty at a nominal corner) prints
err_pct alone, the only figure that a sample row reads.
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
from vireo_meas import io, post, tran  # noqa: E402

HERE = os.path.join(ROOT, "benches", "tune")
PD_VECTORS = ("vcm_m", "vmid", "vh", "vl", "idd_tune")
BEFORE_RSTN = 2e-9


def loop_pass(run, vdd):
    """Run the loop once; returns (code, time from RSTN to DONE in s, powered-down figures)."""
    folder = os.path.join(run, "loop")
    os.makedirs(folder, exist_ok=True)
    sim.compile_rtl(folder)
    shutil.copy(os.path.join(HERE, "loop.sp"), folder)
    sim.ngspice_all([(folder, "loop.sp")])
    t, vals, _ = io.read_record(os.path.join(folder, "loop.txt"), len(post.LOOP_VECTORS))
    vec = dict(zip(post.LOOP_VECTORS, vals))
    t_rstn = tran.rising_edge(t, vec["rstn"], 0.5 * vdd, what="RSTN")
    t_done = tran.rising_edge(t, vec["done"], 0.5 * vdd, after=t_rstn, what="DONE")
    code = tran.read_code([vec[f"code{k}"][-1] for k in range(5, -1, -1)], vdd)
    return code, t_done - t_rstn, powered_down(folder, vdd, t_rstn)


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
    code, t_done, pd = loop_pass(run, vdd)
    fc = sim.corners_at(run, code)
    err = {r: 100.0 * (fc[r] / sim.TARGET_HZ[r] - 1.0) for r in post.RANGES}
    err_pct = max(abs(e) for e in err.values())
    if sample:
        return [("err_pct", err_pct)]
    out = [("code", code), ("done_us", 1e6 * t_done)] + pd
    out += [(f"fc_{r}_mhz", fc[r] / 1e6) for r in post.RANGES]
    out += [(f"err_{r}_pct", err[r]) for r in post.RANGES]
    out.append(("err_pct", err_pct))
    out += supply_move(run, vdd, code, fc)
    return out


if __name__ == "__main__":
    sim.report("tune", main)
