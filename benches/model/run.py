#!/usr/bin/env python3
"""Model bench: fit vireo_gm to the cell at this corner, then compare the two filters' corners.

    python3 benches/model/run.py          (signoff's command bench `model`, from the root)

Runs in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which hold every cell of the
filter as signoff simulates it (gm_cell and cmfb_amp extracted). Prints the figures as
`name = number` and exits 1 when a simulation or a fit fails.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from vireo_meas import fit, io, response  # noqa: E402
from vireo_meas.io import MeasError  # noqa: E402

HERE = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "vireo_gm.osdi")
TOP = os.path.join(ROOT, "cells", "vireo_filter.sp")
RANGES = ("low", "high")

SPAN_VD = 0.2       # V, differential input window of the gm and gm3 fit
SPAN_SLOPE = 0.05   # V, window of the conductance fits
BAND = (2e6, 40e6)  # Hz, where the capacitances and the excess phase are fitted
ROUND_TRIP_TOLERANCE = 0.01
ROUND_TRIP_FLOOR = {"tau": 1e-12, "gm3": 1e-5, "gocm": 0.5e-6, "gicm": 0.5e-6}
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation interrupted|"
                        r"no such vector|not found|singular matrix|timestep too small|"
                        r"unrecognized parameter|model issue",
                        re.IGNORECASE)


def ngspice(deck, folder):
    """Run one deck in batch mode; any error in its log fails the bench."""
    log = os.path.join(folder, os.path.splitext(deck)[0] + ".log")
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT, timeout=600)
    with open(log, errors="replace") as fh:
        bad = [line.strip() for line in fh if ERROR_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise MeasError(f"ngspice {deck} in {folder}: exit {done.returncode}"
                        + (f", {bad[0]}" if bad else ""))


def dc(folder, name):
    x, (y,) = io.read_wrdata(os.path.join(folder, name), 1, False, fit.MIN_POINTS)
    return x, y


def fit_cell(run):
    """The model's parameters from the cell in run/cells.spice at this corner (dict, SI units)."""
    for deck in ("cell_fixture.sp", "cell_vctl.sp", "cell_dc.sp"):
        shutil.copy(os.path.join(HERE, deck), run)

    ngspice("cell_vctl.sp", run)
    vctl, icm = dc(run, "cell_vctl.txt")
    vctl0 = fit.crossing(vctl, icm, "common-mode current against VCTL")
    with open(os.path.join(run, "operating_point.spice"), "w") as fh:
        fh.write(f"* from cell_vctl.txt: VCTL where the outputs' common-mode current is zero\n"
                 f".param vctl_op={vctl0:.6g}\n")

    ngspice("cell_dc.sp", run)
    _, (idd, vcm) = io.read_wrdata(os.path.join(run, "cell_op.txt"), 2, False, 1)
    p = {"vcm": float(vcm[0]), "vctl0": vctl0, "idd": float(idd[0])}
    p["gm"], p["gm3"] = fit.transfer(*dc(run, "cell_vd.txt"), SPAN_VD)
    p["go"] = -fit.slope(*dc(run, "cell_vod.txt"), 0.0, SPAN_SLOPE, "differential output")
    p["gocm"] = -fit.slope(*dc(run, "cell_vom.txt"), 0.0, SPAN_SLOPE, "output common mode")
    p["gicm"] = -fit.slope(*dc(run, "cell_vim.txt"), 0.0, SPAN_SLOPE, "input common mode")
    p["gctl"] = -fit.slope(vctl, icm, vctl0, SPAN_SLOPE, "VCTL")

    f, (y21, yin) = io.read_sweep(os.path.join(run, "cell_ac_in.txt"), 2)
    fit.agree(p["gm"], y21)
    p["tau"] = fit.excess_delay(f, y21, *BAND)
    p["cin"] = fit.capacitance(f, yin, *BAND, name="input admittance")
    f, (yout,) = io.read_sweep(os.path.join(run, "cell_ac_out.txt"))
    p["cout"] = fit.capacitance(f, yout, *BAND, name="output admittance")
    f, (yctl,) = io.read_sweep(os.path.join(run, "cell_ac_ctl.txt"))
    p["cctl"] = fit.capacitance(f, yctl, *BAND, name="VCTL admittance")
    return p


def round_trip(run, p):
    """Fit the fitted model again in the same fixture; the largest error, percent.

    A parameter that ngspice ignores, or a sign or factor between the fixture and the model,
    shows here. Small parameters are compared against a floor rather than their own size."""
    folder = os.path.join(run, "round_trip")
    os.makedirs(folder, exist_ok=True)
    for name in ("header.spice", "vireo_gm.osdi"):
        shutil.copy(os.path.join(run, name), folder)
    with open(os.path.join(folder, "cells.spice"), "w") as fh:
        fh.write(model_cells(os.path.join(run, "cells.spice"), p))
    back = fit_cell(folder)
    worst = max(abs(back[k] - p[k]) / max(abs(p[k]), ROUND_TRIP_FLOOR.get(k, 0.0)) for k in p)
    if worst > ROUND_TRIP_TOLERANCE:
        raise MeasError(f"the model, fitted again, is {100 * worst:.2f}% from its parameters")
    return 100 * worst


def model_cells(netlist, p):
    """The netlist with gm_cell's subcircuit replaced by the fitted model."""
    with open(netlist) as fh:
        text = fh.read()
    block = re.compile(r"^\.subckt\s+gm_cell\b.*?^\.ends\b[^\n]*\n", re.I | re.M | re.S)
    if len(block.findall(text)) != 1:
        raise MeasError(f"{netlist}: expected one gm_cell subcircuit")
    values = " ".join(f"{k}={v:.6g}" for k, v in sorted(p.items()))
    cell = (".subckt gm_cell INP INN OUTP OUTN VBN VBP VCTL VDD VSS\n"
            f".model vireo_gm_fit vireo_gm {values}\n"
            "N1 INP INN OUTP OUTN VCTL VDD VSS vireo_gm_fit\n"
            ".ends gm_cell\n")
    return block.sub(lambda _: cell, text)


def corners(run, name, cells_text):
    """Both ranges' -3 dB corners (Hz) of the filter built from cells_text."""
    folder = os.path.join(run, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as fh:
        fh.write(cells_text)
    shutil.copy(os.path.join(HERE, "filter_ac.sp"), folder)
    ngspice("filter_ac.sp", folder)
    fc = {}
    for r in RANGES:
        f, (h,) = io.read_sweep(os.path.join(folder, f"ac_{r}.txt"))
        fc[r] = response.corner(f, h)
    return fc


def main():
    run = os.environ["SIGNOFF_DIR"]
    for src, dst in ((os.environ["SIGNOFF_HEADER"], "header.spice"),
                     (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
        if os.path.realpath(src) != os.path.realpath(os.path.join(run, dst)):
            shutil.copy(src, os.path.join(run, dst))
    if not os.path.isfile(OSDI):
        raise MeasError(f"{OSDI}: missing (make model compiles model/vireo_gm.va)")
    shutil.copy(OSDI, run)
    shutil.copy(TOP, run)

    p = fit_cell(run)
    trip = round_trip(run, p)
    with open(os.path.join(run, "cells.spice")) as fh:
        transistors = fh.read()
    fc_t = corners(run, "transistors", transistors)
    fc_m = corners(run, "model", model_cells(os.path.join(run, "cells.spice"), p))
    bare = dict(p, cin=0.0, cout=0.0, tau=0.0)
    fc_b = corners(run, "model_bare", model_cells(os.path.join(run, "cells.spice"), bare))

    err = {r: fit.corner_error_pct(fc_m[r], fc_t[r]) for r in RANGES}
    out = [("err_pct", max(abs(e) for e in err.values()))]
    out += [(f"err_{r}_pct", err[r]) for r in RANGES]
    # the model without the cell's capacitances and excess phase (review case DR-7)
    out += [(f"err_bare_{r}_pct", fit.corner_error_pct(fc_b[r], fc_t[r])) for r in RANGES]
    out += [(f"fc_{r}_mhz", fc_t[r] / 1e6) for r in RANGES]
    out += [(f"fc_{r}_model_mhz", fc_m[r] / 1e6) for r in RANGES]
    out += [("gm_ms", p["gm"] * 1e3), ("gm3_ma_v3", p["gm3"] * 1e3), ("go_us", p["go"] * 1e6),
            ("tau_ps", p["tau"] * 1e12), ("cin_ff", p["cin"] * 1e15),
            ("cout_ff", p["cout"] * 1e15), ("cctl_ff", p["cctl"] * 1e15), ("vctl0_v", p["vctl0"]),
            ("gctl_us", p["gctl"] * 1e6),
            ("gocm_us", p["gocm"] * 1e6), ("gicm_us", p["gicm"] * 1e6),
            ("idd_ua", p["idd"] * 1e6), ("vcm_v", p["vcm"]), ("round_trip_err_pct", trip)]
    return out


if __name__ == "__main__":
    try:
        lines = main()
    except (MeasError, OSError, KeyError, subprocess.SubprocessError) as err:
        print(f"model bench: error: {err}", file=sys.stderr)
        sys.exit(1)
    for name, value in lines:
        print(f"{name} = {value:.6g}")
