#!/usr/bin/env python3
"""Bench tran: the whole circuit from a supply ramp, its loop, then the tones, in both ranges.

    python3 benches/tran/run.py          (signoff's command bench `tran`, from the root)

The tuned corners at the code that the loop wrote come from bench tune's ac deck. The tuning
references (Vs, VCM_M and VMID) are read at the end of the last settling period, just before the
first RESET, against the same instant of the 4-period cycle at the pass's end (just before DONE),
and the worse of the two ranges is printed with each range's own.
"""

import os
import shutil
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sim  # noqa: E402
from vireo_meas import io, post, settle, tran  # noqa: E402

DECK = os.path.join(ROOT, "benches", "tran", "tran.sp")
F1 = 1e6
F2 = {"low": 28.8e6, "high": 57.6e6}
CLK_PERIOD = 52.08e-9

# windows on tran.sp's times: tones from 6.2 us, record to 7.5 us
IDLE = (5.85e-6, 5.85e-6 + 6 * CLK_PERIOD)
TONES = 6.2e-6
FIT = (6.5e-6, 7.5e-6)
IDLE_AFTER_DONE = 0.75e-6
REF_VECTORS = ("vh", "vl", "vcm_m", "vmid", "reset_m")
SETTLE_FIGURES = ("settle_vs_pct", "settle_vcm_mv", "settle_vmid_mv")


def settling(run, r, t_done, vdd):
    """Settling figures of one range's run, from tran_ref.txt."""
    t, vals, _ = io.read_record(os.path.join(run, r, "tran_ref.txt"), len(REF_VECTORS))
    refs = dict(zip(REF_VECTORS, vals))
    t_first = tran.rising_edge(t, refs["reset_m"], 0.5 * vdd, what="RESET_M")
    # the pass's end is six trials of four periods later; DONE's pin, with its 1 pF load,
    # crosses a few ns after that edge
    t_end = t_first + 24 * CLK_PERIOD
    if abs(t_end - t_done) > 0.25 * CLK_PERIOD:
        raise io.MeasError(f"{r} range: DONE at {t_done:g} s is not 24 periods after the "
                           f"first RESET at {t_first:g} s")
    return dict(settle.reference_errors(t, refs, t_first, t_end))


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sim.stage(run)
    jobs = []
    for k, r in enumerate(post.RANGES):
        folder = os.path.join(run, r)
        os.makedirs(folder, exist_ok=True)
        sim.compile_rtl(folder)
        shutil.copy(DECK, folder)
        with open(os.path.join(folder, "range.spice"), "w") as fh:
            fh.write(f"* RANGE = {k}: the {r} range\n.param rng={k}\n")
        jobs.append((folder, "tran.sp"))
    sim.ngspice_all(jobs)

    out, fig, loop = [], {}, {}
    for r in post.RANGES:
        path = os.path.join(run, r, "tran.txt")
        t, vals, dt = io.read_record(path, len(post.TRAN_VECTORS))
        vec = dict(zip(post.TRAN_VECTORS, vals))
        shutil.copy(path, os.path.join(run, f"tran_{r}.txt"))
        fig[r] = tran.tran_figures(t, vec, dt, F1, F2[r], IDLE, FIT)
        loop[r] = tran.loop_figures(t, vec, vdd)
        try:
            tran.check_done_windows(loop[r]["t_done"], IDLE, TONES, idle_after=IDLE_AFTER_DONE)
        except io.MeasError as err:
            raise io.MeasError(f"{r} range: {err}")
    out += post.tran_lines(fig)
    for r in post.RANGES:
        out += [(f"done_{r}_us", loop[r]["done_us"]), (f"code_{r}", loop[r]["code"]),
                (f"cm_step_{r}_mv", loop[r]["cm_step_mv"])]
    if loop["low"]["code"] != loop["high"]["code"]:
        out.append(("code_range_diff", loop["high"]["code"] - loop["low"]["code"]))
    out += [("done_us", max(loop[r]["done_us"] for r in post.RANGES)),
            ("cm_step_mv", max(loop[r]["cm_step_mv"] for r in post.RANGES))]

    refs = {r: settling(run, r, loop[r]["t_done"], vdd) for r in post.RANGES}
    for name in SETTLE_FIGURES:
        for r in post.RANGES:
            out.append((name.replace("settle_", f"settle_{r}_"), refs[r][name]))
        out.append((name, max((refs[r][name] for r in post.RANGES), key=abs)))

    # tuned corners at the code that each range's run wrote, from bench tune's ac deck
    fc = {}
    for code in sorted({loop[r]["code"] for r in post.RANGES}):
        fc[code] = sim.corners_at(run, code, name=f"ac_{code}")
    for r in post.RANGES:
        err = 100.0 * (fc[loop[r]["code"]][r] / sim.TARGET_HZ[r] - 1.0)
        out.append((f"tuned_err_{r}_pct", err))
    return out


if __name__ == "__main__":
    sim.report("tran", main)
